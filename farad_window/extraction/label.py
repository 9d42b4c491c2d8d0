"""Labels of windows: domains, masters, label files and workers"""

import io
import json
import os
import time
import zipfile
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import FlowError
from ..study import digest, read_toml, read_windows, write_atomic
from .capmatrix import CapMatrix
from .grid import GROWTH, H_FAR, H_MAX, NEAR, SNAP, Prism, Problem, box_of
from .solver import TOLERANCE, UNKNOWN_LIMIT, solve
from .stack import Stack, read_stack, stack_path

MARGIN = 2.0            # um of domain beyond the window on each side
HEADROOM = 2.0          # um of domain above the top of the highest conductor layer
BYTES_PER_UNKNOWN = 700
LABEL_VERSION = 1       # bump when a label changes for the same inputs
SUB_MARGIN = 3.0        # um round a master's box to its sub-domain in medium and large windows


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


def sub_box(problem: Problem, master: str, margin: float = SUB_MARGIN) -> tuple:
    """Return a master's sub-domain in plan: its bounding box grown by margin, clipped to the domain."""
    boxes = [box_of(prism) for prism in problem.prisms if prism.conductor == master]
    if not boxes:
        raise FlowError(f"{problem.name}: master {master} is not a conductor of the domain")
    boxes = np.array(boxes)
    x0, x1, y0, y1, _ = problem.domain
    return (max(x0, boxes[:, 0].min() - margin), min(x1, boxes[:, 3].max() + margin),
            max(y0, boxes[:, 1].min() - margin), min(y1, boxes[:, 4].max() + margin))


def sub_problem(problem: Problem, master: str, margin: float = SUB_MARGIN) -> Problem:
    """Return the domain of one master: the shapes within its sub-domain, clipped to it."""
    box = sub_box(problem, master, margin)
    prisms, names = [], set()
    for prism in problem.prisms:
        polygon = clip_polygon(prism.polygon, box)
        if area(polygon) <= SNAP * SNAP:
            continue
        prisms.append(Prism(prism.conductor, prism.layer, prism.bottom, prism.top, polygon))
        names.add(prism.conductor)
    conductors = [name for name in problem.conductors if name in names]
    return Problem(f"{problem.name}/{master}", conductors, prisms, (*box, problem.domain[4]), problem.stack,
                   problem.h_max, problem.resolve_conformal, substrate=problem.substrate, h_far=problem.h_far)


@dataclass
class Domain:
    """The figures of one domain's solve."""

    name: str
    masters: list
    box: tuple
    unknowns: int
    grid: tuple
    iterations: list
    residuals: list
    setup_s: float
    solve_s: list
    cpu_s: float
    snapped: int
    absorbed: list

    def record(self) -> dict:
        return {"name": self.name, "masters": self.masters, "box": [round(value, 6) for value in self.box],
                "unknowns": self.unknowns, "grid": list(self.grid), "iterations": self.iterations,
                "residuals": self.residuals,
                "setup_s": round(self.setup_s, 3), "solve_s": [round(value, 3) for value in self.solve_s],
                "cpu_s": round(self.cpu_s, 3), "snapped": self.snapped, "absorbed": self.absorbed}


def solve_domains(problem: Problem, masters: list, margin: float | None, limit: int = UNKNOWN_LIMIT,
                  log=None) -> tuple[CapMatrix, np.ndarray, list]:
    """Solve the masters on one shared domain (margin None) or each on its own sub-domain.

    Return the master columns over all the problem's conductors, each master's
    substrate charge, and the figures of each domain.
    """
    if margin is None:
        parts = [(problem, list(masters))]
    else:
        parts = [(sub_problem(problem, master, margin), [master]) for master in masters]
    names = problem.conductors
    columns = np.zeros((len(names), len(masters)))
    substrate = np.zeros(len(masters))
    domains = []
    for part, part_masters in parts:
        begin = time.process_time()
        result = solve(part, part_masters, limit, log)
        rows = [names.index(name) for name in part.conductors]
        for column, master in enumerate(part_masters):
            at = masters.index(master)
            columns[rows, at] = result.matrix.matrix[:, column]
            substrate[at] = result.substrate[column]
        domains.append(Domain(part.name, part_masters, tuple(part.domain[:4]), result.unknowns,
                              tuple(result.shape), result.iterations, result.residuals, result.setup_s,
                              result.solve_s,
                              time.process_time() - begin, result.snapped, result.absorbed))
    return CapMatrix(names, columns, masters), substrate, domains


# Windows

