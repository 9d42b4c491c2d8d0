"""Labels of windows: domains, masters, nested grids, extrapolation, label files and workers"""

import io
import json
import math
import os
import sys
import time
import zipfile
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import FlowError
from ..runs import OVER_LIMIT, digest, read_toml, read_windows, unknown_limit, write_atomic
from .capmatrix import CapMatrix
from .grid import (NEAR, SNAP, Grid, Prism, Problem, Walls, box_of, count_unknowns, halved, make_grid,
                   snap_far)
from .ranks import Launcher
from .solver import (ENGINE, TOLERANCE, UNKNOWN_LIMIT, Refused, family, level_name, owners_within, peak_mb,
                     solve_levels)
from .stack import Stack, read_stack, stack_path

# Set h by the 3-D crops (scripts/crops.py spacing, run of 2026-12-21): the coarsest spacing whose
# labels hold 0.5% on totals and 2% on couplings of at least 1% of the total; from 0.14 um the
# array crop missed on a total and the column crop on a coupling
H = 0.07                # um, largest cell within NEAR of a master on G
# Set h_far by scripts/far_spacing.py (run of 2026-12-21 on t06_05_s1 and t04_00_s1): the coarsest
# spacing tried whose labels move by less than a quarter of those limits against h_far = h;
# 0.8 um moved a coupling by 0.68%
H_FAR = 0.4             # um, largest cell elsewhere on G
# Take the order of the error from the field's singularity at a right-angled conductor edge, where
# the energy error of the scheme falls as h^(4/3). The wire pair showed observed orders of 1.30
# to 1.35 (scripts/convergence.py), and two levels cannot fit an order of their own.
ORDER = 4 / 3
# Let an extrapolated ground or coupling lie below zero by at most this share of its master's
# total, the noise of solves that stop at a relative residual of 1e-8
ROUND_OFF = 1e-6
# Let the cells grow from the window's faces and the top of its highest conductor layer by RATIO
# out to walls WALLS away, because a wall is a mirror that takes part of a conductor's fringe to
# the substrate (design review V5). Against walls twice as far (scripts/walls.py, runs of
# 2026-12-21), walls 20 um away moved couplings of a medium and a large master by 0.64 and 0.71%,
# past a quarter of the limit, and walls 40 um away by 0.20% at most
WALLS = 40.0            # um
RATIO = 2.0
# Keep the 3-D crops between the walls of the first releases, 2 um beside the window and above its
# highest metal with cells of h_far, because their references were solved there and they measure
# the grid's error; the walls term is measured apart
CLOSED = (2.0, 1.0)
# Estimate a domain's peak memory from its G/2 unknowns and ranks so that it lies at or above every
# peak measured with PETSc and hypre (scripts/cost.py and the CI windows, runs of 2026-12-21): on
# one rank 1.57 GB on 2.5 M unknowns (t04_00_s1) to 14.9 GB on 26.4 M (bl_1_41), 564 to 593 bytes
# an unknown above 12 M; on 3 to 8 ranks 2.6 GB (t04_00_s1, 8 ranks) to 19.0 GB (bl_1_41, 8
# ranks), 696 to 731 bytes an unknown above 12 M. More ranks hold more, because each holds the
# libraries, its ghost planes and the coarse level's potentials, and hypre's parallel hierarchy
# is larger than its serial one.
MEMORY_BASE = 600_000_000       # bytes
MEMORY_PER_UNKNOWN = 560        # bytes, on one rank
MEMORY_PER_UNKNOWN_RANKS = 710  # bytes, on two ranks or more
MEMORY_PER_RANK = 150_000_000   # bytes, each rank after the first
MEMORY_SHARE = 0.85     # of the machine's memory, the label workers' budget when the study gives none
LABEL_VERSION = 3       # bump when a label changes for the same inputs
# Give each master of a medium or large window its own sub-domain, its box grown by the class's
# margin. In the bit-cell array, move the shapes farther than SNAP_DISTANCE from the master onto a
# lattice of SNAP_PITCH, which lies below the narrowest width and space of li1 to met2, so a moved
# shape neither vanishes nor meets a neighbour; the array's shape edges otherwise double a
# sub-domain's unknowns. Elsewhere no shape is moved: in the decoder the same snap moved couplings
# of 2 to 5% of a master's total by 8 to 12% (scripts/snapping.py, run of 2026-12-21).
MARGINS = {"medium": 3.0, "large": 3.0}     # um
SNAP_DISTANCE = 0.5     # um
SNAP_PITCH = 0.1        # um
SNAP_REGIONS = ("array",)
FAR_SPACINGS = {"small": H_FAR, "medium": H_FAR, "large": H_FAR}   # um, h_far per size class


def class_grid(size: str, h_max: float, region: str) -> dict:
    """Return the grid settings of a window's size class and region: h_far, the sub-domain margin,
    the snap, and the walls' distance and ratio."""
    if size not in FAR_SPACINGS:
        raise FlowError(f"no grid settings for the size class {size}; the classes are {', '.join(FAR_SPACINGS)}")
    margin = MARGINS.get(size)
    snap = (SNAP_DISTANCE, SNAP_PITCH) if margin is not None and region in SNAP_REGIONS else None
    return {"h_far": max(FAR_SPACINGS[size], h_max), "margin": margin, "snap": snap, "walls": WALLS, "ratio": RATIO}


# Nested levels

def extrapolate(coarse, fine, order: float = ORDER):
    """Return the Richardson extrapolation beyond the finer of two nested levels (G and G/2)."""
    return fine + (fine - coarse) / (2 ** order - 1)


