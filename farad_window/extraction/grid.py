"""Tensor grid and node owners"""

import math
from dataclasses import dataclass, field

import numpy as np

from .. import FlowError
from .stack import Stack

# Set h_max by scripts/convergence.py (run of 2026-12-20): the coarsest spacing whose
# wire-pair total lies within 0.5% of the Richardson estimate
H_MAX = 0.00875         # um, largest grid spacing
SNAP = 1e-7             # um, coordinates closer than this are one grid line
NEAR = 0.5              # um round a master within which shapes get their own lines and cells are at most h_max
GROWTH = 1.3            # largest ratio of neighbouring cells
MAX_ROUNDS = 1000       # rounds of grading before the grid is refused
# Set h_far by scripts/far_spacing.py (runs of 2026-12-20): the coarsest far spacing tried whose
# totals of the CI windows stay within 0.3% of the reference grid's; no spacing keeps their
# couplings within 0.3% (pending row farad-window:label:far)
H_FAR = 0.4             # um, largest grid spacing farther than NEAR from every master


@dataclass
class Prism:
    """A polygon of one conductor extruded over a height range."""

    conductor: str
    layer: str
    bottom: float
    top: float
    polygon: np.ndarray     # (n, 2) vertices, um, convex


@dataclass
class Problem:
    """One domain: conductors as prisms in a stratified stack."""

    name: str
    conductors: list
    prisms: list
    domain: tuple           # x0, x1, y0, y1, top
    stack: Stack
    h_max: float = H_MAX
    resolve_conformal: bool = False
    lines: dict = field(default_factory=dict)    # extra grid lines per axis
    substrate: bool = True                       # the plane z = 0 is a conductor at 0 V
    h_far: float | None = None                   # spacing far from the masters; None for h_max everywhere


@dataclass
class Grid:
    x: np.ndarray
    y: np.ndarray
    z: np.ndarray
    prisms: list = None     # the problem's prisms as placed on the grid
    far: np.ndarray = None  # mask of the prisms snapped to the grid, far from every master

    @property
    def shape(self):
        return len(self.x), len(self.y), len(self.z)

    @property
    def nodes(self):
        return math.prod(self.shape)


# Grid

def merged(values) -> np.ndarray:
    """Return sorted coordinates with those closer than SNAP taken as one."""
    points = np.unique(np.asarray(sorted(values), dtype=float))
    return points[np.concatenate(([True], np.diff(points) > SNAP))] if points.size else points


def grading(lines: np.ndarray) -> tuple[float, int]:
    """Return the largest ratio of neighbouring cells and the index of the first cell of that pair."""
    cells = np.diff(lines)
    if cells.size < 2:
        return 1.0, 0
    ratio = np.maximum(cells[1:] / cells[:-1], cells[:-1] / cells[1:])
    worst = int(np.argmax(ratio))
    return float(ratio[worst]), worst


def check_grading(axis: str, lines: np.ndarray) -> None:
    """Refuse an axis whose cells grow by more than GROWTH from one to the next."""
    ratio, worst = grading(lines)
    if ratio > GROWTH * (1 + 1e-9):
        raise FlowError(f"grid along {axis}: cells of {lines[worst + 1] - lines[worst]:.6g} and "
                        f"{lines[worst + 2] - lines[worst + 1]:.6g} um at {axis} = {lines[worst + 1]:.6g} um "
                        f"grow by {ratio:.4f}, over {GROWTH}")


def gap_cells(length: float, first: float, last: float, cap: float) -> np.ndarray:
    """Return the fewest cells that fill a gap: none over cap, the first at most first, the last at most
    last, and neighbours within GROWTH of each other."""
    count = max(1, math.ceil(length / cap - 1e-9))
    while True:
        steps = np.arange(count)
        caps = np.minimum(cap, np.minimum(first * GROWTH ** steps, last * GROWTH ** (count - 1 - steps)))
        if caps.sum() >= length * (1 - 1e-12):
            # Scale every cell by one factor, which keeps each ratio
            return caps * (length / caps.sum())
        count += 1


