"""Far spacing of the graded grid: labels of the CI windows against the reference grid"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from grid_tasks import differences, memory_default, run_tasks, window_masters  # noqa: E402

from farad_window.extraction.grid import H_MAX  # noqa: E402
from farad_window.study import read_windows  # noqa: E402

LIMIT = 0.003           # largest change of a total or of a coupling of at least 1% of the total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the CI study, cut (farad-window plan and cut)")
    parser.add_argument("--spacings", default="0.2,0.4", help="far spacings to try, um")
    parser.add_argument("--windows", help="window ids to take, comma-separated (default: every window of the run)")
    parser.add_argument("--out", default="build/grid/far", help="folder for each solve's columns")
    parser.add_argument("--memory", type=float, default=memory_default(), help="GB that the solves may hold at once")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--unknowns", type=int, default=30_000_000, help="unknown limit of each solve")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plan = read_windows(run)
    h_max = plan.get("spacing") or H_MAX
    spacings = sorted(float(value) for value in args.spacings.split(","))
    start = time.perf_counter()

    # Solve each window's masters on the reference grid and on each graded grid
    windows = [window for window in plan["windows"]
               if not args.windows or window["id"] in args.windows.split(",")]
    tasks = []
    for window in windows:
        _, masters = window_masters(run, window["id"])
        for far in [None] + spacings:
            name = f"{window['id']}_{'reference' if far is None else f'far{far:g}'}"
            tasks.append({"name": name, "run": str(run), "window": window["id"], "masters": masters,
                          "h_max": h_max, "h_far": far, "margin": None, "limit": args.unknowns,
                          "out": str(out / f"{name}.npz")})
    done, refused = run_tasks(tasks, args.memory, args.jobs)
    if refused:
        raise SystemExit(f"far_spacing: {', '.join(refused)} over the unknown limit; give a larger --unknowns")

    # Compare each graded label with the reference and take the coarsest spacing that holds
    print(f"\nh_max {h_max} um; changes against the reference grid (every edge, h_max everywhere)")
    print("| window | h_far (um) | unknowns | reference unknowns | totals | worst total | "
          "couplings >= 1% | worst coupling |")
    print("|---|---|---|---|---|---|---|---|")
    totals_hold = {far: True for far in spacings}
    couplings_hold = {far: True for far in spacings}
    for window in windows:
        reference, reference_meta = done[f"{window['id']}_reference"]
        for far in spacings:
            matrix, meta = done[f"{window['id']}_far{far:g}"]
            total, coupling, totals, couplings = differences(matrix, reference)
            totals_hold[far] &= total <= LIMIT
            couplings_hold[far] &= coupling <= LIMIT
            print(f"| {window['id']} | {far:g} | {meta['domains'][0]['unknowns']} | "
                  f"{reference_meta['domains'][0]['unknowns']} | {totals} | {100 * total:.3f}% | {couplings} | "
                  f"{100 * coupling:.3f}% |")
    # Take the coarsest spacing that holds, for totals alone and for totals and couplings
    both = [far for far in spacings if totals_hold[far] and couplings_hold[far]]
    totals_only = [far for far in spacings if totals_hold[far]]
    print(f"\nwithin {100 * LIMIT:.1f}% on every window: totals at {', '.join(map(str, totals_only)) or 'none'}; "
          f"totals and couplings at {', '.join(map(str, both)) or 'none'}")
    print(f"coarsest spacing holding totals and couplings: {max(both) if both else 'none'}; "
          f"holding totals: {max(totals_only) if totals_only else 'none'}")
    print(f"far_spacing: done in {time.perf_counter() - start:.0f} s")
    return 0 if both else 1


if __name__ == "__main__":
    sys.exit(main())