def check_signs(matrix: CapMatrix, coarse: CapMatrix, fine: CapMatrix, where: str) -> None:
    """Stop on an extrapolated ground or coupling below zero by more than round-off."""
    for master in matrix.masters:
        floor = -ROUND_OFF * abs(matrix.total(master))
        values = [("ground capacitance", matrix.ground(master), coarse.ground(master), fine.ground(master))]
        values += [(f"coupling to {other}", matrix.coupling(master, other), coarse.coupling(master, other),
                    fine.coupling(master, other)) for other in matrix.names if other != master]
        for what, value, on_coarse, on_fine in values:
            if value < floor:
                raise FlowError(f"{where}: the extrapolated {what} of {master} is {value * 1e15:.6g} fF, "
                                f"below zero (G {on_coarse * 1e15:.6g} fF, G/2 {on_fine * 1e15:.6g} fF)")


# Sub-domains

def clip_polygon(polygon: np.ndarray, box: tuple) -> np.ndarray:
    """Return a convex polygon clipped to a box (x0, x1, y0, y1), with no vertices when nothing is left."""
    x0, x1, y0, y1 = box
    points = [tuple(point) for point in np.asarray(polygon, dtype=float)]
    # Cut by each side of the box in turn (Sutherland and Hodgman)
    for axis, bound, keep_low in ((0, x0, False), (0, x1, True), (1, y0, False), (1, y1, True)):
        inside_of = (lambda point: point[axis] <= bound) if keep_low else (lambda point: point[axis] >= bound)
        cut = []
        for first, second in zip(points, points[1:] + points[:1]):
            if inside_of(second):
                if not inside_of(first):
                    cut.append(crossing(first, second, axis, bound))
                cut.append(second)
            elif inside_of(first):
                cut.append(crossing(first, second, axis, bound))
        points = cut
        if not points:
            break
    return np.array(points, dtype=float).reshape(-1, 2)


def crossing(first, second, axis: int, bound: float) -> tuple:
    share = (bound - first[axis]) / (second[axis] - first[axis])
    return tuple(a + share * (b - a) for a, b in zip(first, second))


def area(polygon: np.ndarray) -> float:
    if len(polygon) < 3:
        return 0.0
    return 0.5 * abs(float(np.sum(polygon[:, 0] * np.roll(polygon[:, 1], -1)
                                  - np.roll(polygon[:, 0], -1) * polygon[:, 1])))


def sub_box(problem: Problem, master: str, margin: float) -> tuple:
    """Return a master's sub-domain in plan: its bounding box grown by margin, clipped to the window in
    open space, else to the domain."""
    boxes = [box_of(prism) for prism in problem.prisms if prism.conductor == master]
    if not boxes:
        raise FlowError(f"{problem.name}: master {master} is not a conductor of the domain")
    boxes = np.array(boxes)
    x0, x1, y0, y1, _ = problem.walls.core if problem.walls else problem.domain
    return (max(x0, boxes[:, 0].min() - margin), min(x1, boxes[:, 3].max() + margin),
            max(y0, boxes[:, 1].min() - margin), min(y1, boxes[:, 4].max() + margin))


def sub_problem(problem: Problem, master: str, margin: float) -> Problem:
    """Return the domain of one master: the shapes within its sub-domain, clipped to it.

    In open space a face of the sub-domain that reaches the window's face takes
    the window's growing cells, and one inside the window is a wall.
    """
    box = sub_box(problem, master, margin)
    prisms, names = [], set()
    for prism in problem.prisms:
        polygon = clip_polygon(prism.polygon, box)
        if area(polygon) <= SNAP * SNAP:
            continue
        prisms.append(Prism(prism.conductor, prism.layer, prism.bottom, prism.top, polygon))
        names.add(prism.conductor)
    conductors = [name for name in problem.conductors if name in names]
    walls, domain = None, (*box, problem.domain[4])
    if problem.walls is not None:
        core = problem.walls.core
        reach = (box[0] <= core[0] + SNAP, box[1] >= core[1] - SNAP, box[2] <= core[2] + SNAP, box[3] >= core[3] - SNAP)
        sides = tuple(side and reaches for side, reaches in zip(problem.walls.sides, reach))
        walls = replace(problem.walls, core=(*box, core[4]), sides=sides)
        domain = walls.domain()
    return Problem(f"{problem.name}/{master}", conductors, prisms, domain, problem.stack, problem.h_max,
                   problem.resolve_conformal, substrate=problem.substrate, h_far=problem.h_far, walls=walls)


@dataclass
class Domain:
    """The figures of one domain's solves, a Result per level with G first."""

    name: str
    masters: list
    box: tuple
    levels: list
    cpu_s: float            # processor seconds of this process and of the ranks it started
    snapped: int = 0        # far shapes moved onto the lattice
    wall_s: float = 0.0

    @property
    def unknowns(self) -> int:
        return self.levels[-1].unknowns

    def record(self) -> dict:
        return {"name": self.name, "masters": self.masters, "box": [round(value, 6) for value in self.box],
                "unknowns": self.unknowns, "cpu_s": round(self.cpu_s, 3), "wall_s": round(self.wall_s, 3),
                "snapped": self.snapped, "ranks": self.ranks, "peak_mb": round(self.peak_mb, 1),
                "levels": [{"level": level_name(number), "unknowns": result.unknowns, "grid": list(result.shape),
                            "iterations": result.iterations, "residuals": result.residuals,
                            "setup_s": round(result.setup_s, 3),
                            "solve_s": [round(value, 3) for value in result.solve_s],
                            "asymmetry": result.asymmetry, "ranks": result.ranks,
                            "peak_mb": [round(value, 1) for value in result.peak_mb]}
                           for number, result in enumerate(self.levels)]}

    @property
    def ranks(self) -> int:
        return self.levels[-1].ranks

    @property
    def peak_mb(self) -> float:
        """Return the sum of the ranks' peak resident memory in MiB, each taken over both levels."""
        return float(sum(self.levels[-1].peak_mb))


@dataclass
class Labels:
    """Extrapolated master columns over all the problem's conductors, with their G/2 columns."""

    matrix: CapMatrix
    coarse: CapMatrix
    fine: CapMatrix
    substrate: np.ndarray       # extrapolated substrate charge of each master
    domains: list

    @property
    def step(self) -> CapMatrix:
        """Return the step from G to G/2, the label's own error estimate."""
        return CapMatrix(self.fine.names, self.fine.matrix - self.coarse.matrix, self.fine.masters)


