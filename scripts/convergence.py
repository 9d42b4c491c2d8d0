"""Grid convergence of the met1 wire pair"""

import argparse
import math
import sys
import time
from pathlib import Path

from farad_window.extraction.label import read_case

from farad_window.extraction.solver import solve
from farad_window.extraction.stack import read_stack

CASE = Path(__file__).resolve().parent.parent / "tests/cases/plates/wire_pair.toml"
LIMIT = 0.005


def richardson(coarse, middle, fine):
    """Return the extrapolated value and the observed order from three grids halved in turn."""
    order = math.log2((coarse - middle) / (middle - fine))
    return fine + (fine - middle) / (2 ** order - 1), order


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spacings", default="0.14,0.07,0.035,0.0175,0.00875,0.004375",
                        help="grid spacings in um, each half the one before")
    args = parser.parse_args(argv)
    spacings = [float(value) for value in args.spacings.split(",")]
    stack = read_stack()
    totals = []
    for spacing in spacings:
        problem = read_case(CASE, stack, spacing)
        length = problem.domain[3] - problem.domain[2]
        start = time.perf_counter()
        result = solve(problem, ["left"])
        total = result.matrix.total("left") / length * 1e18
        coupling = result.matrix.coupling("left", "right") / length * 1e18
        totals.append(total)
        print(f"h {spacing:.6f} um: {result.unknowns} unknowns, total {total:.3f} aF/um, "
              f"coupling {coupling:.3f} aF/um, {time.perf_counter() - start:.1f} s", flush=True)
    estimate, order = richardson(*totals[-3:])
    print(f"Richardson estimate from the three finest grids: {estimate:.3f} aF/um, order {order:.2f}")
    chosen = None
    for spacing, total in zip(spacings, totals):
        error = total / estimate - 1
        print(f"h {spacing:.6f} um: {100 * error:+.2f}% against the estimate")
        if chosen is None and abs(error) <= LIMIT:
            chosen = spacing
    print(f"h_max: {chosen} um (the coarsest spacing within {100 * LIMIT:.1f}%)")
    return 0 if chosen else 1


if __name__ == "__main__":
    sys.exit(main())