def axis_lines(required, spacing: float, zones=(), far: float | None = None) -> np.ndarray:
    """Return sorted lines through every required coordinate.

    Cells are at most spacing inside the zones (intervals) and at most far
    elsewhere; with far None, spacing holds everywhere. Neighbouring cells
    differ by at most GROWTH, so the cells shrink geometrically towards a
    short gap between required lines as well as from far towards a zone.
    """
    far = spacing if far is None else max(far, spacing)
    points = merged(required)
    if far > spacing and points.size:
        # Put a line at a zone's end only where no required line lies within far of it; a gap
        # that reaches into a zone takes the zone's spacing whole
        ends = [end for zone in zones for end in zone if points[0] < end < points[-1]]
        lonely = [end for end in ends if np.min(np.abs(points - end)) >= far]
        points = merged(list(points) + lonely)
    lengths = np.diff(points)
    if not lengths.size:
        return points
    inside_zone = np.zeros(lengths.size, dtype=bool)
    for low, high in zones:
        inside_zone |= (points[:-1] < high - SNAP) & (points[1:] > low + SNAP)
    caps = np.where(inside_zone | (far <= spacing), spacing, far)
    first, last = caps.copy(), caps.copy()
    cells = [gap_cells(length, cap, cap, cap) for length, cap in zip(lengths, caps)]
    # Lower the end bounds of the gaps on each side of a required line until the cells
    # across it grow by at most GROWTH
    for _ in range(MAX_ROUNDS):
        changed = set()
        for gap in range(lengths.size - 1):
            left, right = cells[gap][-1], cells[gap + 1][0]
            if left > GROWTH * right * (1 + 1e-12):
                last[gap] = GROWTH * right
                changed.add(gap)
            elif right > GROWTH * left * (1 + 1e-12):
                first[gap + 1] = GROWTH * left
                changed.add(gap + 1)
        if not changed:
            # Keep each required coordinate exact and fill its gap from its lower end
            inner = [low + np.cumsum(widths[:-1]) for low, widths in zip(points[:-1], cells)]
            return np.concatenate([points[:1]] + [np.append(part, high) for part, high in zip(inner, points[1:])])
        for gap in changed:
            cells[gap] = gap_cells(lengths[gap], first[gap], last[gap], caps[gap])
    raise FlowError(f"grid: no grading within {GROWTH} after {MAX_ROUNDS} rounds "
                    f"({len(points)} required lines, spacing {spacing} um, far {far} um)")


def box_of(prism: Prism) -> np.ndarray:
    """Return a prism's bounding box as (x0, y0, z0, x1, y1, z1)."""
    low, high = prism.polygon.min(axis=0), prism.polygon.max(axis=0)
    return np.array([low[0], low[1], prism.bottom, high[0], high[1], prism.top])


def box_distance(boxes: np.ndarray, box: np.ndarray) -> np.ndarray:
    """Return the Euclidean distance between each box and one box, zero where they overlap."""
    gap = np.maximum(np.maximum(boxes[:, :3] - box[3:], box[:3] - boxes[:, 3:]), 0.0)
    return np.sqrt(np.sum(gap ** 2, axis=1))


def near_prisms(problem: Problem, masters) -> np.ndarray:
    """Return a mask of the prisms within NEAR of a master's prism; all of them on the reference grid."""
    if problem.h_far is None:
        return np.ones(len(problem.prisms), dtype=bool)
    boxes = np.array([box_of(prism) for prism in problem.prisms]).reshape(-1, 6)
    near = np.zeros(len(problem.prisms), dtype=bool)
    for prism in problem.prisms:
        if prism.conductor in masters:
            near |= box_distance(boxes, box_of(prism)) <= NEAR + SNAP
    return near


def zones(problem: Problem, masters) -> list:
    """Return the zones of each axis where cells are at most h_max: each master's extent grown by NEAR."""
    spans = [[], [], []]
    for prism in problem.prisms:
        if prism.conductor in masters:
            box = box_of(prism)
            for axis in range(3):
                spans[axis].append((box[axis] - NEAR, box[axis + 3] + NEAR))
    return spans


def snap(values: np.ndarray, lines: np.ndarray) -> np.ndarray:
    """Return each value moved to its nearest line."""
    index = np.clip(np.searchsorted(lines, values), 1, len(lines) - 1)
    lower, upper = lines[index - 1], lines[index]
    return np.where(values - lower <= upper - values, lower, upper)