def domain_parts(problem: Problem, masters: list, margin: float | None) -> list:
    """Return the domains of a label, each with its masters and its name's suffix: one shared domain
    (margin None) or a sub-domain a master."""
    if margin is None:
        return [(problem, list(masters), "" if len(masters) > 1 else f", master {masters[0]}")]
    return [(sub_problem(problem, master, margin), [master], "") for master in masters]


def alone_parts(problem: Problem, masters: list) -> list:
    """Return the domains of masters that a shared grid cannot hold: the whole domain for each alone."""
    return [(problem, [master], f", master {master}") for master in masters]


def largest_domain(problem: Problem, masters: list, margin: float | None, limit: int = UNKNOWN_LIMIT,
                   snap: tuple | None = None) -> tuple[str, int]:
    """Return the name and the G/2 unknowns of the largest domain that solve_domains would solve,
    counted without solving. A domain over the limit is refused as the solve would refuse it."""
    parts = domain_parts(problem, masters, margin)
    largest = ("", 0)
    while parts:
        part, part_masters, what = parts.pop(0)
        if snap is not None:
            part, _ = snap_far(part, part_masters, *snap)
        try:
            owner = owners_within(part, halved(make_grid(part, part_masters)), limit, f"{what} on G/2")
        except Refused as refusal:
            if margin is not None or len(part_masters) == 1:
                refusal.domain = f"{part.name}{what}"
                raise
            parts = alone_parts(problem, part_masters) + parts
            continue
        unknowns = count_unknowns(owner)
        if unknowns > largest[1]:
            largest = (f"{part.name}{what}", unknowns)
    return largest


def solve_domains(problem: Problem, masters: list, margin: float | None, limit: int = UNKNOWN_LIMIT,
                  log=None, snap: tuple | None = None, launcher=None) -> Labels:
    """Label the masters on G and G/2: on one shared domain (margin None) or each on its own sub-domain.

    Where the shared grid's G/2 is over the limit, each master is solved alone
    on the whole domain with its own fine zone. With snap (a distance and a
    pitch), each domain's far shapes are moved onto the pitch lattice round
    its masters first. Each domain is solved on the launcher's ranks where one
    is given, else in this process.
    """
    say_line = log or (lambda line: None)
    parts = domain_parts(problem, masters, margin)
    names = problem.conductors
    columns = {key: np.zeros((len(names), len(masters))) for key in ("label", "coarse", "fine")}
    substrate = np.zeros(len(masters))
    domains = []
    while parts:
        part, part_masters, what = parts.pop(0)
        begin, wall = cpu_seconds(), time.perf_counter()
        moved = 0
        if snap is not None:
            part, moved = snap_far(part, part_masters, *snap)
        try:
            if launcher is None:
                lower, upper = solve_levels(part, part_masters, family(part, part_masters), limit, log, what)
            else:
                lower, upper = launcher.solve_levels(part, part_masters, limit=limit, log=log, what=what)
        except Refused as refusal:
            if margin is not None or len(part_masters) == 1:
                raise
            say_line(f"  {part.name}: the shared grid holds {refusal.unknowns} unknowns on G/2, over the "
                     f"limit of {limit}; each master is solved alone")
            parts = alone_parts(problem, part_masters) + parts
            continue
        label = CapMatrix(part.conductors, extrapolate(lower.matrix.matrix, upper.matrix.matrix), part_masters)
        check_signs(label, lower.matrix, upper.matrix, f"{part.name}{what}")
        rows = [names.index(name) for name in part.conductors]
        for column, master in enumerate(part_masters):
            at = masters.index(master)
            columns["label"][rows, at] = label.matrix[:, column]
            columns["coarse"][rows, at] = lower.matrix.matrix[:, column]
            columns["fine"][rows, at] = upper.matrix.matrix[:, column]
            substrate[at] = extrapolate(lower.substrate[column], upper.substrate[column])
        domains.append(Domain(part.name, part_masters, tuple(part.domain[:4]), [lower, upper],
                              cpu_seconds() - begin, moved, time.perf_counter() - wall))
    matrices = {key: CapMatrix(names, value, masters) for key, value in columns.items()}
    return Labels(matrices["label"], matrices["coarse"], matrices["fine"], substrate, domains)


def cpu_seconds() -> float:
    """Return the processor seconds of this process and of the child processes that it has waited for,
    which hold an mpirun job's ranks."""
    import resource

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


# Windows

def window_problem(manifest: dict, stack: Stack, h_max: float = H, h_far: float | None = H_FAR,
                   walls: tuple = None) -> Problem:
    """Return the domain of a cut window in open space: the window with its conductors, and cells that
    grow from its faces and from the top of its highest conductor layer out to walls at a distance
    (walls, a distance and a ratio; default WALLS and RATIO)."""
    distance, ratio = walls or (WALLS, RATIO)
    side = manifest["window"]["side"]
    layers = manifest["conductor_layers"]
    for layer in layers + manifest.get("cut_layers", []):
        if layer not in stack.layers:
            raise FlowError(f"window {manifest['id']}: layer {layer} is not in {stack.path}")
    top = max(stack.conductors[layer].top for layer in layers)
    prisms, names = [], []
    for conductor in manifest["conductors"]:
        names.append(conductor["name"])
        for layer, polygons in conductor["polygons"].items():
            if layer not in layers + manifest.get("cut_layers", []):
                raise FlowError(f"window {manifest['id']}: conductor {conductor['name']} has shapes "
                                f"on {layer}, which is not in the window's stack")
            height = stack.layers[layer]
            for polygon in polygons:
                prisms.append(Prism(conductor["name"], layer, height.bottom, height.top,
                                    np.asarray(polygon, dtype=float)))
    open_space = Walls(distance, ratio, (0.0, side, 0.0, side, top))
    return Problem(manifest["id"], names, prisms, open_space.domain(), stack, h_max, h_far=h_far, walls=open_space)


