"""Lateral plates against closed forms"""

from pathlib import Path

import numpy as np
import pytest

from farad_window.extraction.grid import make_grid
from farad_window.extraction.label import read_case
from farad_window.extraction.solver import solve
from farad_window.extraction.stack import EPSILON0, read_stack

CASES = Path(__file__).parent / "cases/plates"
LIMIT = 0.005
H_MAX = 0.05        # um, spacing near the masters
H_FAR = 0.25        # um, spacing the grid grows to away from them
CROSSED = {"psg", "lint", "nild2", "nild3", "nild4"}


@pytest.fixture(scope="module")
def stack():
    return read_stack()


def dielectrics_between(stack, bottom, top):
    """Return each dielectric between two heights with its thickness there, um."""
    layers = []
    for layer in stack.dielectrics:
        low, high = max(layer.bottom, bottom), min(layer.top, top)
        if high > low:
            layers.append((layer, high - low))
    return layers


def check(name, value, expected):
    error = value / expected - 1
    print(f"  {name}: {value * 1e18:.4f} aF against {expected * 1e18:.4f} aF, {100 * error:+.4f}%")
    assert abs(error) <= LIMIT, name


def plates(problem, axis):
    """Return the plates' common width across the field and the gap between their inner faces."""
    first, second = (prism.polygon for prism in problem.prisms)
    across = 1 - axis
    width = min(first[:, across].max(), second[:, across].max()) - max(first[:, across].min(),
                                                                       second[:, across].min())
    gap = second[:, axis].min() - first[:, axis].max()
    return width, gap


def test_lateral_plates_along_x(stack):
    lateral_case(stack, "lateral_x", 0)


def test_lateral_plates_along_y(stack):
    lateral_case(stack, "lateral_y", 1)


def lateral_case(stack, case, axis):
    """Solve two plates at the ends of an axis and hold them to the parallel mix."""
    problem = read_case(CASES / f"{case}.toml", stack, H_MAX, h_far=H_FAR)
    near, far = problem.conductors
    top = problem.domain[4]

    # Build the closed form from the stack
    layers = dielectrics_between(stack, 0.0, top)
    names = [layer.name for layer, _ in layers]
    assert CROSSED <= set(names)
    width, gap = plates(problem, axis)
    coupling = EPSILON0 * width * sum(layer.k * thickness for layer, thickness in layers) / gap
    print(f"\n{case}: closed form {coupling / width * 1e18:.4f} aF/um of width, "
          f"width {width:g} um, gap {gap:g} um, over {', '.join(names)}")

    # Solve with both plates as masters, so that the fine zone lies round both faces
    masters = [near, far]
    grid = make_grid(problem, masters)
    cells = np.diff((grid.x, grid.y)[axis])
    print(f"  grid {grid.shape[0]} x {grid.shape[1]} x {grid.shape[2]}, "
          f"cells along {'xy'[axis]} {cells.min():.4f} to {cells.max():.4f} um")
    assert np.ptp(cells) > 1e-6, "the grid along the field is uniform"
    result = solve(problem, masters)
    matrix = result.matrix
    print(f"  {result.unknowns} unknowns, iterations {result.iterations}, "
          f"{result.setup_s + sum(result.solve_s):.2f} s")
    for master, other in ((near, far), (far, near)):
        check(f"{master} to {other}", matrix.coupling(master, other), coupling)
        check(f"{master} total", matrix.total(master), coupling)
        ground = matrix.ground(master)
        print(f"  {master} ground: {ground * 1e18:.2e} aF, {100 * ground / coupling:+.4f}% of the coupling")
        assert abs(ground) <= LIMIT * coupling, f"{master} ground"