def window_problem(manifest: dict, stack: Stack, h_max: float = H_MAX, h_far: float | None = H_FAR) -> Problem:
    """Return the domain of a cut window: the window grown by the margin, with its conductors."""
    side = manifest["window"]["side"]
    layers = manifest["conductor_layers"]
    for layer in layers + manifest.get("cut_layers", []):
        if layer not in stack.layers:
            raise FlowError(f"window {manifest['id']}: layer {layer} is not in {stack.path}")
    top = max(stack.conductors[layer].top for layer in layers) + HEADROOM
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
    return Problem(manifest["id"], names, prisms, (-MARGIN, side + MARGIN, -MARGIN, side + MARGIN, top),
                   stack, h_max, h_far=h_far)


def read_case(path: Path, stack: Stack | None = None, h_max: float = H_MAX, h_far: float | None = None) -> Problem:
    """Read a closed-form case: a domain and conductors drawn as boxes on stack layers.

    The grid is graded to h_far away from the masters where h_far is given here or
    in the case; without it h_max holds everywhere.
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
    return Problem(case.get("name", path.stem), names, prisms, domain, stack, h_max, substrate=substrate,
                   h_far=far)


def write_label(path: Path, matrix: CapMatrix, meta: dict) -> None:
    """Write a window's label: the master columns in farads and the solve's figures."""
    buffer = io.BytesIO()
    np.savez_compressed(buffer, names=np.array(matrix.names, dtype=str),
                        masters=np.array(matrix.masters, dtype=str), columns=matrix.matrix,
                        meta=np.array(json.dumps(meta, sort_keys=True)))
    write_atomic(path, buffer.getvalue())


def read_label(path: Path) -> tuple[CapMatrix, dict]:
    """Read a window's label, or stop naming the file."""
    try:
        with np.load(path, allow_pickle=False) as data:
            matrix = CapMatrix([str(name) for name in data["names"]], data["columns"],
                               [str(name) for name in data["masters"]])
            meta = json.loads(str(data["meta"]))
    except (OSError, KeyError, ValueError, zipfile.BadZipFile, FlowError) as error:
        raise FlowError(f"cannot read label {path}: {error}") from error
    return matrix, meta


def label_inputs(manifest_path: Path, stack: Stack, masters: list, h_max: float, h_far: float | None,
                 margin: float | None) -> str:
    return digest(manifest_path, stack.path, {"masters": masters, "h_max": h_max, "h_far": h_far,
                                              "margin": margin, "tolerance": TOLERANCE, "near": NEAR,
                                              "growth": GROWTH, "version": LABEL_VERSION})


def truncation_path(stack_file: Path) -> Path:
    return Path(stack_file).parent / "truncation.toml"


def read_truncation(path: Path) -> dict:
    """Read the measured truncation error of the sub-domains, one table per size class."""
    if not Path(path).is_file():
        return {}
    table = read_toml(Path(path), "truncation table")
    for size, entry in table.items():
        missing = {"margin", "h_max", "h_far", "total", "coupling"} - set(entry)
        if missing:
            raise FlowError(f"{path}: [{size}] has no {sorted(missing)[0]}")
    return table


def check_truncation(table: dict, path: Path, window: dict, h_max: float, h_far: float | None) -> None:
    """Refuse a window whose size class has no truncation error measured at this grid."""
    entry = table.get(window["size"])
    if entry is None:
        raise FlowError(f"window {window['id']}: the {window['size']} class has no measured truncation "
                        f"error in {path}; run scripts/truncation.py first")
    if entry["h_max"] != h_max or entry["h_far"] != h_far or entry["margin"] != SUB_MARGIN:
        raise FlowError(f"window {window['id']}: the truncation error of the {window['size']} class in {path} "
                        f"was measured with h_max {entry['h_max']}, h_far {entry['h_far']} and a margin of "
                        f"{entry['margin']} um, not {h_max}, {h_far} and {SUB_MARGIN}")


def peak_memory_mb() -> float:
    """Return this process's peak resident memory in MB."""
    import resource

    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


