"""Grid convergence of the met1 wire pair on nested levels, and its reference"""

import argparse
import math
import sys
import time
from pathlib import Path

from farad_window.extraction.capmatrix import CapMatrix
from farad_window.extraction.label import ORDER, extrapolate, family, level_name, read_case, solve_levels
from farad_window.extraction.reference import three_level, write_reference
from farad_window.extraction.stack import read_stack

CASE = Path(__file__).resolve().parent.parent / "tests/cases/plates/wire_pair.toml"
LIMIT = 0.005
# Bisect across the wires and in height only: the field does not vary along the wires, so
# the charge per length is the same with or without lines along y
AXES = (0, 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spacing", type=float, default=0.14, help="spacing of G, the coarsest level, um")
    parser.add_argument("--levels", type=int, default=6, help="nested levels, each bisecting the one before")
    parser.add_argument("--write", action="store_true", help="write the reference beside the case")
    args = parser.parse_args(argv)
    stack = read_stack()
    problem = read_case(CASE, stack, args.spacing)
    length = problem.domain[3] - problem.domain[2]
    per_length = lambda value: value / length * 1e18
    start = time.perf_counter()
    grids = family(problem, ["left"], args.levels, AXES)
    results = solve_levels(problem, ["left"], grids, limit=10 ** 9)
    totals = [per_length(result.matrix.total("left")) for result in results]
    couplings = [per_length(result.matrix.coupling("left", "right")) for result in results]
    for number, (result, total, coupling) in enumerate(zip(results, totals, couplings)):
        print(f"{level_name(number)} ({args.spacing / 2 ** number:g} um): {result.unknowns} unknowns, "
              f"total {total:.3f} aF/um, coupling {coupling:.3f} aF/um", flush=True)

    # Estimate from the three finest levels, and the order and extrapolation of each pair
    columns = [result.matrix.matrix for result in results]
    estimate, orders, fitted = three_level(*columns[-3:], ORDER)
    reference = CapMatrix(problem.conductors, estimate, ["left"])
    best_total = per_length(reference.total("left"))
    best_coupling = per_length(reference.coupling("left", "right"))
    print(f"Richardson estimate from the three finest levels: total {best_total:.3f} aF/um (order "
          f"{orders[0, 0]:.3f}{'' if fitted[0, 0] else ', fixed'}), coupling {best_coupling:.3f} aF/um")
    print("| G spacing (um) | G/2 unknowns | observed order | extrapolated total (aF/um) | against the estimate "
          "| extrapolated coupling (aF/um) | against the estimate |")
    print("|---|---|---|---|---|---|---|")
    chosen = None
    for number in range(args.levels - 1):
        total = extrapolate(totals[number], totals[number + 1])
        coupling = extrapolate(couplings[number], couplings[number + 1])
        order = "" if number == 0 else \
            f"{math.log2((totals[number - 1] - totals[number]) / (totals[number] - totals[number + 1])):.3f}"
        errors = total / best_total - 1, coupling / best_coupling - 1
        print(f"| {args.spacing / 2 ** number:g} | {results[number + 1].unknowns} | {order} | {total:.3f} | "
              f"{100 * errors[0]:+.3f}% | {coupling:.3f} | {100 * errors[1]:+.3f}% |")
        if chosen is None and max(abs(error) for error in errors) <= LIMIT:
            chosen = args.spacing / 2 ** number
    print(f"coarsest G whose extrapolated pair lies within {100 * LIMIT:.1f}%: {chosen} um; "
          f"{time.perf_counter() - start:.0f} s")
    if args.write:
        path = write_reference(CASE, reference, {
            "written_by": "scripts/convergence.py --write", "spacing_um": args.spacing,
            "levels": [level_name(number) for number in range(args.levels)],
            "unknowns": [result.unknowns for result in results],
            "totals_aF_per_um": totals, "couplings_aF_per_um": couplings,
            "method": "Richardson estimate of the three finest levels with the order fitted per value",
            "run": f"{time.strftime('%Y-%m-%d')} on this machine"})
        print(f"wrote {path}")
    return 0 if chosen else 1


if __name__ == "__main__":
    sys.exit(main())
