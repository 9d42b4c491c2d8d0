"""Cost of a label on one rank and on many"""

import argparse
import os
import sys
import time
from pathlib import Path

from farad_window import FlowError
from farad_window.extraction.capmatrix import CapMatrix
from farad_window.extraction.grid import snap_far
from farad_window.extraction.label import (H, cpu_seconds, domain_parts, extrapolate, window_inputs,
                                           window_problem)
from farad_window.extraction.ranks import Launcher
from farad_window.extraction.reference import SHARE, Errors, worst_errors
from farad_window.extraction.stack import read_stack
from farad_window.runs import read_windows

SAME = 1e-7


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder with the cut windows")
    parser.add_argument("--window", action="append", required=True, help="window name (repeatable)")
    parser.add_argument("--master", action="append", help="label only this master (repeatable; default all)")
    parser.add_argument("--ranks", type=int, nargs="+", default=[1, 8], help="rank counts to run (default 1 8)")
    parser.add_argument("--out", type=Path, default=Path("build/cost"), help="folder of the ranks' files")
    args = parser.parse_args(argv)
    machine = sorted(os.sched_getaffinity(0))
    if max(args.ranks) > len(machine):
        print(f"cost: error: {max(args.ranks)} ranks need as many cores, this process has {len(machine)}",
              file=sys.stderr)
        return 1
    plan = read_windows(args.run)
    stack = read_stack()
    h = plan.get("spacing") or H
    rows = ["| window | domain | masters | ranks | G/2 unknowns | wall (s) | core-s held | ranks' processor s "
            "| peak (MiB) | bytes per unknown |", "|---|---|---|---|---|---|---|---|---|---|"]
    failed = 0
    for name in args.window:
        window = next((window for window in plan["windows"] if window["id"] == name), None)
        if window is None:
            raise FlowError(f"{args.run / 'windows.json'} has no window {name}")
        given = window_inputs(args.run, {**window, "seed": plan["seed"]}, stack, h)
        settings = given["settings"]
        masters = [master for master in given["masters"] if not args.master or master in args.master]
        if not masters:
            raise FlowError(f"window {name} has none of the masters {args.master}")
        problem = window_problem(given["manifest"], stack, h, settings["h_far"], (settings["walls"], settings["ratio"]))

        # Solve each domain as the label step does, on each rank count in turn, bound to the first cores
        for part, part_masters, what in domain_parts(problem, masters, settings["margin"]):
            if settings["snap"] is not None:
                part, _ = snap_far(part, part_masters, *settings["snap"])
            labels = {}
            for ranks in args.ranks:
                print(f"cost: {part.name}{what} on {ranks} ranks", flush=True)
                launcher = Launcher(ranks, args.out / f"{name}_{ranks}", cores=tuple(machine[:ranks]))
                begin, wall = cpu_seconds(), time.perf_counter()
                lower, upper = launcher.solve_levels(part, part_masters, limit=10 ** 9, log=print, what=what)
                wall, processor = time.perf_counter() - wall, cpu_seconds() - begin
                peak = sum(upper.peak_mb)
                labels[ranks] = CapMatrix(part.conductors, extrapolate(lower.matrix.matrix, upper.matrix.matrix),
                                          part_masters)
                rows.append(f"| {name} | {part.name}{what} | {', '.join(part_masters)} | {ranks} | {upper.unknowns} | "
                            f"{wall:.1f} | {wall * ranks:.0f} | {processor:.0f} | {peak:.0f} | "
                            f"{peak * 2 ** 20 / upper.unknowns:.0f} |")
                print(rows[-1], flush=True)

            # Hold the labels of every rank count to those of the first
            first = args.ranks[0]
            for ranks in args.ranks[1:]:
                errors = worst_errors(labels[ranks], labels[first], SHARE, Errors())
                failed += not errors.holds(SAME, SAME)
                print(f"cost: {part.name}{what}, {ranks} ranks against {first}: {errors.total:.1e} on totals, "
                      f"{errors.coupling:.1e} on {errors.couplings} couplings", flush=True)
    print("\n".join(rows))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"cost: error: {error}", file=sys.stderr)
        sys.exit(1)
