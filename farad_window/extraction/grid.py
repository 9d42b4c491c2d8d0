"""Tensor grid and node owners"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from .. import FlowError
from .stack import Stack

SNAP = 1e-7             # um, coordinates closer than this are one grid line
NEAR = 0.5              # um round a master within which cells are at most the spacing h
# Give a zone's end a line of its own only where no line lies this close: the layout grid,
# so that the end adds no cell narrower than the narrowest gap between two drawn edges
ZONE_END = 0.005        # um


@dataclass
class Prism:
    """A polygon of one conductor extruded over a height range."""

    conductor: str
    layer: str
    bottom: float
    top: float
    polygon: np.ndarray     # (n, 2) vertices, um, convex


@dataclass
class Walls:
    """Open space round a core box: cells that grow from its faces out to walls far away."""

    distance: float         # um from the core to each wall that grows, beside and above
    ratio: float            # each growing cell is this many times the one before it
    core: tuple             # x0, x1, y0, y1, top: the window, and the top of its highest conductor layer
    sides: tuple = (True, True, True, True)     # grow beyond low x, high x, low y, high y; else the face is a wall

    def domain(self) -> tuple:
        """Return the domain that the walls enclose: the core grown on its growing sides and above."""
        x0, x1, y0, y1, top = self.core
        low_x, high_x, low_y, high_y = (self.distance if side else 0.0 for side in self.sides)
        return x0 - low_x, x1 + high_x, y0 - low_y, y1 + high_y, top + self.distance


@dataclass
class Problem:
    """One domain: conductors as prisms in a stratified stack."""

    name: str
    conductors: list
    prisms: list
    domain: tuple           # x0, x1, y0, y1, top
    stack: Stack
    h_max: float                                 # largest cell within NEAR of a master, um
    resolve_conformal: bool = False
    lines: dict = field(default_factory=dict)    # extra grid lines per axis
    substrate: bool = True                       # the plane z = 0 is a conductor at 0 V
    h_far: float | None = None                   # largest cell elsewhere; None for h_max everywhere
    walls: Walls | None = None                   # open space beyond the core; None for walls at the domain


@dataclass
class Grid:
    x: np.ndarray
    y: np.ndarray
    z: np.ndarray
    parent: "Grid | None" = None    # the grid that this one bisects

    @property
    def shape(self):
        return len(self.x), len(self.y), len(self.z)

    @property
    def nodes(self):
        return math.prod(self.shape)


# Lines

def merged(values) -> np.ndarray:
    """Return sorted coordinates with those closer than SNAP taken as one."""
    points = np.unique(np.asarray(sorted(values), dtype=float))
    return points[np.concatenate(([True], np.diff(points) > SNAP))] if points.size else points


def axis_lines(required, spacing: float, zones=(), far: float | None = None) -> np.ndarray:
    """Return sorted lines through every required coordinate.

    Each gap between two required lines is split into equal cells, at most
    spacing where the gap lies inside a zone (an interval) and at most far
    elsewhere; with far None, spacing holds everywhere.
    """
    far = spacing if far is None else max(far, spacing)
    points = merged(required)
    if not points.size:
        return points
    if far > spacing:
        ends = [end for zone in zones for end in zone if points[0] < end < points[-1]]
        points = merged(list(points) + [end for end in ends if np.min(np.abs(points - end)) >= ZONE_END])
    middles = (points[:-1] + points[1:]) / 2
    inside_zone = np.zeros(middles.size, dtype=bool)
    for low, high in zones:
        inside_zone |= (middles > low) & (middles < high)
    caps = np.where(inside_zone, spacing, far)
    parts = [points[:1]]
    for low, high, cap in zip(points[:-1], points[1:], caps):
        count = max(1, math.ceil((high - low) / cap - 1e-9))
        # Keep each required coordinate exact and fill its gap from its lower end
        parts.append(np.append(low + (high - low) * np.arange(1, count) / count, high))
    return np.concatenate(parts)


def bisected(lines: np.ndarray) -> np.ndarray:
    """Return the 2n - 1 lines that split every cell of an axis in two."""
    out = np.empty(2 * len(lines) - 1)
    out[0::2] = lines
    out[1::2] = (lines[:-1] + lines[1:]) / 2
    return out


def halved(grid: Grid, axes=(0, 1, 2)) -> Grid:
    """Return the grid with every cell bisected along the given axes; it keeps every line of grid.

    A domain whose field does not vary along an axis (the two-dimensional plate
    cases) may leave that axis alone: its charge per length is the same.
    """
    lines = [bisected(axis) if number in axes else axis.copy()
             for number, axis in enumerate((grid.x, grid.y, grid.z))]
    return Grid(*lines, parent=grid)


def refined(values: np.ndarray, grid: Grid) -> np.ndarray:
    """Return node values of grid.parent (a trailing axis may follow) interpolated onto grid, linearly
    along each bisected axis."""
    for axis in range(3):
        if grid.shape[axis] == values.shape[axis]:
            continue
        values = np.moveaxis(values, axis, 0)
        out = np.empty((2 * values.shape[0] - 1,) + values.shape[1:])
        out[0::2] = values
        out[1::2] = (values[:-1] + values[1:]) / 2
        values = np.moveaxis(out, 0, axis)
    return values


def growing(start: float, step: int, first: float, ratio: float, distance: float) -> list:
    """Return the lines from start outward (step +1 or -1): cells of first, first times ratio and so on,
    the last one cut at distance from start."""
    lines, size, reach = [], first, 0.0
    while reach < distance - SNAP:
        reach = min(reach + size, distance)
        lines.append(start + step * reach)
        size *= ratio
    return lines


def box_of(prism: Prism) -> np.ndarray:
    """Return a prism's bounding box as (x0, y0, z0, x1, y1, z1)."""
    low, high = prism.polygon.min(axis=0), prism.polygon.max(axis=0)
    return np.array([low[0], low[1], prism.bottom, high[0], high[1], prism.top])