def read_case(path: Path, stack: Stack | None = None, h_max: float = H, h_far: float | None = None,
              walls: tuple = None) -> Problem:
    """Read a closed-form case: a domain and conductors drawn as boxes on stack layers.

    Cells grow to h_far away from the masters where h_far is given here or in
    the case; without it h_max holds everywhere. A case with a [walls] table
    lies in open space: its domain is the core, and cells grow beyond the faces
    along the axes that the table's sides name, and above the domain, out to
    walls at a distance and ratio (walls; default WALLS and RATIO).
    """
    path = Path(path)
    stack = stack or read_stack()
    case = read_toml(path, "case")
    try:
        domain = tuple(float(value) for value in case["domain"])
        if len(domain) != 5:
            raise ValueError("domain needs x0, x1, y0, y1 and top")
        prisms, names = [], []
        for conductor in case["conductor"]:
            name, layer = conductor["name"], conductor["layer"]
            if layer not in stack.layers:
                raise ValueError(f"layer {layer} is not in {stack.path}")
            x0, y0, x1, y1 = (float(value) for value in conductor["box"])
            height = stack.layers[layer]
            bottom = float(conductor.get("bottom", height.bottom))
            top = float(conductor.get("top", height.top))
            if name not in names:
                names.append(name)
            prisms.append(Prism(name, layer, bottom, top,
                                np.array([[x0, y0], [x1, y0], [x1, y1], [x0, y1]])))
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"case {path}: {error}") from error
    substrate = case.get("substrate", True)
    if not isinstance(substrate, bool):
        raise FlowError(f"case {path}: substrate must be true or false")
    far = case.get("h_far") if h_far is None else h_far
    if far is not None and (isinstance(far, bool) or not isinstance(far, (int, float)) or far < h_max):
        raise FlowError(f"case {path}: h_far must be a length in um of at least h_max ({h_max})")
    open_space = None
    if "walls" in case:
        sides = case["walls"].get("sides") if isinstance(case["walls"], dict) else None
        if not isinstance(sides, list) or not sides or not set(sides) <= {"x", "y"}:
            raise FlowError(f"case {path}: walls.sides must list the axes whose faces are open, \"x\" or \"y\"")
        distance, ratio = walls or (WALLS, RATIO)
        open_space = Walls(distance, ratio, domain, ("x" in sides,) * 2 + ("y" in sides,) * 2)
        domain = open_space.domain()
    return Problem(case.get("name", path.stem), names, prisms, domain, stack, h_max, substrate=substrate,
                   h_far=far, walls=open_space)


PARTS = ("columns", "fine", "step")     # extrapolated, G/2, and G/2 less G


def write_label(path: Path, matrix: CapMatrix, meta: dict, fine: CapMatrix | None = None,
                step: CapMatrix | None = None) -> None:
    """Write a window's label: the extrapolated master columns in farads, their G/2 columns and the
    step from G to G/2 where given, and the solve's figures."""
    buffer = io.BytesIO()
    parts = {"columns": matrix.matrix}
    parts.update({name: part.matrix for name, part in (("fine", fine), ("step", step)) if part is not None})
    np.savez_compressed(buffer, names=np.array(matrix.names, dtype=str),
                        masters=np.array(matrix.masters, dtype=str), **parts,
                        meta=np.array(json.dumps(meta, sort_keys=True)))
    write_atomic(path, buffer.getvalue())


def read_label(path: Path, part: str = "columns") -> tuple[CapMatrix, dict]:
    """Read a window's label (part "columns"), its G/2 columns ("fine") or its step ("step"),
    or stop naming the file."""
    if part not in PARTS:
        raise FlowError(f"a label has no part {part}; it has {', '.join(PARTS)}")
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = [key for key in ("names", "masters", part, "meta") if key not in data.files]
            if not missing:
                matrix = CapMatrix([str(name) for name in data["names"]], data[part],
                                   [str(name) for name in data["masters"]])
                meta = json.loads(str(data["meta"]))
    except (OSError, KeyError, ValueError, zipfile.BadZipFile, FlowError) as error:
        raise FlowError(f"cannot read label {path}: {error}") from error
    if missing:
        raise FlowError(f"label {path} has no {missing[0]} part")
    return matrix, meta


def label_inputs(manifest_path: Path, stack: Stack, masters: list, h_max: float, settings: dict) -> str:
    return digest(manifest_path, stack.path, {"masters": masters, "h_max": h_max, **settings,
                                              "tolerance": TOLERANCE, "near": NEAR, "order": ORDER,
                                              "version": LABEL_VERSION})


def truncation_path(stack_file: Path) -> Path:
    return Path(stack_file).parent / "truncation.toml"


TRUNCATION_KEYS = ("margin", "h_max", "h_far", "snap_distance", "snap_pitch", "walls", "ratio", "total", "coupling")


def read_truncation(path: Path) -> dict:
    """Read the measured truncation error of the sub-domains, one table per size class."""
    if not Path(path).is_file():
        return {}
    table = read_toml(Path(path), "truncation table")
    for size, entry in table.items():
        missing = [key for key in TRUNCATION_KEYS if key not in entry]
        if missing:
            raise FlowError(f"{path}: [{size}] has no {missing[0]}")
        for key in TRUNCATION_KEYS:
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise FlowError(f"{path}: [{size}] {key} must be a number, not {entry[key]!r}")
    return table


