"""Error of the effective permittivity of the conformal layers, on extrapolated labels"""

import argparse
import sys
import time
from pathlib import Path

from farad_window.extraction.capmatrix import CapMatrix
from farad_window.extraction.label import extrapolate, family, read_case, solve_levels
from farad_window.extraction.reference import worst_errors
from farad_window.extraction.stack import read_stack

CASE = Path(__file__).resolve().parent.parent / "tests/cases/plates/conformal.toml"
# Bisect across the wires and in height only: the field does not vary along them
AXES = (0, 2)


def label(problem) -> CapMatrix:
    """Return the extrapolated columns of every conductor of a case from its pair G and G/2."""
    masters = problem.conductors
    lower, upper = solve_levels(problem, masters, family(problem, masters, 2, AXES), limit=10 ** 9)
    return CapMatrix(problem.conductors, extrapolate(lower.matrix.matrix, upper.matrix.matrix), masters)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spacings", default="0.14,0.07,0.035", help="spacings of G in um")
    args = parser.parse_args(argv)
    stack = read_stack()
    for spacing in (float(value) for value in args.spacings.split(",")):
        labels = {}
        for resolve in (False, True):
            problem = read_case(CASE, stack, spacing)
            problem.resolve_conformal = resolve
            start = time.perf_counter()
            labels[resolve] = label(problem)
            print(f"h {spacing} um, {'resolved' if resolve else 'effective'}: "
                  f"{time.perf_counter() - start:.1f} s", flush=True)
        errors = worst_errors(labels[False], labels[True])
        print(f"h {spacing} um: effective mix against lines on every conformal face: {errors.line()}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
