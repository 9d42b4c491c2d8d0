"""Finite-volume field solver"""

import io
import json
import math
import os
import time
import zipfile
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse as sparse

from . import FlowError
from .capmatrix import CapMatrix
from .stack import EPSILON0, Stack, read_stack, stack_path
from .study import digest, read_toml, read_windows, write_atomic

# Set h_max by scripts/convergence.py (run of 2026-12-20): the coarsest spacing whose
# wire-pair total lies within 0.5% of the Richardson estimate
H_MAX = 0.00875         # um, largest grid spacing
MARGIN = 2.0            # um of domain beyond the window on each side
HEADROOM = 2.0          # um of domain above the top of the highest conductor layer
TOLERANCE = 1e-8        # relative residual of each solve
MAX_ITERATIONS = 400
# Drop connections weaker than this share in the AMG hierarchy: on a graded window grid
# (scripts/amg_strength.py on t04_00_s1 at h_far 0.4 um, run of 2026-12-20) one solve took
# 17 iterations and 12.2 s against 45 and 21.2 s with pyamg's default of 0, for a set-up of
# 7.6 s against 6.1 s
STRENGTH = 0.01
UNKNOWN_LIMIT = 15_000_000
BYTES_PER_UNKNOWN = 700
LABEL_VERSION = 1       # bump when a label changes for the same inputs
SNAP = 1e-7             # um, coordinates closer than this are one grid line
SUBSTRATE = "substrate"
NEAR = 0.5              # um round a master within which shapes get their own lines and cells are at most h_max
GROWTH = 1.3            # largest ratio of neighbouring cells
MAX_ROUNDS = 1000       # rounds of grading before the grid is refused
SUB_MARGIN = 3.0        # um round a master's box to its sub-domain in medium and large windows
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


# Nodes and permittivity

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


@dataclass
class Wrap:
    """Shares of each plan cell: the conductor, and its wrap beside walls along x, along y and at corners."""

    inner: np.ndarray
    along_x: np.ndarray
    along_y: np.ndarray
    corner: np.ndarray

    @property
    def ring(self):
        return self.along_x + self.along_y + self.corner


def wrap_shares(polygons: list, width: float, x: np.ndarray, y: np.ndarray) -> Wrap:
    """Return the plan shares of a conformal layer of the given width round a layer's shapes.

    The layer is each shape grown by a square, less the shapes, as capiche draws
    it. The shares are exact for shapes whose edges run along x and y, because
    every edge of a shape and of its grown copy is a line of a finer grid on
    which each cell lies wholly in or out.
    """
    bodies = [np.asarray(polygon, dtype=float) for polygon in polygons]
    hulls = [grown(body, width) for body in bodies]
    fine_x = np.unique(np.concatenate([x] + [hull[:, 0] for hull in hulls] + [body[:, 0] for body in bodies]))
    fine_y = np.unique(np.concatenate([y] + [hull[:, 1] for hull in hulls] + [body[:, 1] for body in bodies]))
    fine_x = fine_x[(fine_x >= x[0]) & (fine_x <= x[-1])]
    fine_y = fine_y[(fine_y >= y[0]) & (fine_y <= y[-1])]
    middle_x, middle_y = (fine_x[:-1] + fine_x[1:]) / 2, (fine_y[:-1] + fine_y[1:]) / 2

    # Mark the fine cells inside a shape, and the grown cells by the side they lie on
    shape = (len(middle_x), len(middle_y))
    inner, beside_x, beside_y, near = (np.zeros(shape, dtype=bool) for _ in range(4))
    for body, hull in zip(bodies, hulls):
        rows, columns, mask = footprint(body, middle_x, middle_y)
        inner[rows, columns] |= mask
        rows, columns, mask = footprint(hull, middle_x, middle_y)
        (low_x, low_y), (high_x, high_y) = body.min(axis=0), body.max(axis=0)
        level = (middle_y[columns] >= low_y) & (middle_y[columns] <= high_y)
        span = (middle_x[rows] >= low_x) & (middle_x[rows] <= high_x)
        beside_x[rows, columns] |= mask & level[None, :]
        beside_y[rows, columns] |= mask & span[:, None] & ~level[None, :]
        near[rows, columns] |= mask
    beside_x &= ~inner
    beside_y &= ~inner & ~beside_x
    corner = near & ~inner & ~beside_x & ~beside_y

    # Add the fine cells' areas into the grid's cells
    column_of = np.searchsorted(x, middle_x) - 1
    row_of = np.searchsorted(y, middle_y) - 1
    area = np.outer(np.diff(fine_x), np.diff(fine_y))
    cell = np.outer(np.diff(x), np.diff(y))
    shares = []
    for mask in (inner, beside_x, beside_y, corner):
        total = np.zeros(cell.shape)
        np.add.at(total, (column_of[:, None].repeat(shape[1], 1)[mask],
                          row_of[None, :].repeat(shape[0], 0)[mask]), area[mask])
        shares.append(np.minimum(total / cell, 1.0))
    return Wrap(*shares)