def conformal_lines(problem: Problem) -> tuple[set, set, set]:
    """Return the grid lines that resolve each conformal layer: its outer faces."""
    xs, ys, zs = set(), set(), set()
    for prism in problem.prisms:
        layer = problem.stack.conductors.get(prism.layer)
        wrap = layer.conformal if layer else None
        if wrap is None:
            continue
        hull = grown(prism.polygon, wrap.side)
        xs.update(float(value) for value in hull[:, 0])
        ys.update(float(value) for value in hull[:, 1])
        if wrap.over:
            zs.add(prism.top + wrap.over)
    return xs, ys, zs


def make_grid(problem: Problem, masters=()) -> Grid:
    """Return the domain's grid and its prisms, those far from every master snapped to the grid's lines.

    Lines fall on every interface and height of the stack and on the edges of the
    shapes within NEAR of a master; the cells are at most h_max within NEAR of a
    master and h_far elsewhere. Without h_far every shape gets its lines and h_max
    holds everywhere: the reference grid.
    """
    x0, x1, y0, y1, top = problem.domain
    near = near_prisms(problem, masters)
    xs, ys = {x0, x1}, {y0, y1}
    zs = set(problem.stack.interfaces(top))
    for prism, close in zip(problem.prisms, near):
        if close:
            xs.update(float(x) for x in prism.polygon[:, 0])
            ys.update(float(y) for y in prism.polygon[:, 1])
        zs.update((prism.bottom, prism.top))
    if problem.resolve_conformal:
        for lines, extra in zip((xs, ys, zs), conformal_lines(problem)):
            lines.update(extra)
    for axis, lines in zip("xyz", (xs, ys, zs)):
        lines.update(problem.lines.get(axis, ()))
    clip = lambda values, low, high: [v for v in values if low - SNAP <= v <= high + SNAP]
    spans = zones(problem, masters) if problem.h_far is not None else [[], [], []]
    axes = [axis_lines(clip(values, low, high), problem.h_max, span, problem.h_far)
            for values, low, high, span in zip((xs, ys, zs), (x0, y0, 0.0), (x1, y1, top), spans)]
    for name, lines in zip("xyz", axes):
        check_grading(name, lines)

    # Snap the far prisms' plan edges to the nearest lines
    placed = []
    for prism, close in zip(problem.prisms, near):
        if not close:
            polygon = np.column_stack((snap(prism.polygon[:, 0], axes[0]), snap(prism.polygon[:, 1], axes[1])))
            prism = Prism(prism.conductor, prism.layer, prism.bottom, prism.top, polygon)
        placed.append(prism)
    return Grid(*axes, prisms=placed, far=~near)