def label_window(run: Path, window: dict, stack_file: str, limit: int, h_max: float,
                 h_far: float | None = H_FAR) -> dict:
    """Label one window's masters unless a label of the same inputs is there; return its record.

    A small window's masters share one domain; in a medium or large window each
    master has its own sub-domain.
    """
    from .windows import draw_masters

    stack = read_stack(Path(stack_file))
    manifest_path = run / "win" / f"{window['id']}.json"
    if not manifest_path.is_file():
        raise FlowError(f"window {window['id']}: {manifest_path} is missing; run 'farad-window cut' first")
    manifest = json.loads(manifest_path.read_text())
    masters = draw_masters(manifest["conductors"], window["side"], window["masters"],
                           window["seed"], window["id"])
    margin = None if window["size"] == "small" else SUB_MARGIN
    inputs = label_inputs(manifest_path, stack, masters, h_max, h_far, margin)
    out = run / "label" / f"{window['id']}.npz"
    if out.is_file():
        try:
            _, meta = read_label(out)
            if meta.get("inputs") == inputs:
                return {**meta, "skipped": True}
        except FlowError:
            pass
    if not masters:
        meta = {"window": window["id"], "inputs": inputs, "masters": [], "unknowns": 0,
                "iterations": [], "asymmetry": 0.0, "setup_s": 0.0, "solve_s": [], "time_s": 0.0,
                "grid": [0, 0, 0], "h_max": h_max, "h_far": h_far, "margin": margin, "domains": []}
        write_label(out, CapMatrix([], np.zeros((0, 0))), meta)
        return meta
    start = time.perf_counter()
    # Print the grid and each master's solve as they come, from the worker
    matrix, substrate, domains = solve_domains(window_problem(manifest, stack, h_max, h_far), masters, margin,
                                               limit, log=lambda line: print(f"label:{line}", flush=True))
    meta = {"window": window["id"], "inputs": inputs, "masters": masters,
            "unknowns": max(domain.unknowns for domain in domains),
            "grid": list(domains[0].grid), "iterations": [n for domain in domains for n in domain.iterations],
            "asymmetry": matrix.asymmetry(), "setup_s": round(sum(domain.setup_s for domain in domains), 3),
            "solve_s": [round(value, 3) for domain in domains for value in domain.solve_s],
            "cpu_s": round(sum(domain.cpu_s for domain in domains), 3),
            "time_s": round(time.perf_counter() - start, 3), "h_max": h_max, "h_far": h_far, "margin": margin,
            "peak_mb": round(peak_memory_mb(), 1), "domains": [domain.record() for domain in domains],
            "substrate_fF": [float(value * 1e15) for value in substrate]}
    write_label(out, matrix, meta)
    return meta


def default_jobs(limit: int) -> int:
    """Return as many workers as cores, and no more than the memory holds at the unknown limit."""
    cores = len(os.sched_getaffinity(0))
    try:
        memory = os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES")
    except (ValueError, OSError):
        return 1
    return max(1, min(cores, memory // (BYTES_PER_UNKNOWN * limit)))


def say(line: str) -> None:
    print(line, flush=True)


def label_run(run: Path, jobs: int = 0, log=say, sizes=("small", "medium", "large")) -> list:
    """Label the windows of a run folder into RUN/label/ID.npz, those of the given size classes."""
    plan = read_windows(run)
    limit = plan.get("unknowns", UNKNOWN_LIMIT)
    h_max = plan.get("spacing") or H_MAX
    h_far = max(H_FAR, h_max)
    stack_file = str(stack_path())
    read_stack(Path(stack_file))
    table_path = truncation_path(stack_file)
    table = read_truncation(table_path)
    (run / "label").mkdir(exist_ok=True)
    windows, left_out = [], 0
    for window in plan["windows"]:
        if window["size"] not in sizes:
            left_out += 1
            continue
        if "masters" not in window:
            raise FlowError(f"{run / 'windows.json'} gives window {window['id']} no master count; "
                            f"run 'farad-window plan' again")
        if window["size"] != "small":
            check_truncation(table, table_path, window, h_max, h_far)
        windows.append({**window, "seed": plan["seed"]})
    jobs = jobs or default_jobs(limit)
    log(f"label: {len(windows)} windows, {jobs} at once, unknown limit {limit}, spacing {h_max} um "
        f"near the masters and {h_far} um farther than {NEAR} um"
        + (f"; {left_out} windows of other size classes left out" if left_out else ""))
    if h_max > H_MAX:
        log(f"label: warning: the spacing is coarser than h_max ({H_MAX} um), so the labels carry "
            f"the discretisation error of that grid")
    records = {}
    queue = list(windows)
    # Keep no more windows in flight than workers, so a failure stops the run soon, and give
    # each window a fresh worker, so its peak memory is its own
    with ProcessPoolExecutor(max_workers=jobs, max_tasks_per_child=1) as pool:
        running = {}
        while queue or running:
            while queue and len(running) < jobs:
                window = queue.pop(0)
                running[pool.submit(label_window, run, window, stack_file, limit, h_max, h_far)] = window
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                window = running.pop(future)
                try:
                    record = future.result()
                except FlowError:
                    raise
                except Exception as error:
                    raise FlowError(f"window {window['id']}: the solver failed: "
                                    f"{type(error).__name__}: {error}") from error
                records[window["id"]] = record
                done = f"label: [{len(records)}/{len(windows)}] {window['id']}"
                if record.get("skipped"):
                    log(f"{done} done before, skipped")
                else:
                    log(f"{done} {len(record['masters'])} masters, {record['unknowns']} unknowns"
                        f"{' (largest sub-domain)' if record.get('margin') else ''}, "
                        f"iterations {record['iterations']}, asymmetry {record['asymmetry']:.1e}, "
                        f"{record['time_s']:.1f} s, peak {record.get('peak_mb', 0):.0f} MB")
    records = [records[window["id"]] for window in windows]
    return records