def mix(background: np.ndarray, k: float, share: np.ndarray):
    """Return the series and the parallel mix of a layer that fills a share of each cell."""
    series = 1.0 / (share / k + (1.0 - share) / background)
    parallel = share * k + (1.0 - share) * background
    return series, parallel


def permittivity(problem: Problem, grid: Grid) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Return the relative permittivity of each cell along x, y and z."""
    centres = [(axis[:-1] + axis[1:]) / 2 for axis in (grid.x, grid.y, grid.z)]
    layers = np.array([problem.stack.dielectric_at(z).k for z in centres[2]])
    shape = tuple(len(axis) - 1 for axis in (grid.x, grid.y, grid.z))
    along_x = np.broadcast_to(layers, shape).copy()
    along_y = along_x.copy()
    along_z = along_x.copy()

    # Wrap each conformal layer round its conductors
    for name, layer in problem.stack.conductors.items():
        wrap = layer.conformal
        polygons = [prism.polygon for prism in (grid.prisms or problem.prisms) if prism.layer == name]
        if wrap is None or not polygons:
            continue
        shares = wrap_shares(polygons, wrap.side, grid.x, grid.y)
        ring = shares.ring

        # Beside the conductor mix across the wall in series and along it in parallel;
        # a cell with the wrap at a corner only, or on both sides equally, takes the mean
        beside = np.nonzero((centres[2] > layer.bottom) & (centres[2] < layer.top))[0]
        normal_x = shares.along_x > shares.along_y
        normal_y = shares.along_y > shares.along_x
        for k in beside:
            background = along_x[:, :, k]
            series, parallel = mix(background, wrap.k, ring)
            mean = (series + parallel) / 2
            along_x[:, :, k] = np.where(normal_x, series, np.where(normal_y, parallel, mean))
            along_y[:, :, k] = np.where(normal_y, series, np.where(normal_x, parallel, mean))
            along_z[:, :, k] = np.where(normal_x | normal_y, parallel, mean)

        # Over the conductor and its wrap, the layer lies flat: series along z in the
        # covered part of the plan, and a flat sheet of that plan mix along x and y
        if wrap.over:
            low, high = grid.z[:-1], grid.z[1:]
            share_z = np.clip(np.minimum(high, layer.top + wrap.over) - np.maximum(low, layer.top), 0, None)
            share_z = share_z / (high - low)
            plan = np.minimum(shares.inner + ring, 1.0)
            for k in np.nonzero(share_z > 0)[0]:
                background = along_z[:, :, k]
                series, _ = mix(background, wrap.k, share_z[k])
                sheet = plan * wrap.k + (1.0 - plan) * background
                flat = share_z[k] * sheet + (1.0 - share_z[k]) * background
                along_z[:, :, k] = plan * series + (1.0 - plan) * background
                along_x[:, :, k] = flat
                along_y[:, :, k] = flat
    return along_x, along_y, along_z


def edge_coefficients(grid: Grid, eps: tuple) -> list[np.ndarray]:
    """Return the coefficient of every edge along x, y and z in farads.

    Each of the up to four cells around an edge adds its permittivity times
    its quarter of the dual face, over the edge length.
    """
    steps = [np.diff(axis) for axis in (grid.x, grid.y, grid.z)]
    coefficients = []
    for axis in range(3):
        others = [other for other in range(3) if other != axis]
        weight = eps[axis].copy()
        for other in others:
            shape = [1, 1, 1]
            shape[other] = -1
            weight *= (steps[other] / 2).reshape(shape)
        size = list(grid.shape)
        size[axis] -= 1
        total = np.zeros(size)
        first, second = others
        for low_a in (0, 1):
            for low_b in (0, 1):
                index = [slice(None)] * 3
                index[first] = slice(low_a, low_a + weight.shape[first])
                index[second] = slice(low_b, low_b + weight.shape[second])
                total[tuple(index)] += weight
        shape = [1, 1, 1]
        shape[axis] = -1
        coefficients.append(total / steps[axis].reshape(shape) * EPSILON0)
    return coefficients


# Assembly and solve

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


def assemble(owner: np.ndarray, coefficients: list, count: int):
    """Return the free-node matrix, the free-to-conductor couplings and the conductor-to-conductor ones.

    count is the number of fixed bodies, the substrate included.
    """
    free = owner < 0
    number = np.full(owner.shape, -1, dtype=np.int32)
    unknowns = int(free.sum())
    number[free] = np.arange(unknowns, dtype=np.int32)
    diagonal = np.zeros(unknowns)
    rows, columns, values = [], [], []
    link_rows, link_columns, link_values = [], [], []
    direct = np.zeros((count, count))
    for axis, coefficient in enumerate(coefficients):
        low = [slice(None)] * 3
        high = [slice(None)] * 3
        low[axis] = slice(0, -1)
        high[axis] = slice(1, None)
        owner_a, owner_b = owner[tuple(low)], owner[tuple(high)]
        number_a, number_b = number[tuple(low)], number[tuple(high)]
        free_a, free_b = owner_a < 0, owner_b < 0

        # Couple free nodes to each other
        both = free_a & free_b
        g = coefficient[both]
        rows += [number_a[both], number_b[both]]
        columns += [number_b[both], number_a[both]]
        values += [-g, -g]
        np.add.at(diagonal, number_a[free_a], coefficient[free_a])
        np.add.at(diagonal, number_b[free_b], coefficient[free_b])

        # Couple free nodes to fixed ones
        for free_side, fixed_owner, free_number in ((free_a & ~free_b, owner_b, number_a),
                                                    (free_b & ~free_a, owner_a, number_b)):
            link_rows.append(free_number[free_side])
            link_columns.append(fixed_owner[free_side])
            link_values.append(coefficient[free_side])

        # Couple fixed nodes of different bodies directly
        pair = ~free_a & ~free_b & (owner_a != owner_b)
        np.add.at(direct, (owner_a[pair], owner_b[pair]), coefficient[pair])
        np.add.at(direct, (owner_b[pair], owner_a[pair]), coefficient[pair])

    rows.append(np.arange(unknowns))
    columns.append(np.arange(unknowns))
    values.append(diagonal)
    matrix = sparse.csr_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(columns))),
                               shape=(unknowns, unknowns))
    links = sparse.csr_matrix((np.concatenate(link_values),
                               (np.concatenate(link_rows), np.concatenate(link_columns))),
                              shape=(unknowns, count))
    return matrix, links, direct


@dataclass
class Result:
    matrix: CapMatrix
    substrate: np.ndarray      # substrate charge of each master's solve
    unknowns: int
    shape: tuple
    iterations: list
    residuals: list
    setup_s: float
    solve_s: list
    asymmetry: float
    snapped: int = 0           # shapes far from every master, snapped to the grid
    absorbed: list = field(default_factory=list)   # far conductors left without a node


def solve(problem: Problem, masters: list, limit: int = UNKNOWN_LIMIT, log=None) -> Result:
    """Solve one domain with each master at 1 V in turn and return the Maxwell matrix columns."""
    import pyamg

    names = problem.conductors
    unknown = sorted(set(masters) - set(names))
    if unknown:
        raise FlowError(f"{problem.name}: master {unknown[0]} is not a conductor of the domain")
    start = time.perf_counter()
    grid = make_grid(problem, masters)

    # Refuse a grid too large to mark before its node array is made, counting every
    # node in a shape's bounding box as fixed, so the count is a lower bound
    plane = grid.shape[0] * grid.shape[1] if problem.substrate else 0
    fewest = grid.nodes - plane - sum(fixed_in_box(prism, grid) for prism in grid.prisms)
    if fewest > limit:
        raise FlowError(f"{problem.name}: at least {fewest} unknowns on a {grid.shape[0]} x "
                        f"{grid.shape[1]} x {grid.shape[2]} grid, over the limit of {limit}")
    absorbed = []
    owner = node_owners(problem, grid, absorbed)
    unknowns = count_unknowns(owner)
    if unknowns > limit:
        raise FlowError(f"{problem.name}: {unknowns} unknowns on a {grid.shape[0]} x {grid.shape[1]} "
                        f"x {grid.shape[2]} grid, over the limit of {limit}")
    if log:
        log(f"  {problem.name}: grid {grid.shape[0]} x {grid.shape[1]} x {grid.shape[2]}, "
            f"{unknowns} unknowns, {int(grid.far.sum())} of {len(grid.prisms)} shapes snapped"
            + (f", {len(absorbed)} far conductors without a node of their own" if absorbed else ""))
    coefficients = edge_coefficients(grid, permittivity(problem, grid))
    count = len(names) + 1
    matrix, links, direct = assemble(owner, coefficients, count)
    del coefficients, owner
    solver = pyamg.smoothed_aggregation_solver(matrix, symmetry="symmetric",
                                               strength=("symmetric", {"theta": STRENGTH}))
    setup_s = time.perf_counter() - start

    # Solve each master's column; a solve that stops short is an error
    reach = np.asarray(links.sum(axis=0)).ravel()
    fixed = np.diag(direct.sum(axis=1)) - direct
    columns = np.zeros((count, len(masters)))
    iterations, residuals, solve_s = [], [], []
    for column, master in enumerate(masters):
        begin = time.perf_counter()
        k = names.index(master)
        right = links[:, k].toarray().ravel()
        history = []
        potential = solver.solve(right, tol=TOLERANCE, accel="cg", maxiter=MAX_ITERATIONS,
                                 residuals=history)
        residual = np.linalg.norm(right - matrix @ potential) / np.linalg.norm(right)
        # Go on from the result once where pyamg stopped on its own measure above the limit
        if np.isfinite(residual) and residual > TOLERANCE:
            more = []
            potential = solver.solve(right, x0=potential, tol=TOLERANCE / 2, accel="cg",
                                     maxiter=MAX_ITERATIONS, residuals=more)
            history += more[1:]
            residual = np.linalg.norm(right - matrix @ potential) / np.linalg.norm(right)
        if not np.isfinite(residual) or residual > TOLERANCE:
            raise FlowError(f"{problem.name}: the solve for {master} stopped at a relative residual "
                            f"of {residual:.2e} after {len(history) - 1} iterations")
        charge = -(links.T @ potential) + fixed[:, k]
        charge[k] += reach[k]
        columns[:, column] = charge
        iterations.append(len(history) - 1)
        residuals.append(float(residual))
        solve_s.append(time.perf_counter() - begin)
        if log:
            log(f"  {problem.name}: {master} {len(history) - 1} iterations, "
                f"{solve_s[-1]:.1f} s, total {charge[k] * 1e15:.4f} fF")
    result = CapMatrix(names, columns[:-1], masters)
    return Result(result, columns[-1], unknowns, grid.shape, iterations, residuals, setup_s, solve_s,
                  result.asymmetry(), int(grid.far.sum()), absorbed)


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
