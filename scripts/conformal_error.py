"""Error of the effective permittivity of the conformal layers"""

import argparse
import sys
import time
from pathlib import Path

from farad_window.extraction.grid import H_MAX

from farad_window.extraction.label import read_case

from farad_window.extraction.solver import solve
from farad_window.extraction.stack import read_stack

CASE = Path(__file__).resolve().parent.parent / "tests/cases/plates/conformal.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spacings", default=f"0.07,0.035,{H_MAX}", help="grid spacings in um")
    args = parser.parse_args(argv)
    stack = read_stack()
    for spacing in (float(value) for value in args.spacings.split(",")):
        results = {}
        for resolve in (False, True):
            problem = read_case(CASE, stack, spacing)
            problem.resolve_conformal = resolve
            start = time.perf_counter()
            results[resolve] = solve(problem, problem.conductors)
            print(f"h {spacing} um, {'resolved' if resolve else 'effective'}: "
                  f"{results[resolve].unknowns} unknowns, {time.perf_counter() - start:.1f} s", flush=True)
        effective, resolved = results[False].matrix, results[True].matrix
        worst_total = worst_coupling = 0.0
        for name in effective.masters:
            error = effective.total(name) / resolved.total(name) - 1
            worst_total = max(worst_total, abs(error))
            print(f"  {name} total {resolved.total(name) * 1e20:.3f} aF/um resolved, {100 * error:+.3f}%")
            for other, value in resolved.couplings(name).items():
                if value >= 0.01 * resolved.total(name):
                    error = effective.coupling(name, other) / value - 1
                    worst_coupling = max(worst_coupling, abs(error))
                    print(f"    to {other} {value * 1e20:.3f} aF/um resolved, {100 * error:+.3f}%")
        print(f"h {spacing} um: largest error {100 * worst_total:.3f}% on totals, "
              f"{100 * worst_coupling:.3f}% on couplings of at least 1%", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