def zones(problem: Problem, masters) -> list:
    """Return the zones of each axis where cells are at most h_max: each master's extent grown by NEAR."""
    spans = [[], [], []]
    for prism in problem.prisms:
        if prism.conductor in masters:
            box = box_of(prism)
            for axis in range(3):
                spans[axis].append((box[axis] - NEAR, box[axis + 3] + NEAR))
    return spans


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
    """Return the domain's grid G.

    Lines fall on every interface and height of the stack and on every edge
    of every shape, so no Manhattan edge moves. Between them the cells are at
    most h_max within NEAR of a master and at most h_far elsewhere; without
    h_far, h_max holds everywhere.
    """
    x0, x1, y0, y1, top = problem.domain
    xs, ys = {x0, x1}, {y0, y1}
    zs = set(problem.stack.interfaces(top))
    for prism in problem.prisms:
        xs.update(float(x) for x in prism.polygon[:, 0])
        ys.update(float(y) for y in prism.polygon[:, 1])
        zs.update((prism.bottom, prism.top))
    if problem.resolve_conformal:
        for lines, extra in zip((xs, ys, zs), conformal_lines(problem)):
            lines.update(extra)
    for axis, lines in zip("xyz", (xs, ys, zs)):
        lines.update(problem.lines.get(axis, ()))
    clip = lambda values, low, high: [v for v in values if low - SNAP <= v <= high + SNAP]
    if problem.walls is not None:
        return Grid(*open_lines(problem, (xs, ys, zs), zones(problem, masters)))
    spans = zones(problem, masters) if problem.h_far is not None else [[], [], []]
    axes = [axis_lines(clip(values, low, high), problem.h_max, span, problem.h_far)
            for values, low, high, span in zip((xs, ys, zs), (x0, y0, 0.0), (x1, y1, top), spans)]
    return Grid(*axes)


def open_lines(problem: Problem, required: tuple, spans: list) -> list:
    """Return the lines of each axis of a problem in open space.

    Inside the core the lines follow the usual rules, and a master's fine zone
    that reaches past a growing face keeps its cells of h_max there, with or
    without h_far. Beyond that, cells grow by the walls' ratio from h_far (or
    h_max) out to the walls, and above the core every planar interface of the
    stack stays a line.
    """
    walls = problem.walls
    x0, x1, y0, y1, top = problem.domain
    core = walls.core
    first = problem.h_far or problem.h_max
    axes = []
    for axis, (low, high) in enumerate(((x0, x1), (y0, y1), (0.0, top))):
        if axis < 2:
            core_low, core_high = core[2 * axis], core[2 * axis + 1]
            grows = walls.sides[2 * axis], walls.sides[2 * axis + 1]
        else:
            core_low, core_high, grows = 0.0, core[4], (False, True)

        # Widen the core to the fine zones that reach past a growing face
        reach_low = min([core_low] + [start for start, _ in spans[axis]]) if grows[0] else core_low
        reach_high = max([core_high] + [end for _, end in spans[axis]]) if grows[1] else core_high
        inner_low, inner_high = max(low, reach_low), min(high, reach_high)
        inside = [value for value in required[axis] if inner_low - SNAP <= value <= inner_high + SNAP]
        lines = list(axis_lines(inside + [inner_low, inner_high, core_low, core_high], problem.h_max, spans[axis],
                                problem.h_far))

        # Grow the cells out to the walls, keeping the planar interfaces above the core
        below = growing(inner_low, -1, first, walls.ratio, inner_low - low) if grows[0] else []
        above = growing(inner_high, 1, first, walls.ratio, high - inner_high) if grows[1] else []
        outside = [value for value in required[axis] if inner_high + SNAP < value <= high + SNAP] if axis == 2 else []
        axes.append(merged(below[::-1] + lines + above + outside))
    return axes


