"""Process stack"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import FlowError
from ..runs import read_toml

EPSILON0 = 8.8541878128e-18      # vacuum permittivity, F/um
ROOT = Path(__file__).resolve().parents[2]


@dataclass(frozen=True)
class Dielectric:
    name: str
    k: float
    bottom: float
    top: float          # math.inf for the last layer, which reaches the domain top


@dataclass(frozen=True)
class Conformal:
    name: str
    k: float
    side: float
    over: float


@dataclass(frozen=True)
class Layer:
    name: str
    magic: str
    bottom: float
    thickness: float
    conformal: Conformal | None = None

    @property
    def top(self) -> float:
        return self.bottom + self.thickness


@dataclass
class Stack:
    path: Path
    dielectrics: list
    conductors: dict
    cuts: dict
    layers: dict = field(init=False)

    def __post_init__(self):
        self.layers = {**self.conductors, **self.cuts}

    def dielectric_at(self, z: float) -> Dielectric:
        for layer in self.dielectrics:
            if layer.bottom <= z < layer.top:
                return layer
        raise FlowError(f"{self.path}: no dielectric at z = {z} um")

    def interfaces(self, top: float) -> list[float]:
        """Return every planar interface and conductor face up to height top."""
        heights = {0.0, top}
        heights.update(layer.bottom for layer in self.dielectrics)
        for layer in self.layers.values():
            heights.update((layer.bottom, layer.top))
        return sorted(height for height in heights if 0.0 <= height <= top)


def stack_path(kit: str = "sky130A") -> Path:
    return ROOT / "tech" / kit / "stack.toml"


def _number(path, where, table, key, minimum=0.0, strict=False):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {where} has no {key}")
    if value < minimum or (strict and value == minimum) or not math.isfinite(value):
        raise FlowError(f"{path}: {where} has {key} = {value}, out of range")
    return float(value)


def read_stack(path: Path | None = None) -> Stack:
    """Read a stack file; stop on a missing file, key or permittivity."""
    path = Path(path) if path else stack_path()
    data = read_toml(path, "stack")
    try:
        return parse_stack(path, data)
    except (AttributeError, TypeError) as error:
        raise FlowError(f"stack {path}: a table or list has the wrong form ({error})") from error


def parse_stack(path: Path, data: dict) -> Stack:
    unknown = sorted(set(data) - {"dielectric", "conductor", "cut"})
    if unknown:
        raise FlowError(f"stack {path}: unknown key {', '.join(unknown)}")

    # Read the planar dielectrics, bottom up from the substrate
    entries = data.get("dielectric", [])
    if not entries:
        raise FlowError(f"stack {path}: no dielectric")
    dielectrics = []
    for number, entry in enumerate(entries, 1):
        name = entry.get("name", f"dielectric {number}")
        k = _number(path, f"dielectric {name}", entry, "k", 1.0)
        bottom = _number(path, f"dielectric {name}", entry, "bottom")
        dielectrics.append(Dielectric(name, k, bottom, math.inf))
    if dielectrics[0].bottom != 0.0:
        raise FlowError(f"stack {path}: the first dielectric must start at the substrate (z = 0)")
    for lower, upper in zip(dielectrics, dielectrics[1:]):
        if upper.bottom <= lower.bottom:
            raise FlowError(f"stack {path}: dielectric {upper.name} does not start above {lower.name}")
    dielectrics = [Dielectric(lower.name, lower.k, lower.bottom, upper.bottom)
                   for lower, upper in zip(dielectrics, dielectrics[1:])] + [dielectrics[-1]]

    # Read the conductor and cut layers
    tables = {}
    for kind in ("conductor", "cut"):
        tables[kind] = {}
        for name, entry in data.get(kind, {}).items():
            where = f"{kind} {name}"
            conformal = None
            if "conformal" in entry:
                wrap = entry["conformal"]
                conformal = Conformal(str(wrap.get("name", name)),
                                      _number(path, f"{where} conformal layer", wrap, "k", 1.0),
                                      _number(path, f"{where} conformal layer", wrap, "side"),
                                      _number(path, f"{where} conformal layer", wrap, "over"))
            tables[kind][name] = Layer(name, str(entry.get("magic", name)),
                                       _number(path, where, entry, "bottom", 0.0, strict=True),
                                       _number(path, where, entry, "thickness", 0.0, strict=True),
                                       conformal)
    if not tables["conductor"]:
        raise FlowError(f"stack {path}: no conductor layer")
    return Stack(path, dielectrics, tables["conductor"], tables["cut"])
