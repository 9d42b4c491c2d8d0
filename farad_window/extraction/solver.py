"""Finite-volume field solver"""

import re
import resource
import time
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sparse

from .. import FlowError
from .capmatrix import CapMatrix
from .grid import (Grid, Problem, check_reached, count_unknowns, fewest_unknowns, footprint, grown, halved,
                   make_grid, node_owners, present_owners, refined)
from .stack import EPSILON0

TOLERANCE = 1e-8        # relative residual of each solve, against the right-hand side
MAX_ITERATIONS = 400
UNKNOWN_LIMIT = 15_000_000
# Precondition CG with hypre's BoomerAMG. HMIS coarsening with a strong threshold of 0.25 and
# two levels of aggressive coarsening hold the hierarchy near 570 bytes an unknown; without
# them it needs about 1,100. On the G/2 of t04_00_s1 (2.5 M unknowns, one rank, probe of
# 2026-12-21) these settings took 5.1 s to set up and 7.9 to 10.1 s a solve in 21 to 23
# iterations, against 21.7 s and 7 iterations for the same without aggressive coarsening.
AMG = {"coarsen_type": "HMIS", "strong_threshold": 0.25, "agg_nl": 2, "interp_type": "ext+i", "P_max": 4}
OPTIONS_PREFIX = "farad_"
ENGINE = "PETSc CG, hypre BoomerAMG"
PACKAGES = "python3-petsc4py, python3-mpi4py and openmpi-bin"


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


# PETSc and MPI

def petsc():
    """Return petsc4py's PETSc module, or stop naming the Debian packages that bring it."""
    try:
        import petsc4py

        petsc4py.init([])
        from petsc4py import PETSc
    except ImportError as error:
        raise FlowError(f"the solver needs PETSc with hypre through petsc4py ({error}); install the Debian "
                        f"packages {PACKAGES} and run scripts/setup.sh") from error
    return PETSc


HYPRE_LIBRARY = re.compile(r"/libHYPRE[-_]?(?:core-)?(\d+(?:\.\d+)+)\.so")


def engine_versions(maps: str | None = None) -> dict:
    """Return the versions of PETSc and of the hypre library that this process has loaded.

    hypre has no call that petsc4py exposes, so its version is read from the
    file name of the shared library in /proc/self/maps (or in maps, where
    given), after a BoomerAMG preconditioner has been made.
    """
    PETSc = petsc()
    if maps is None:
        try:
            with open("/proc/self/maps") as lines:
                maps = lines.read()
        except OSError as error:
            raise FlowError(f"cannot tell hypre's version: {error}") from error
    found = sorted(set(HYPRE_LIBRARY.findall(maps)))
    if len(found) != 1:
        raise FlowError("cannot tell hypre's version: " + ("no hypre library is loaded" if not found else
                                                          f"several hypre libraries are loaded ({', '.join(found)})"))
    return {"petsc": ".".join(str(part) for part in PETSc.Sys.getVersion()), "hypre": found[0]}


def world():
    """Return the communicator of every rank of this job: one rank in-process, more under mpirun."""
    petsc()
    from mpi4py import MPI

    return MPI.COMM_WORLD


def one_rank():
    petsc()
    from mpi4py import MPI

    return MPI.COMM_SELF


def agreed(comm, step):
    """Run step on every rank and return its value; where a rank fails, every rank raises the
    first failing rank's error, so no rank waits alone in a later collective call."""
    if comm.size == 1:
        return step()
    try:
        value, error = step(), None
    except Exception as caught:
        value, error = None, caught
    errors = comm.allgather(None if error is None else wrapped(error, comm.rank, comm.size))
    for failed in errors:
        if failed is not None:
            raise failed
    return value


def wrapped(error: Exception, rank: int, size: int) -> Exception:
    """Return an error that pickles, naming the rank where the job has more than one."""
    if isinstance(error, FlowError):
        return error
    where = f" on rank {rank} of {size}" if size > 1 else ""
    return FlowError(f"the solver failed{where}: {type(error).__name__}: {error}")


def summed(comm, value: np.ndarray) -> np.ndarray:
    """Return the sum of every rank's array, added in rank order so that it repeats bit for bit."""
    parts = comm.allgather(value)
    total = np.zeros_like(parts[0])
    for part in parts:
        total += part
    return total


# Blocks of rows