def check_truncation(table: dict, path: Path, window: dict, h_max: float, settings: dict) -> None:
    """Refuse a window whose size class has no truncation error measured with this grid and these walls."""
    size = window["size"]
    entry = table.get(size)
    if entry is None:
        raise FlowError(f"window {window['id']}: the {size} class has no measured truncation error in {path}; "
                        f"run scripts/truncation.py first")
    wanted = {"h_max": h_max, "h_far": settings["h_far"], "margin": settings["margin"],
              "snap_distance": SNAP_DISTANCE, "snap_pitch": SNAP_PITCH, "walls": settings["walls"],
              "ratio": settings["ratio"]}
    differ = [f"{key} {entry[key]} (the run's is {value})" for key, value in wanted.items()
              if abs(entry[key] - value) > 1e-9]
    if differ:
        raise FlowError(f"window {window['id']}: the truncation error of the {size} class in {path} was "
                        f"measured with " + ", ".join(differ))


# Walls term

WALLS_KEYS = ("walls", "ratio", "total", "coupling")


def walls_path(stack_file: Path) -> Path:
    return Path(stack_file).parent / "walls.toml"


def read_walls(path: Path) -> dict:
    """Read the measured walls term, one table per size class: the walls' distance and ratio, and the
    largest change of a total and of a counted coupling when the distance is doubled."""
    if not Path(path).is_file():
        raise FlowError(f"{path}: no measured walls term; run scripts/walls.py first")
    table = read_toml(Path(path), "walls table")
    for size, entry in table.items():
        if not isinstance(entry, dict):
            raise FlowError(f"{path}: {size} must be a table")
        for key in WALLS_KEYS:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise FlowError(f"{path}: [{size}] {key} must be a number of at least 0, not {value!r}")
    return table


def check_walls(table: dict, path: Path, window: dict, settings: dict) -> None:
    """Refuse a window whose size class has no walls term measured with these walls."""
    size = window["size"]
    entry = table.get(size)
    if entry is None:
        raise FlowError(f"window {window['id']}: the {size} class has no measured walls term in {path}; "
                        f"run scripts/walls.py first")
    differ = [f"{key} {entry[key]} (the run's is {settings[key]})" for key in ("walls", "ratio")
              if abs(entry[key] - settings[key]) > 1e-9]
    if differ:
        raise FlowError(f"window {window['id']}: the walls term of the {size} class in {path} was measured with "
                        + ", ".join(differ))


def window_inputs(run: Path, window: dict, stack: Stack, h_max: float) -> dict:
    """Return what a window's label is made from: its manifest, masters, grid settings, the digest of
    them all and the label file."""
    from .windows import window_masters

    manifest_path = run / "win" / f"{window['id']}.json"
    if not manifest_path.is_file():
        raise FlowError(f"window {window['id']}: {manifest_path} is missing; run 'farad-window cut' first")
    manifest = json.loads(manifest_path.read_text())
    masters = window_masters(manifest["conductors"], window, window["seed"])
    settings = class_grid(window["size"], h_max, window["region"])
    return {"manifest": manifest, "masters": masters, "settings": settings,
            "inputs": label_inputs(manifest_path, stack, masters, h_max, settings),
            "out": run / "label" / f"{window['id']}.npz"}


def finished(out: Path, inputs: str) -> dict | None:
    """Return the figures of a label made from the same inputs, or None."""
    if not out.is_file():
        return None
    try:
        _, meta = read_label(out)
    except FlowError:
        return None
    return {**meta, "skipped": True} if meta.get("inputs") == inputs else None


def window_need(run: Path, window: dict, stack_file: str, limit: int, h_max: float) -> dict:
    """Return a window's finished label, or its largest domain with the G/2 unknowns and bytes that
    it needs, counted without solving, and the digest of its label inputs.

    A domain over the unknown limit comes back under "refused", with the
    refusal's message and figures.
    """
    stack = read_stack(Path(stack_file))
    given = window_inputs(run, window, stack, h_max)
    inputs = given["inputs"]
    done = finished(given["out"], inputs)
    if done is not None:
        return {"finished": done}
    if not given["masters"]:
        return {"domain": window["id"], "unknowns": 0, "bytes": memory_need(0), "inputs": inputs}
    settings = given["settings"]
    problem = window_problem(given["manifest"], stack, h_max, settings["h_far"], (settings["walls"], settings["ratio"]))
    try:
        domain, unknowns = largest_domain(problem, given["masters"], settings["margin"], limit, settings["snap"])
    except Refused as refusal:
        return {"refused": {"message": str(refusal), "domain": refusal.domain, "unknowns": refusal.unknowns,
                            "at_least": not refusal.exact, "limit": refusal.limit}, "inputs": inputs}
    return {"domain": domain, "unknowns": unknowns, "bytes": memory_need(unknowns), "inputs": inputs}


def label_digest(run: Path, plan: dict, window: dict) -> str:
    """Return the digest of a window's label inputs as the label step takes them from windows.json."""
    stack = read_stack(stack_path())
    return window_inputs(Path(run), {**window, "seed": plan["seed"]}, stack, plan.get("spacing") or H)["inputs"]