def inside(polygon: np.ndarray, x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Return a mask of the points (x[i], y[j]) inside or on a convex polygon."""
    points = np.asarray(polygon, dtype=float)
    xs, ys = np.meshgrid(x, y, indexing="ij")
    mask = np.ones(xs.shape, dtype=bool)
    area = 0.5 * np.sum(points[:, 0] * np.roll(points[:, 1], -1) - np.roll(points[:, 0], -1) * points[:, 1])
    sense = 1.0 if area >= 0 else -1.0
    for (ax, ay), (bx, by) in zip(points, np.roll(points, -1, axis=0)):
        length = math.hypot(bx - ax, by - ay)
        if length < SNAP:
            continue
        cross = ((bx - ax) * (ys - ay) - (by - ay) * (xs - ax)) * sense / length
        mask &= cross >= -SNAP
    return mask


def footprint(polygon, x: np.ndarray, y: np.ndarray) -> tuple[slice, slice, np.ndarray]:
    """Return the index ranges of a polygon's bounding box on two axes and the mask within them."""
    low = polygon.min(axis=0) - SNAP
    high = polygon.max(axis=0) + SNAP
    i0, i1 = np.searchsorted(x, low[0]), np.searchsorted(x, high[0], side="right")
    j0, j1 = np.searchsorted(y, low[1]), np.searchsorted(y, high[1], side="right")
    return slice(i0, i1), slice(j0, j1), inside(polygon, x[i0:i1], y[j0:j1])


def node_owners(problem: Problem, grid: Grid, absorbed: list | None = None) -> np.ndarray:
    """Return each node's conductor index, len(conductors) for the substrate plane, -1 when free.

    The prisms near a master are marked first and may not touch another
    conductor. A far prism, snapped to the grid, takes only the nodes that are
    still free, because snapping can close a gap narrower than h_far between two
    conductors; a far conductor left with no node of its own is named in absorbed.
    """
    index = {name: number for number, name in enumerate(problem.conductors)}
    substrate = len(problem.conductors)
    owner = np.full(grid.shape, -1, dtype=np.int32)
    if problem.substrate:
        owner[:, :, 0] = substrate
    prisms = grid.prisms if grid.prisms is not None else problem.prisms
    far = grid.far if grid.far is not None else np.zeros(len(prisms), dtype=bool)
    reached = np.zeros(substrate + 1, dtype=bool)
    # Mark the near prisms before the far ones
    order = sorted(range(len(prisms)), key=lambda which: bool(far[which]))
    for which in order:
        prism = prisms[which]
        number = index[prism.conductor]
        if problem.substrate and prism.bottom <= SNAP:
            raise FlowError(f"{problem.name}: conductor {prism.conductor} is shorted to the substrate "
                            f"({prism.layer} reaches z = {prism.bottom:g} um)")
        k0 = np.searchsorted(grid.z, prism.bottom - SNAP)
        k1 = np.searchsorted(grid.z, prism.top + SNAP, side="right")
        rows, columns, mask = footprint(prism.polygon, grid.x, grid.y)
        block = owner[rows, columns, k0:k1]
        hit = mask[:, :, None] & np.ones(block.shape, dtype=bool)
        reached[number] |= bool(hit.any())
        if far[which]:
            block[hit & (block < 0)] = number
            continue
        others = np.unique(block[hit & (block >= 0) & (block != number)])
        if others.size:
            raise FlowError(f"{problem.name}: conductors {prism.conductor} and "
                            f"{problem.conductors[others[0]]} touch; they would be one node")
        block[hit] = number

    # Stop on a conductor that no grid node reaches; name a far one whose nodes all went to others
    present = np.zeros(substrate + 1, dtype=bool)
    present[np.unique(owner[owner >= 0])] = True
    missing = [name for name, seen, met in zip(problem.conductors, present, reached) if not seen and not met]
    if missing:
        raise FlowError(f"{problem.name}: conductor {missing[0]} is floating: no grid node lies on it"
                        + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
    if absorbed is not None:
        absorbed += [name for name, seen in zip(problem.conductors, present) if not seen]
    return owner


def grown(polygon: np.ndarray, width: float) -> np.ndarray:
    """Return a convex polygon grown by a square of half-side width, as its convex hull."""
    corners = np.array([[-width, -width], [width, -width], [width, width], [-width, width]])
    points = np.unique((polygon[:, None, :] + corners[None, :, :]).reshape(-1, 2), axis=0)

    # Take the lower and the upper chain of the hull, the points sorted by x then y
    def turn(origin, first, second):
        return ((first[0] - origin[0]) * (second[1] - origin[1])
                - (first[1] - origin[1]) * (second[0] - origin[0]))

    def chain(ordered):
        hull = []
        for point in ordered:
            while len(hull) >= 2 and turn(hull[-2], hull[-1], point) <= 0:
                hull.pop()
            hull.append(point)
        return hull[:-1]
    return np.array(chain(points) + chain(points[::-1]))


def fixed_in_box(prism: Prism, grid: Grid) -> int:
    """Return the number of nodes in a prism's bounding box."""
    low = prism.polygon.min(axis=0) - SNAP
    high = prism.polygon.max(axis=0) + SNAP
    counts = [np.searchsorted(axis, upper, side="right") - np.searchsorted(axis, lower)
              for axis, lower, upper in ((grid.x, low[0], high[0]), (grid.y, low[1], high[1]),
                                         (grid.z, prism.bottom - SNAP, prism.top + SNAP))]
    return int(math.prod(counts))


def count_unknowns(owner: np.ndarray) -> int:
    return int(np.count_nonzero(owner < 0))