# Far shapes

def snap_far(problem: Problem, masters, distance: float, pitch: float) -> tuple[Problem, int]:
    """Return the problem with its far shapes moved onto coarse lines, and the count of shapes moved.

    A far shape is a Manhattan shape of another conductor whose bounding box
    lies more than distance from every box of a master's shapes. Each of its
    edges moves to the nearest of the lines of a pitch lattice from the
    window's corner and the edges of the near shapes, so it adds few lines of
    its own. A far shape that would shrink to nothing or touch another
    conductor keeps its drawn edges.
    """
    prisms = problem.prisms
    boxes = np.array([box_of(prism) for prism in prisms]).reshape(-1, 6)
    is_master = np.array([prism.conductor in masters for prism in prisms], dtype=bool)
    if not is_master.any():
        raise FlowError(f"{problem.name}: no master among {sorted(masters)} has a shape to snap round")

    # Measure each shape's gap to the nearest master shape, along x or y whichever is larger
    near_boxes = boxes[is_master]
    gap_x = np.maximum(near_boxes[None, :, 0] - boxes[:, None, 3], boxes[:, None, 0] - near_boxes[None, :, 3])
    gap_y = np.maximum(near_boxes[None, :, 1] - boxes[:, None, 4], boxes[:, None, 1] - near_boxes[None, :, 4])
    gap = np.maximum(np.maximum(gap_x, gap_y), 0.0).min(axis=1)
    far = (gap > distance) & ~is_master & np.array([manhattan(prism.polygon) for prism in prisms], dtype=bool)

    # Snap far edges to the lattice and the near shapes' edges, from the corner of the window's part
    x0, x1, y0, y1, _ = problem.walls.core if problem.walls else problem.domain
    anchors = []
    for axis, (low, high) in enumerate(((x0, x1), (y0, y1))):
        lattice = low + pitch * np.arange(math.floor((high - low) / pitch + 1e-9) + 1)
        drawn = [prism.polygon[:, axis] for prism, moved in zip(prisms, far) if not moved]
        anchors.append(merged(np.concatenate([lattice, [high], *drawn])))
    moved_boxes = boxes.copy()
    polygons = [prism.polygon for prism in prisms]
    for number in np.nonzero(far)[0]:
        polygon = np.column_stack([nearest(prisms[number].polygon[:, axis], anchors[axis]) for axis in (0, 1)])
        low, high = polygon.min(axis=0), polygon.max(axis=0)
        if np.any(high - low <= SNAP):
            far[number] = False
            continue
        polygons[number] = polygon
        moved_boxes[number, [0, 1, 3, 4]] = low[0], low[1], high[0], high[1]

    # Give back the drawn edges of a moved shape that now touches another conductor
    owners = np.array([prism.conductor for prism in prisms])
    while True:
        clashes = set()
        for start in range(0, len(prisms), 512):
            rows = np.nonzero(far[start:start + 512])[0] + start
            if not rows.size:
                continue
            now = touching(moved_boxes[rows], moved_boxes) & (owners[rows, None] != owners[None, :])
            before = touching(boxes[rows], boxes)
            hits = np.nonzero(now & ~before)
            clashes.update(int(rows[row]) for row in hits[0])
            clashes.update(int(column) for column in hits[1] if far[column])
        if not clashes:
            break
        for number in clashes:
            far[number] = False
            polygons[number] = prisms[number].polygon
            moved_boxes[number] = boxes[number]
    moved = [Prism(prism.conductor, prism.layer, prism.bottom, prism.top, polygon)
             for prism, polygon in zip(prisms, polygons)]
    return replace(problem, prisms=moved), int(far.sum())


def nearest(values: np.ndarray, lines: np.ndarray) -> np.ndarray:
    """Return each value moved to the nearest of sorted lines, the lower one on a tie."""
    upper = np.clip(np.searchsorted(lines, values), 1, len(lines) - 1)
    low, high = lines[upper - 1], lines[upper]
    return np.where(values - low <= high - values, low, high)


def touching(first: np.ndarray, second: np.ndarray) -> np.ndarray:
    """Return which boxes (x0, y0, z0, x1, y1, z1) of first meet which of second, faces included."""
    meet = np.ones((len(first), len(second)), dtype=bool)
    for axis in range(3):
        meet &= (first[:, None, axis] <= second[None, :, axis + 3] + SNAP)
        meet &= (second[None, :, axis] <= first[:, None, axis + 3] + SNAP)
    return meet


# Shapes on the grid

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