def label_window(run: Path, window: dict, stack_file: str, limit: int, h_max: float, cores=None,
                 hostfile: str | None = None, ranks: int = 1, log=None) -> dict:
    """Label one window's masters unless a label of the same inputs is there; return its record.

    A small window's masters share one domain; in a medium or large window each
    master has its own sub-domain. Each domain is solved under mpirun, one rank
    on each of cores, or on ranks ranks placed by a host file; with neither the
    domains are solved in this process. The solves' lines go to log, by
    default to this worker's output.
    """
    stack = read_stack(Path(stack_file))
    given = window_inputs(run, window, stack, h_max)
    manifest, masters, inputs, out = given["manifest"], given["masters"], given["inputs"], given["out"]
    settings = given["settings"]
    h_far, margin = settings["h_far"], settings["margin"]
    done = finished(out, inputs)
    if done is not None:
        return done
    if not masters:
        meta = {"window": window["id"], "inputs": inputs, "masters": [], "unknowns": 0,
                "iterations": [], "asymmetry": 0.0, "setup_s": 0.0, "solve_s": [], "time_s": 0.0,
                "grid": [0, 0, 0], "h_max": h_max, "h_far": h_far, "margin": margin, "domains": []}
        write_label(out, CapMatrix([], np.zeros((0, 0))), meta)
        return meta
    launcher = None
    if cores or hostfile:
        launcher = Launcher(len(cores) if cores else ranks, run / "label" / f"{window['id']}.ranks",
                            tuple(cores) if cores else None, hostfile, bindings=bool(cores))
    start, started = time.perf_counter(), time.time()
    # Print the grid and each master's solve as they come, from the worker
    labels = solve_domains(window_problem(manifest, stack, h_max, h_far, (settings["walls"], settings["ratio"])),
                           masters, margin, limit,
                           log=log or (lambda line: print(f"label:{line}", flush=True)), snap=settings["snap"],
                           launcher=launcher)
    domains = labels.domains
    own_mb = peak_mb()
    # Keep the versions of PETSc and hypre that solved the domains, the same for all
    versions = {json.dumps(result.versions, sort_keys=True) for domain in domains for result in domain.levels}
    if len(versions) != 1 or versions == {"{}"}:
        raise FlowError(f"window {window['id']}: the domains were solved by different or unknown versions of "
                        f"PETSc and hypre: {sorted(versions)}")
    meta = {"window": window["id"], "inputs": inputs, "masters": masters,
            "unknowns": max(domain.unknowns for domain in domains),
            "grid": list(domains[0].levels[-1].shape),
            "iterations": [n for domain in domains for result in domain.levels for n in result.iterations],
            "asymmetry": labels.matrix.asymmetry(),
            "setup_s": round(sum(result.setup_s for domain in domains for result in domain.levels), 3),
            "solve_s": [round(value, 3) for domain in domains for result in domain.levels
                        for value in result.solve_s],
            "cpu_s": round(sum(domain.cpu_s for domain in domains), 3),
            "time_s": round(time.perf_counter() - start, 3), "h_max": h_max, "h_far": h_far, "margin": margin,
            "snap": settings["snap"], "walls": settings["walls"], "ratio": settings["ratio"], "order": ORDER,
            "engine": ENGINE, "versions": json.loads(versions.pop()),
            "started": round(started, 3), "ended": round(time.time(), 3),
            "ranks": max(domain.ranks for domain in domains), "cores": list(cores) if cores else None,
            "peak_mb": round(own_mb if launcher is None else own_mb + max(domain.peak_mb for domain in domains), 1),
            "domains": [domain.record() for domain in domains],
            "substrate_fF": [float(value * 1e15) for value in labels.substrate]}
    write_label(out, labels.matrix, meta, labels.fine, labels.step)
    return meta


def memory_need(unknowns: int, ranks: int = 1) -> int:
    """Return the bytes that the label of a domain of this many G/2 unknowns holds at its peak on so
    many ranks."""
    per_unknown = MEMORY_PER_UNKNOWN if ranks == 1 else MEMORY_PER_UNKNOWN_RANKS
    return MEMORY_BASE + MEMORY_PER_RANK * (ranks - 1) + per_unknown * unknowns


