"""AMG strength of connection on a graded window grid: iterations and times of one solve"""

import argparse
import os
import sys
import time
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent))
from grid_tasks import window_masters  # noqa: E402

import pyamg  # noqa: E402

from farad_window.extraction.grid import halved, make_grid, node_owners  # noqa: E402
from farad_window.extraction.label import window_problem  # noqa: E402
from farad_window.extraction.solver import (MAX_ITERATIONS, TOLERANCE, assemble, edge_coefficients,  # noqa: E402
                                            permittivity)
from farad_window.extraction.stack import read_stack  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of a cut study")
    parser.add_argument("window", help="window id")
    parser.add_argument("--spacing", type=float, default=0.07, help="h, um")
    parser.add_argument("--fine", action="store_true", help="assemble G/2 instead of G")
    parser.add_argument("--far", type=float, default=0.4, help="h_far, um")
    parser.add_argument("--master", type=int, default=1, help="index of the master to solve for")
    parser.add_argument("--thetas", default="0,0.01,0.02,0.03", help="strengths of connection to try")
    args = parser.parse_args(argv)
    manifest, masters = window_masters(Path(args.run), args.window)
    problem = window_problem(manifest, read_stack(), args.spacing, args.far)

    # Assemble the window's matrix once, on the grid of all its masters
    grid = make_grid(problem, masters)
    if args.fine:
        grid = halved(grid)
    owner = node_owners(problem, grid)
    matrix, links, _ = assemble(owner, edge_coefficients(grid, permittivity(problem, grid)),
                                len(problem.conductors) + 1)
    right = links[:, problem.conductors.index(masters[args.master])].toarray().ravel()
    print(f"{args.window}: {matrix.shape[0]} unknowns, master {masters[args.master]}", flush=True)
    for theta in (float(value) for value in args.thetas.split(",")):
        start = time.perf_counter()
        solver = pyamg.smoothed_aggregation_solver(matrix, symmetry="symmetric",
                                                   strength=("symmetric", {"theta": theta}))
        setup = time.perf_counter() - start
        history = []
        start = time.perf_counter()
        solver.solve(right, tol=TOLERANCE, accel="cg", maxiter=MAX_ITERATIONS, residuals=history)
        print(f"theta {theta:g}: set-up {setup:.1f} s, solve {time.perf_counter() - start:.1f} s, "
              f"{len(history) - 1} iterations, operator complexity {solver.operator_complexity():.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