def blocks(shape: tuple, ranks: int) -> tuple[int, list]:
    """Return the axis that the ranks' blocks cut, the one with the most nodes, and each rank's planes
    (first, one past the last) along it."""
    axis = int(np.argmax(shape))
    planes = shape[axis]
    if ranks > planes:
        raise FlowError(f"{ranks} ranks cannot share the {planes} planes of a {' x '.join(map(str, shape))} grid")
    bounds = [planes * rank // ranks for rank in range(ranks + 1)]
    return axis, list(zip(bounds[:-1], bounds[1:]))


def slab(grid: Grid, axis: int, first: int, last: int) -> Grid:
    """Return the planes first to last - 1 of a grid along an axis, with the grid's parent kept for
    the staircase of 45 degree edges."""
    lines = [grid.x, grid.y, grid.z]
    lines[axis] = lines[axis][first:last]
    return Grid(*lines, parent=grid.parent)


def in_frame(array: np.ndarray, axis: int) -> np.ndarray:
    """Return a node or edge array with the cut axis first, the order in which rows are numbered."""
    return np.moveaxis(array, axis, 0)


@dataclass
class Block:
    """One rank's rows: its planes along the cut axis, with a ghost plane on each side where the
    domain goes on."""

    axis: int
    first: int              # first own plane in the domain
    last: int               # one past the last own plane
    low: int                # first plane held, the ghost below where there is one
    high: int               # one past the last plane held
    row: int = 0            # global number of the first own row
    rows: int = 0           # own rows

    @property
    def own(self) -> slice:
        return slice(self.first - self.low, self.last - self.low)


def block_of(grid: Grid, rank: int, size: int) -> Block:
    axis, bounds = blocks(grid.shape, size)
    first, last = bounds[rank]
    return Block(axis, first, last, max(first - 1, 0), min(last + 1, grid.shape[axis]))


def number_rows(free: np.ndarray, block: Block) -> np.ndarray:
    """Return the global row of each free node that the block holds, ghost planes included, and -1
    for fixed nodes. Rows run in C order with the cut axis first, block after block."""
    number = np.full(free.shape, -1, dtype=np.int32)
    own = block.own
    number[own][free[own]] = block.row + np.arange(block.rows, dtype=np.int32)
    if block.low < block.first:
        below = free[0]
        count = int(below.sum())
        number[0][below] = block.row - count + np.arange(count, dtype=np.int32)
    if block.high > block.last:
        above = free[-1]
        number[-1][above] = block.row + block.rows + np.arange(int(above.sum()), dtype=np.int32)
    return number


# Neighbours of a row in the order of their column numbers: each axis below, the node, each axis above
STENCIL = ((0, -1), (1, -1), (2, -1), None, (2, 1), (1, 1), (0, 1))


def neighbour_slices(shape: tuple, block: Block, axis: int, step: int) -> tuple:
    """Return the slices of the own planes that have a neighbour one step along an axis, of those
    neighbours, and of the edges between them, all in the frame with the cut axis first."""
    own, nodes, edges = [slice(None)] * 3, [block.own, slice(None), slice(None)], [block.own, slice(None),
                                                                                     slice(None)]
    base = block.first - block.low if axis == 0 else 0
    count = block.last - block.first if axis == 0 else shape[axis]
    start, stop = max(0, -(base + step)), min(count, shape[axis] - base - step)
    own[axis] = slice(start, stop)
    nodes[axis] = slice(base + start + step, base + stop + step)
    edges[axis] = slice(base + start + min(step, 0), base + stop + min(step, 0))
    return tuple(own), tuple(nodes), tuple(edges)


@dataclass
class System:
    """One rank's rows of the free-node matrix in CSR form, with their couplings to the fixed bodies."""

    indptr: np.ndarray
    indices: np.ndarray     # global columns
    values: np.ndarray
    links: sparse.csr_matrix    # own rows by fixed bodies
    direct: np.ndarray      # fixed bodies coupled to each other through the block's own edges


def assemble_block(owner: np.ndarray, coefficients: list, count: int, block: Block) -> System:
    """Return the block's rows of the free-node matrix, its couplings to the fixed bodies and the
    direct couplings between bodies.

    owner and coefficients are in the frame with the cut axis first and hold
    the block's planes with their ghosts. count is the number of fixed bodies,
    the substrate included. An edge between two fixed bodies is counted by the
    block that holds its lower node.
    """
    free = owner < 0
    number = number_rows(free, block)
    own_owner = owner[block.own]
    rows_free = free[block.own]
    shape = owner.shape
    columns = np.full((block.rows, len(STENCIL)), -1, dtype=np.int32)
    values = np.zeros((block.rows, len(STENCIL)))
    diagonal = np.zeros(block.rows)
    link_rows, link_bodies, link_values = [], [], []
    direct = np.zeros((count, count))
    for slot, direction in enumerate(STENCIL):
        if direction is None:
            continue
        axis, step = direction
        own, nodes, edges = neighbour_slices(shape, block, axis, step)
        coefficient = np.zeros(own_owner.shape)
        coefficient[own] = coefficients[axis][edges]
        other = np.full(own_owner.shape, -2, dtype=np.int32)
        other[own] = owner[nodes]
        other_row = np.full(own_owner.shape, -1, dtype=np.int32)
        other_row[own] = number[nodes]

        # Couple each free row to its free neighbour, and to a fixed one through the right-hand side
        g, body, row = coefficient[rows_free], other[rows_free], other_row[rows_free]
        diagonal += g
        both = body == -1
        columns[both, slot] = row[both]
        values[both, slot] = -g[both]
        fixed = body >= 0
        link_rows.append(np.nonzero(fixed)[0].astype(np.int32))
        link_bodies.append(body[fixed])
        link_values.append(g[fixed])
        del g, body, row

        # Couple fixed bodies across the edges above their own nodes, once each
        if step > 0:
            pair = (own_owner >= 0) & (other >= 0) & (own_owner != other)
            np.add.at(direct, (own_owner[pair], other[pair]), coefficient[pair])
            np.add.at(direct, (other[pair], own_owner[pair]), coefficient[pair])
        del coefficient, other, other_row
    centre = STENCIL.index(None)
    columns[:, centre] = block.row + np.arange(block.rows, dtype=np.int32)
    values[:, centre] = diagonal
    present = columns >= 0
    indptr = np.zeros(block.rows + 1, dtype=np.int64)
    np.cumsum(present.sum(axis=1), out=indptr[1:])
    links = sparse.csr_matrix((np.concatenate(link_values),
                               (np.concatenate(link_rows), np.concatenate(link_bodies))),
                              shape=(block.rows, count))
    return System(indptr, columns[present], values[present], links, direct)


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


def size_of(grid: Grid) -> str:
    return f"a {grid.shape[0]} x {grid.shape[1]} x {grid.shape[2]} grid"


def check_fewest(problem: Problem, grid: Grid, limit: int, what: str = "") -> None:
    """Refuse a grid whose lower bound of unknowns, every node in a shape's box taken as fixed, is
    over the limit, before any node array is made."""
    fewest = fewest_unknowns(problem, grid)
    if fewest > limit:
        raise Refused(f"{problem.name}{what}: at least {fewest} unknowns on {size_of(grid)}, over the limit of "
                      f"{limit}", fewest, exact=False, limit=limit)


def check_count(problem: Problem, grid: Grid, unknowns: int, limit: int, what: str = "") -> None:
    if unknowns > limit:
        raise Refused(f"{problem.name}{what}: {unknowns} unknowns on {size_of(grid)}, over the limit of {limit}",
                      unknowns, limit=limit)


def owners_within(problem: Problem, grid: Grid, limit: int, what: str = "") -> np.ndarray:
    """Return the grid's node owners, or refuse a grid of more than limit unknowns."""
    check_fewest(problem, grid, limit, what)
    owner = node_owners(problem, grid)
    check_count(problem, grid, count_unknowns(owner), limit, what)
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
    ranks: int = 1
    peak_mb: list = field(default_factory=list)     # each rank's peak resident memory, MiB
    potentials: np.ndarray | None = None    # each master's potential on every node, where kept
    versions: dict = field(default_factory=dict)    # PETSc's and hypre's versions that solved it


def peak_mb() -> float:
    """Return this process's peak resident memory in MiB."""
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


def start_slab(start: np.ndarray, grid: Grid, block: Block) -> np.ndarray:
    """Return the potentials of the parent grid, start, interpolated onto the block's planes of grid."""
    axis = block.axis
    parent_lines = (grid.parent.x, grid.parent.y, grid.parent.z)[axis]
    lines = (grid.x, grid.y, grid.z)[axis]
    if len(lines) == len(parent_lines):
        first, last, offset = block.low, block.high, block.low
    else:
        first, last = block.low // 2, min(len(parent_lines), block.high // 2 + 1)
        offset = 2 * first
    piece = np.take(start, range(first, last), axis=axis)
    target = [grid.x, grid.y, grid.z]
    target[axis] = lines[offset:offset + (2 * (last - first) - 1 if len(lines) != len(parent_lines)
                                          else last - first)]
    values = refined(piece, Grid(*target))
    return np.take(values, range(block.low - offset, block.high - offset), axis=axis)


@dataclass
class Marked:
    """One rank's block of a grid with its node owners, and the unknowns of every block."""

    block: Block
    held: Grid              # the block's planes with their ghosts
    framed: np.ndarray      # node owners of held, cut axis first
    unknowns: int


def mark(problem: Problem, grid: Grid, comm, limit: int = UNKNOWN_LIMIT, what: str = "") -> Marked:
    """Mark each rank's block of a grid, check its conductors and count its unknowns over every block,
    or refuse a grid over the limit."""
    check_fewest(problem, grid, limit, what)
    rank, size = comm.rank, comm.size
    block = block_of(grid, rank, size)
    held = slab(grid, block.axis, block.low, block.high)
    owner = agreed(comm, lambda: node_owners(problem, held, whole=False))
    check_reached(problem, summed(comm, present_owners(owner, len(problem.conductors)).astype(np.int64)) > 0)
    framed = in_frame(owner, block.axis)
    block.rows = count_unknowns(framed[block.own])
    counts = comm.allgather(block.rows)
    block.row = sum(counts[:rank])
    unknowns = sum(counts)
    check_count(problem, grid, unknowns, limit, what)
    return Marked(block, held, framed, unknowns)


def solve(problem: Problem, masters: list, limit: int = UNKNOWN_LIMIT, log=None, grid: Grid | None = None,
          what: str = "", start: np.ndarray | None = None, keep: bool = False, comm=None,
          progress=None, marked: Marked | None = None) -> Result:
    """Solve one domain on one grid with each master at 1 V in turn and return the Maxwell matrix columns.

    The grid is the problem's own unless one is given, and what names it in
    messages (such as " on G/2"). comm holds the ranks that share the solve,
    each assembling and holding only its own block of rows; without it the
    solve runs in this process on one rank. Each solve starts from start, the
    masters' potentials on the grid's parent, where given; keep returns the
    potentials on every node, to every rank. progress, where given, is told
    each master before its solve; marked is the grid's marking where made.
    """
    PETSc = petsc()
    comm = comm or one_rank()
    size = comm.size
    say = log if log and comm.rank == 0 else (lambda line: None)
    names = problem.conductors
    unknown = sorted(set(masters) - set(names))
    if unknown:
        raise FlowError(f"{problem.name}: master {unknown[0]} is not a conductor of the domain")
    begin = time.perf_counter()
    if progress:
        progress(what, "")
    grid = grid if grid is not None else make_grid(problem, masters)
    marked = marked or mark(problem, grid, comm, limit, what)
    block, held, framed, unknowns = marked.block, marked.held, marked.framed, marked.unknowns
    substrate = len(names)
    say(f"  {problem.name}{what}: grid {grid.shape[0]} x {grid.shape[1]} x {grid.shape[2]}, {unknowns} unknowns"
        + (f", {size} ranks cutting along {'xyz'[block.axis]}" if size > 1 else ""))

    # Assemble the block's rows
    def build():
        coefficients = edge_coefficients(held, permittivity(problem, held))
        frame = [in_frame(coefficient, block.axis) for coefficient in coefficients]
        order = [block.axis] + [axis for axis in range(3) if axis != block.axis]
        return assemble_block(framed, [frame[axis] for axis in order], substrate + 1, block)
    system = agreed(comm, build)
    direct = summed(comm, system.direct)
    reach = summed(comm, np.asarray(system.links.sum(axis=0)).ravel())
    fixed = np.diag(direct.sum(axis=1)) - direct
    first_guess = None if start is None else agreed(comm, lambda: in_frame(start_slab(start, grid, block),
                                                                           block.axis)[block.own])
    free_own = framed[block.own] < 0

    # Set up CG with BoomerAMG on the ranks' matrix
    petsc_comm = PETSc.Comm(comm)
    matrix = PETSc.Mat().createAIJ(size=((block.rows, unknowns), (block.rows, unknowns)),
                                   csr=(system.indptr.astype(PETSc.IntType), system.indices.astype(PETSc.IntType),
                                        system.values), comm=petsc_comm)
    matrix.assemble()
    links = system.links
    del system
    ksp = PETSc.KSP().create(comm=petsc_comm)
    ksp.setOptionsPrefix(OPTIONS_PREFIX)
    ksp.setOperators(matrix)
    ksp.setType(PETSc.KSP.Type.CG)
    ksp.setNormType(PETSc.KSP.NormType.UNPRECONDITIONED)
    preconditioner = ksp.getPC()
    preconditioner.setType(PETSc.PC.Type.HYPRE)
    preconditioner.setHYPREType("boomeramg")
    options = PETSc.Options(OPTIONS_PREFIX)
    for key, value in AMG.items():
        options[f"pc_hypre_boomeramg_{key}"] = value
    ksp.setTolerances(rtol=TOLERANCE, atol=0.0, max_it=MAX_ITERATIONS)
    ksp.setFromOptions()
    for key in AMG:
        options.delValue(f"pc_hypre_boomeramg_{key}")
    ksp.setUp()
    setup_s = time.perf_counter() - begin

    # Solve each master's column; a solve that stops short is an error
    right, potential, residual_vector = matrix.createVecRight(), matrix.createVecLeft(), matrix.createVecLeft()
    columns = np.zeros((substrate + 1, len(masters)))
    held_potentials = np.zeros(free_own.shape + (len(masters),)) if keep else None
    iterations, residuals, solve_s = [], [], []
    for column, master in enumerate(masters):
        started = time.perf_counter()
        k = names.index(master)
        if progress:
            progress(what, master)
        right.setArray(links[:, k].toarray().ravel())
        if first_guess is None:
            potential.set(0.0)
        else:
            potential.setArray(first_guess[..., column][free_own])
        ksp.setInitialGuessNonzero(first_guess is not None)
        done = 0
        for attempt in range(2):
            ksp.solve(right, potential)
            done += ksp.getIterationNumber()
            matrix.mult(potential, residual_vector)
            residual_vector.aypx(-1.0, right)
            residual = residual_vector.norm() / right.norm()
            # Go on once from the result where CG met its own measure of the residual but not the true one
            if ksp.getConvergedReason() < 0 or not np.isfinite(residual) or residual <= TOLERANCE:
                break
            ksp.setInitialGuessNonzero(True)
        reason = ksp.getConvergedReason()
        if reason < 0 or not np.isfinite(residual) or residual > TOLERANCE:
            names_of = {value: key for key, value in vars(PETSc.KSP.ConvergedReason).items()
                        if isinstance(value, int)}
            raise FlowError(f"{problem.name}{what}: the solve for {master} stopped at a relative residual of "
                            f"{residual:.2e} after {done} iterations ({names_of.get(reason, reason)}"
                            f"{f', {size} ranks' if size > 1 else ''})")
        values = potential.getArray()
        charge = summed(comm, -(links.T @ values))
        charge += fixed[:, k]
        charge[k] += reach[k]
        columns[:, column] = charge
        if keep:
            held_potentials[..., column][framed[block.own] == k] = 1.0
            held_potentials[..., column][free_own] = values
        iterations.append(done)
        residuals.append(float(residual))
        solve_s.append(time.perf_counter() - started)
        say(f"  {problem.name}{what}: {master} {done} iterations, {solve_s[-1]:.1f} s, "
            f"total {charge[k] * 1e15:.4f} fF")
    versions = engine_versions()
    ksp.destroy()
    matrix.destroy()
    for vector in (right, potential, residual_vector):
        vector.destroy()
    potentials = None
    if keep:
        potentials = np.moveaxis(np.concatenate(comm.allgather(held_potentials), axis=0), 0, block.axis)
    result = CapMatrix(names, columns[:-1], masters)
    return Result(result, columns[-1], unknowns, grid.shape, iterations, residuals, setup_s, solve_s,
                  result.asymmetry(), size, comm.allgather(peak_mb()), potentials, versions)


# Nested levels

def level_name(number: int) -> str:
    return "G" if number == 0 else f"G/{2 ** number}"


def family(problem: Problem, masters, levels: int = 2, axes=(0, 1, 2)) -> list[Grid]:
    """Return the problem's grid G and the grids that bisect it in turn, levels in all."""
    grids = [make_grid(problem, masters)]
    for _ in range(levels - 1):
        grids.append(halved(grids[-1], axes))
    return grids


def solve_levels(problem: Problem, masters: list, grids: list, limit: int = UNKNOWN_LIMIT, log=None,
                 what: str = "", comm=None, progress=None) -> list[Result]:
    """Solve the masters on each grid of a nested family, G first in the list.

    The finest grid is counted, and refused when over the limit, before any
    level is solved. Each level after G starts from the potentials of the one
    before it, interpolated onto its nodes, which saves about a fifth of the
    iterations. comm holds the ranks that share each solve; without it the
    levels are solved in this process.
    """
    comm = comm or one_rank()
    finest = len(grids) - 1
    marked = mark(problem, grids[finest], comm, limit, f"{what} on {level_name(finest)}")
    results, start = [], None
    for number, grid in enumerate(grids):
        result = solve(problem, masters, limit, log, grid=grid, what=f"{what} on {level_name(number)}",
                       start=start, keep=number < finest, comm=comm, progress=progress,
                       marked=marked if number == finest else None)
        start, result.potentials = result.potentials, None
        results.append(result)
    return results
