"""Plate capacitance"""

from .. import FlowError
from .stack import EPSILON0


def closed_form(stack, bottom: float, top: float) -> float:
    """Return the plate capacitance per area between two heights of the stack's dielectrics, F/um2."""
    resistance = 0.0
    for layer in stack.dielectrics:
        low, high = max(layer.bottom, bottom), min(layer.top, top)
        if high > low:
            resistance += (high - low) / layer.k
    if not resistance > 0:
        raise FlowError(f"no dielectric between {bottom} and {top} um")
    return EPSILON0 / resistance


def split(widths, values) -> tuple[float, float]:
    """Return the area part (per um2) and the edge part (per um of each edge) of the per-length
    values c(w) = area * w + 2 * edge of strips of two widths."""
    (first, second), (low, high) = widths, values
    if not second > first:
        raise FlowError(f"strip widths {first} and {second} um must grow")
    area = (high - low) / (second - first)
    return area, (low - area * first) / 2
