"""Finite-volume field solver"""

import time
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse

from .. import FlowError
from .capmatrix import CapMatrix
from .grid import Grid, Problem, count_unknowns, fewest_unknowns, footprint, grown, make_grid, node_owners
from .stack import EPSILON0

TOLERANCE = 1e-8        # relative residual of each solve
MAX_ITERATIONS = 400
# Drop connections weaker than this share in the AMG hierarchy: on a graded window grid
# (scripts/amg_strength.py on t04_00_s1 at h_far 0.4 um, run of 2026-12-20) one solve took
# 17 iterations and 12.2 s against 45 and 21.2 s with pyamg's default of 0, for a set-up of
# 7.6 s against 6.1 s
STRENGTH = 0.01
UNKNOWN_LIMIT = 15_000_000
# Seed the random start vector of pyamg's spectral-radius estimate, which it draws from NumPy's
# global generator, so that a label repeats bit for bit
AMG_SEED = 20261221


# Permittivity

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
        polygons = [prism.polygon for prism in problem.prisms if prism.layer == name]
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


class Refused(FlowError):
    """A grid over the unknown limit, refused before it is assembled."""

    def __init__(self, message: str, unknowns: int, exact: bool = True, domain: str = "", limit: int = 0):
        super().__init__(message)
        self.unknowns = unknowns
        self.exact = exact      # False where unknowns is the lower bound of the quick count
        self.domain = domain
        self.limit = limit

    # Rebuild with every argument when a worker process hands the refusal back
    def __reduce__(self):
        return type(self), (str(self), self.unknowns, self.exact, self.domain, self.limit)


def owners_within(problem: Problem, grid: Grid, limit: int, what: str = "") -> np.ndarray:
    """Return the grid's node owners, or refuse a grid of more than limit unknowns.

    A lower bound, every node in a shape's bounding box taken as fixed, refuses
    a grid far too large before its node array is made.
    """
    size = f"a {grid.shape[0]} x {grid.shape[1]} x {grid.shape[2]} grid"
    fewest = fewest_unknowns(problem, grid)
    if fewest > limit:
        raise Refused(f"{problem.name}{what}: at least {fewest} unknowns on {size}, over the limit of {limit}",
                      fewest, exact=False, limit=limit)
    owner = node_owners(problem, grid)
    unknowns = count_unknowns(owner)
    if unknowns > limit:
        raise Refused(f"{problem.name}{what}: {unknowns} unknowns on {size}, over the limit of {limit}", unknowns,
                      limit=limit)
    return owner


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
    potentials: np.ndarray | None = None    # each master's potential on every node, where kept


def solve(problem: Problem, masters: list, limit: int = UNKNOWN_LIMIT, log=None, grid: Grid | None = None,
          owner: np.ndarray | None = None, what: str = "", initial: np.ndarray | None = None,
          keep: bool = False) -> Result:
    """Solve one domain on one grid with each master at 1 V in turn and return the Maxwell matrix columns.

    The grid is the problem's own unless one is given, and what names it in
    messages (such as " on G/2"). Each solve starts from initial, the masters'
    potentials on every node, where given; keep returns the potentials.
    """
    import pyamg

    names = problem.conductors
    unknown = sorted(set(masters) - set(names))
    if unknown:
        raise FlowError(f"{problem.name}: master {unknown[0]} is not a conductor of the domain")
    start = time.perf_counter()
    grid = grid if grid is not None else make_grid(problem, masters)
    owner = owner if owner is not None else owners_within(problem, grid, limit, what)
    unknowns = count_unknowns(owner)
    if log:
        log(f"  {problem.name}{what}: grid {grid.shape[0]} x {grid.shape[1]} x {grid.shape[2]}, "
            f"{unknowns} unknowns")
    coefficients = edge_coefficients(grid, permittivity(problem, grid))
    count = len(names) + 1
    matrix, links, direct = assemble(owner, coefficients, count)
    del coefficients
    free = owner < 0
    potentials = np.zeros(grid.shape + (len(masters),)) if keep else None
    state = np.random.get_state()
    np.random.seed(AMG_SEED)
    try:
        solver = pyamg.smoothed_aggregation_solver(matrix, symmetry="symmetric",
                                                   strength=("symmetric", {"theta": STRENGTH}))
    finally:
        np.random.set_state(state)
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
        guess = None if initial is None else initial[..., column][free]
        potential = solver.solve(right, x0=guess, tol=TOLERANCE, accel="cg", maxiter=MAX_ITERATIONS,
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
            raise FlowError(f"{problem.name}{what}: the solve for {master} stopped at a relative residual "
                            f"of {residual:.2e} after {len(history) - 1} iterations")
        charge = -(links.T @ potential) + fixed[:, k]
        charge[k] += reach[k]
        columns[:, column] = charge
        if keep:
            potentials[..., column][owner == k] = 1.0
            potentials[..., column][free] = potential
        iterations.append(len(history) - 1)
        residuals.append(float(residual))
        solve_s.append(time.perf_counter() - begin)
        if log:
            log(f"  {problem.name}{what}: {master} {len(history) - 1} iterations, "
                f"{solve_s[-1]:.1f} s, total {charge[k] * 1e15:.4f} fF")
    result = CapMatrix(names, columns[:-1], masters)
    return Result(result, columns[-1], unknowns, grid.shape, iterations, residuals, setup_s, solve_s,
                  result.asymmetry(), potentials)