def memory_default() -> int:
    """Return the label workers' budget in bytes where the study gives none."""
    return int(MEMORY_SHARE * os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES"))


def memory_budget(plan: dict, path: Path) -> int:
    """Return the bytes that a run's label workers may hold at once, or stop on a garbled value."""
    memory = plan.get("memory")
    if memory is None:
        return memory_default()
    if not isinstance(memory, int) or isinstance(memory, bool) or memory < 1:
        raise FlowError(f"{path}: memory must be a count of bytes, an integer of at least 1, not {memory!r}")
    return memory


def over_limit(plan: dict, path: Path) -> str:
    """Return what the label step does with a window it cannot hold, "stop" or "leave out"."""
    mode = plan.get("over_limit", OVER_LIMIT[0])
    if mode not in OVER_LIMIT:
        raise FlowError(f"{path}: over_limit must be \"stop\" or \"leave out\", not {mode!r}")
    return mode


# Windows left out

REASONS = {"unknown limit": ("limit",), "memory budget": ("budget", "bytes")}
LEFT_OUT_KEYS = ("window", "reason", "domain", "unknowns", "at_least", "inputs")


def left_out_path(run: Path, window_id: str) -> Path:
    return Path(run) / "label" / f"{window_id}.left_out.json"


def left_out_line(record: dict) -> str:
    """Return why a window was left out, in the words of the label step's refusal."""
    unknowns = f"{'at least ' if record['at_least'] else ''}{record['unknowns']} unknowns on G/2"
    if record["reason"] == "unknown limit":
        return f"domain {record['domain']} holds {unknowns}, over the limit of {record['limit']}"
    return (f"domain {record['domain']} needs {record['bytes']} bytes ({unknowns}), over the memory budget of "
            f"{record['budget']} bytes")


def read_left_out(path: Path) -> dict:
    """Read a window's left-out record, or stop naming the file."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise FlowError(f"cannot read the left-out record {path}: {error}") from error
    if not isinstance(record, dict):
        raise FlowError(f"left-out record {path} is not a JSON object")
    reason = record.get("reason")
    if reason not in REASONS:
        raise FlowError(f"left-out record {path}: reason must be one of {', '.join(REASONS)}, not {reason!r}")
    for key in LEFT_OUT_KEYS + REASONS[reason]:
        value = record.get(key)
        if key in ("window", "domain", "inputs", "reason"):
            right = isinstance(value, str) and value != ""
        elif key == "at_least":
            right = isinstance(value, bool)
        else:
            right = isinstance(value, int) and not isinstance(value, bool) and value >= 0
        if not right:
            raise FlowError(f"left-out record {path}: {key} is missing or not of its kind ({value!r})")
    if record["window"] != Path(path).name.removesuffix(".left_out.json"):
        raise FlowError(f"left-out record {path} is that of window {record['window']}")
    return record


def packed(waiting: list, need, running: int, used: int, budget: int, jobs: int, alone: bool = False,
           share=None, free: int = 0) -> list:
    """Return the waiting tasks to start now.

    The largest need goes first and smaller ones fill the room beside it, while
    workers are free and the needs of the tasks running and started stay within
    the budget. With alone, a task over the budget starts when nothing else runs.
    With share, each task also takes that many of the free cores.
    """
    chosen = []
    for task in sorted(waiting, key=lambda task: -need(task)):
        if running + len(chosen) >= jobs:
            break
        size = need(task)
        cores = share(task) if share else 0
        if (used + size <= budget or (alone and running + len(chosen) == 0)) and (not share or cores <= free):
            chosen.append(task)
            used += size
            free -= cores
    return chosen


def default_jobs() -> int:
    return len(os.sched_getaffinity(0))


def say(line: str) -> None:
    print(line, flush=True)


def gigabytes(count: int) -> str:
    return f"{count / 1e9:.2f} GB"


def count_needs(run: Path, windows: list, stack_file: str, h_max: float, budget: int, jobs: int, log,
                leave_out: bool = False) -> tuple:
    """Count each window's largest domain in workers; return the finished labels, the needs of the
    windows to label and the records of those left out.

    Every window over its unknown limit or over the memory budget is named in
    one refusal, before any solve starts, unless leave_out is set; then each
    such window gets a left-out record instead.
    """
    import multiprocessing

    # Start the counters as the label workers start, so both see the same modules
    done, needs, refused, records = {}, {}, [], []
    pool = ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("spawn"))
    try:
        counts = [(pool.submit(window_need, run, window, stack_file, window["limit"], h_max), window)
                  for window in windows]
        for future, window in counts:
            try:
                need = future.result()
            except FlowError:
                raise
            except Exception as error:
                raise FlowError(f"window {window['id']}: counting its unknowns failed: "
                                f"{type(error).__name__}: {error}") from error
            if "finished" in need:
                done[window["id"]] = need["finished"]
                log(f"label: [{len(done)}/{len(windows)}] {window['id']} done before, skipped")
                continue
            if "refused" in need:
                refusal = need["refused"]
                refused.append(refusal["message"])
                records.append({"window": window["id"], "reason": "unknown limit", "domain": refusal["domain"],
                                "unknowns": refusal["unknowns"], "at_least": refusal["at_least"],
                                "limit": refusal["limit"], "inputs": need["inputs"]})
                continue
            log(f"label: {window['id']} counted, largest domain {need['domain']} holds {need['unknowns']} "
                f"unknowns on G/2 and needs {gigabytes(need['bytes'])}")
            if need["bytes"] > budget:
                refused.append(f"window {window['id']}: domain {need['domain']} needs {need['bytes']} bytes "
                               f"({need['unknowns']} unknowns on G/2), over the memory budget of {budget} bytes")
                records.append({"window": window["id"], "reason": "memory budget", "domain": need["domain"],
                                "unknowns": need["unknowns"], "at_least": False, "budget": budget,
                                "bytes": need["bytes"], "inputs": need["inputs"]})
                continue
            needs[window["id"]] = need
    finally:
        pool.shutdown(cancel_futures=True)
    if refused and not leave_out:
        raise FlowError(f"label: {len(refused)} of {len(windows)} windows refused before any solve: "
                        + "; ".join(refused))
    return done, needs, records


def ranks_cap(plan: dict, path: Path, cores: int) -> int:
    """Return the most ranks that one domain may take: the plan's ranks key, else every core."""
    ranks = plan.get("ranks")
    if ranks is None:
        return cores
    if not isinstance(ranks, int) or isinstance(ranks, bool) or ranks < 1:
        raise FlowError(f"{path}: ranks must be a count of at least 1, not {ranks!r}")
    return ranks


def core_share(need: int, budget: int, cores: int) -> int:
    """Return the cores that a window's ranks take: its share of the memory budget times the cores,
    rounded up above half the budget and down below it, at least one.

    Windows whose needs fit the budget together then fit the cores together,
    unless one of them gets its single core by the floor of one. The share
    depends on the window and the machine alone, never on what else runs, so a
    window is solved on the same ranks in every run and its label repeats bit
    for bit.
    """
    share = cores * need / budget
    return max(1, min(cores, math.ceil(share) if 2 * need > budget else math.floor(share)))


def usable_cores(budget: int, cores: int, cap: int) -> int:
    """Return the most ranks that a window may take: at most cap and the machine's cores, and no more
    than the ranks whose own memory stays within half the budget."""
    return max(1, min(cap, cores, 1 + budget // 2 // MEMORY_PER_RANK))


def label_run(run: Path, jobs: int = 0, log=say, sizes=("small", "medium", "large"), only: str | None = None,
              hostfile: str | None = None, ranks: int = 0) -> list:
    """Label the windows of a run folder into RUN/label/ID.npz, those of the given size classes or the
    one window only; return the records of the windows labelled.

    Each window's largest domain is counted first, and a window starts only
    when its need and those of the windows running fit the run's memory budget
    and its share of the cores is free. Its domains are solved under mpirun on
    those cores. A window over its unknown limit or the budget stops the step,
    or where windows.json says "leave out", gets RUN/label/ID.left_out.json
    instead. With a host file, windows are solved one at a time on ranks ranks
    placed by it, and the budget of this machine does not apply.
    """
    plan = read_windows(run)
    budget = memory_budget(plan, run / "windows.json")
    mode = over_limit(plan, run / "windows.json")
    machine = sorted(os.sched_getaffinity(0))
    cap = ranks_cap(plan, run / "windows.json", len(machine))
    if hostfile:
        if not ranks:
            raise FlowError("label: a host file needs --ranks, the ranks of each domain")
        budget = sys.maxsize
    h_max = plan.get("spacing") or H
    stack_file = str(stack_path())
    read_stack(Path(stack_file))
    table_path = truncation_path(stack_file)
    table = read_truncation(table_path)
    walls_table = read_walls(walls_path(stack_file))
    (run / "label").mkdir(exist_ok=True)
    if only is not None and only not in [window["id"] for window in plan["windows"]]:
        raise FlowError(f"{run / 'windows.json'} has no window {only}")
    windows, others = [], 0
    for window in plan["windows"]:
        if window["size"] not in sizes or (only is not None and window["id"] != only):
            others += 1
            continue
        if "masters" not in window:
            raise FlowError(f"{run / 'windows.json'} gives window {window['id']} no master count; "
                            f"run 'farad-window plan' again")
        settings = class_grid(window["size"], h_max, window["region"])
        check_walls(walls_table, walls_path(stack_file), window, settings)
        if settings["margin"] is not None:
            check_truncation(table, table_path, window, h_max, settings)
        windows.append({**window, "seed": plan["seed"], "limit": unknown_limit(plan, window["size"])})
    jobs = 1 if hostfile else jobs or default_jobs()
    limits = ", ".join(f"{size} {unknown_limit(plan, size)}" for size in ("small", "medium", "large"))
    where = (f"on {ranks} ranks a domain placed by {hostfile}" if hostfile else
             f"within a memory budget of {budget} bytes ({gigabytes(budget)}) and {len(machine)} cores, "
             f"at most {usable_cores(budget, len(machine), cap)} ranks a window")
    log(f"label: {len(windows)} windows, at most {jobs} at once {where}, unknown limit on G/2 {limits}, "
        f"G of {h_max} um near the masters and h_far farther than {NEAR} um ("
        + ", ".join(f"{size} {class_grid(size, h_max, 'array')['h_far']}" for size in FAR_SPACINGS) + " um), "
        f"extrapolated with order {ORDER:.4g}; a window over its limit or the budget "
        + ("is left out" if mode == "leave out" else "stops the step")
        + (f"; {others} windows of other size classes left out" if others and only is None else ""))
    records, needs, left_out = count_needs(run, windows, stack_file, h_max, budget, jobs, log,
                                           leave_out=mode == "leave out")

    # Record each window left out in place of its label, and drop the record of each that fits now.
    # The old file goes before the new one is written, so a stopped step never leaves both.
    for record in left_out:
        (run / "label" / f"{record['window']}.npz").unlink(missing_ok=True)
        write_atomic(left_out_path(run, record["window"]), json.dumps(record, indent=1, sort_keys=True) + "\n")
        log(f"label: {record['window']} left out, {left_out_line(record)}")
    for window_id in [*records, *needs]:
        left_out_path(run, window_id).unlink(missing_ok=True)
    waiting = [window for window in windows if window["id"] in needs]
    total = len(records) + len(needs)

    # Give each window its share of the cores, from its need on many ranks over the budget less the
    # memory of the ranks after the first, so that windows that fit together hold their ranks'
    # memory too; fewer cores where that memory would still pass the budget
    usable = usable_cores(budget, len(machine), cap)
    shares = {}
    for window in waiting:
        need = needs[window["id"]]
        spread = memory_need(need["unknowns"], 2) - MEMORY_PER_RANK
        share = core_share(spread, budget - (usable - 1) * MEMORY_PER_RANK, usable)
        while share > 1 and memory_need(need["unknowns"], share) > budget:
            share -= 1
        shares[window["id"]] = ranks if hostfile else share

    def need(window):
        return memory_need(needs[window["id"]]["unknowns"], shares[window["id"]])

    def share(window):
        return 0 if hostfile else shares[window["id"]]

    # Give each window a fresh worker, so its peak memory is its own, and start none beyond the
    # budget, so a failure stops the run soon
    free = list(machine)
    with ProcessPoolExecutor(max_workers=jobs, max_tasks_per_child=1) as pool:
        running = {}
        while waiting or running:
            used = sum(need(window) for window, _ in running.values())
            for window in packed(waiting, need, len(running), used, budget, jobs, share=share, free=len(free)):
                waiting.remove(window)
                cores, free = free[:share(window)], free[share(window):]
                running[pool.submit(label_window, run, window, stack_file, window["limit"], h_max,
                                    cores or None, hostfile, shares[window["id"]])] = (window, cores)
                used += need(window)
                domain = needs[window["id"]]["domain"]
                if hostfile:
                    log(f"label: {window['id']} started, {ranks} ranks placed by {hostfile}, domain {domain}")
                    continue
                plural = "s" if len(cores) > 1 else ""
                log(f"label: {window['id']} started, {len(cores)} rank{plural} on core{plural} "
                    f"{','.join(map(str, cores))}, domain {domain} needs {gigabytes(need(window))}, "
                    f"{len(running)} running with {gigabytes(used)} of {gigabytes(budget)}")
            if not running:
                raise FlowError(f"label: no window fits the memory budget of {budget} bytes, "
                                f"{len(waiting)} waiting")
            ended, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in ended:
                window, cores = running.pop(future)
                free = sorted(free + cores)
                try:
                    record = future.result()
                except FlowError:
                    raise
                except Exception as error:
                    raise FlowError(f"window {window['id']}: the solver failed: "
                                    f"{type(error).__name__}: {error}") from error
                records[window["id"]] = record
                done = f"label: [{len(records)}/{total}] {window['id']}"
                if record.get("skipped"):
                    log(f"{done} done before, skipped")
                else:
                    log(f"{done} done, {len(record['masters'])} masters, {record['unknowns']} unknowns on G/2"
                        f"{' (largest sub-domain)' if record.get('margin') else ''}, "
                        f"iterations {record['iterations']}, asymmetry {record['asymmetry']:.1e}, "
                        f"{record['time_s']:.1f} s on {record.get('ranks', 1)} rank"
                        f"{'s' if record.get('ranks', 1) > 1 else ''}, "
                        f"peak {record.get('peak_mb', 0):.0f} MiB")
    return [records[window["id"]] for window in windows if window["id"] in records]