def manhattan(polygon: np.ndarray) -> bool:
    """Return whether every edge of a polygon runs along x or along y."""
    step = np.roll(polygon, -1, axis=0) - polygon
    return bool(np.all((np.abs(step[:, 0]) <= SNAP) | (np.abs(step[:, 1]) <= SNAP)))


def element_ends(fine: np.ndarray, coarse: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Return for each fine coordinate the coarse lines at the ends of the coarse cell that holds it,
    one line twice where it lies on a coarse line."""
    upper = np.clip(np.searchsorted(coarse, fine - SNAP), 0, len(coarse) - 1)
    on_line = np.abs(coarse[upper] - fine) <= SNAP
    return np.where(on_line, upper, upper - 1), upper


def nested_footprint(polygon, grid: Grid) -> tuple[slice, slice, np.ndarray]:
    """Return a polygon's plan mask on a grid, taken from its staircase on the grid's root.

    A node of a bisected grid is inside when every coarse node of the coarse
    cell, face or edge that holds it is inside, so a 45 degree edge owns the
    same region on every level of a nested family.
    """
    if grid.parent is None:
        return footprint(polygon, grid.x, grid.y)
    coarse = grid.parent
    rows, columns, mask = nested_footprint(polygon, coarse)
    plan = np.zeros(coarse.shape[:2], dtype=bool)
    plan[rows, columns] = mask
    fine_rows, fine_columns, _ = footprint(polygon, grid.x, grid.y)
    low_x, high_x = element_ends(grid.x[fine_rows], coarse.x)
    low_y, high_y = element_ends(grid.y[fine_columns], coarse.y)
    fine = (plan[np.ix_(low_x, low_y)] & plan[np.ix_(low_x, high_y)]
            & plan[np.ix_(high_x, low_y)] & plan[np.ix_(high_x, high_y)])
    return fine_rows, fine_columns, fine


def node_owners(problem: Problem, grid: Grid, whole: bool = True) -> np.ndarray:
    """Return each node's conductor index, len(conductors) for the substrate plane, -1 when free.

    A Manhattan shape's edges lie on grid lines, so it is marked by its
    outline on every level. A shape with a 45 degree edge keeps the staircase
    of the grid's root. Two conductors that touch, and a conductor that no node
    reaches, stop the step. A grid that is one rank's block of the domain
    (whole False) may miss conductors, which the solver then checks over
    every block.
    """
    index = {name: number for number, name in enumerate(problem.conductors)}
    substrate = len(problem.conductors)
    owner = np.full(grid.shape, -1, dtype=np.int32)
    # Mark the substrate plane z = 0, which a block cut along z may not hold
    if problem.substrate and grid.z[0] <= SNAP:
        owner[:, :, 0] = substrate
    for prism in problem.prisms:
        number = index[prism.conductor]
        if problem.substrate and prism.bottom <= SNAP:
            raise FlowError(f"{problem.name}: conductor {prism.conductor} is shorted to the substrate "
                            f"({prism.layer} reaches z = {prism.bottom:g} um)")
        k0 = np.searchsorted(grid.z, prism.bottom - SNAP)
        k1 = np.searchsorted(grid.z, prism.top + SNAP, side="right")
        if manhattan(prism.polygon):
            rows, columns, mask = footprint(prism.polygon, grid.x, grid.y)
        else:
            rows, columns, mask = nested_footprint(prism.polygon, grid)
        block = owner[rows, columns, k0:k1]
        hit = mask[:, :, None] & np.ones(block.shape, dtype=bool)
        others = np.unique(block[hit & (block >= 0) & (block != number)])
        if others.size:
            raise FlowError(f"{problem.name}: conductors {prism.conductor} and "
                            f"{problem.conductors[others[0]]} touch; they would be one node")
        block[hit] = number

    if whole:
        check_reached(problem, present_owners(owner, substrate))
    return owner


def present_owners(owner: np.ndarray, substrate: int) -> np.ndarray:
    """Return which conductors, and last the substrate, own at least one node."""
    present = np.zeros(substrate + 1, dtype=bool)
    present[np.unique(owner[owner >= 0])] = True
    return present


def check_reached(problem: Problem, present: np.ndarray) -> None:
    """Stop on a conductor that no grid node reaches."""
    missing = [name for name, seen in zip(problem.conductors, present) if not seen]
    if missing:
        raise FlowError(f"{problem.name}: conductor {missing[0]} is floating: no grid node lies on it"
                        + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))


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


# Counts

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


def fewest_unknowns(problem: Problem, grid: Grid) -> int:
    """Return a lower bound of a grid's unknowns, every node in a shape's bounding box taken as fixed."""
    plane = grid.shape[0] * grid.shape[1] if problem.substrate else 0
    return grid.nodes - plane - sum(fixed_in_box(prism, grid) for prism in problem.prisms)
