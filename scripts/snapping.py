"""Far-shape snapping: sub-domain labels with far shapes snapped against those with every shape drawn"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from grid_tasks import memory_default, rank_option, run_tasks, window_masters  # noqa: E402

from farad_window.extraction.label import H, SNAP_DISTANCE, SNAP_PITCH, class_grid  # noqa: E402
from farad_window.extraction.reference import COUPLING_LIMIT, TOTAL_LIMIT, Errors, worst_errors  # noqa: E402
from farad_window.runs import read_windows  # noqa: E402

# Hold the snapping's effect to a quarter of the label-accuracy limits, as the far spacing's
SHARE_OF_LIMITS = 0.25


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of a study, cut (farad-window plan and cut)")
    parser.add_argument("masters", nargs="+", help="WINDOW:MASTER pairs of medium or large windows")
    parser.add_argument("--margin", type=float, help="sub-domain margin in um (default: each class's own)")
    parser.add_argument("--snaps", default=f"{SNAP_DISTANCE:g}:{SNAP_PITCH:g}",
                        help="DISTANCE:PITCH pairs in um to try, comma-separated")
    parser.add_argument("--out", default="build/grid/snapping", help="folder for each label's columns")
    parser.add_argument("--memory", type=float, default=memory_default(), help="GB that the solves may hold at once")
    parser.add_argument("--jobs", type=int, default=4)
    rank_option(parser)
    parser.add_argument("--queue", help="add the tasks not done to this file instead of running them")
    parser.add_argument("--unknowns", type=int, default=40_000_000, help="unknown limit of each G/2")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plan = read_windows(run)
    h_max = plan.get("spacing") or H
    sizes = {window["id"]: window["size"] for window in plan["windows"]}
    regions = {window["id"]: window["region"] for window in plan["windows"]}
    snaps = [tuple(float(value) for value in pair.split(":")) for pair in args.snaps.split(",")]
    start = time.perf_counter()

    # Label each master on its sub-domain with every shape drawn and with each snap
    tasks, cases = [], []
    for pair in args.masters:
        window_id, _, master = pair.partition(":")
        if sizes.get(window_id) not in ("medium", "large"):
            raise SystemExit(f"snapping: {window_id} is not a medium or large window of {run}")
        _, masters = window_masters(run, window_id)
        if master not in masters:
            raise SystemExit(f"snapping: {master} is not a master of {window_id}; its masters are {masters}")
        grid = class_grid(sizes[window_id], h_max, regions[window_id])
        margin = args.margin or grid["margin"]
        names = []
        for snap in [None] + snaps:
            name = f"{window_id}_{master}_margin{margin:g}_" + ("drawn" if snap is None else f"snap{snap[0]:g}_{snap[1]:g}")
            tasks.append({"name": name, "run": str(run), "window": window_id, "masters": [master], "h_max": h_max,
                          "h_far": grid["h_far"], "margin": margin, "limit": args.unknowns,
                          "snap": None if snap is None else list(snap), "out": str(out / f"{name}.npz")})
            names.append(name)
        cases.append((sizes[window_id], window_id, master, margin, names))
    done, refused = run_tasks(tasks, args.memory, args.jobs, args.queue, args.ranks)

    # Compare each snapped label with the drawn one
    limits = SHARE_OF_LIMITS * TOTAL_LIMIT, SHARE_OF_LIMITS * COUPLING_LIMIT
    print(f"\nh {h_max} um; changes against every shape drawn, held to {100 * limits[0]:.3f}% on totals and "
          f"{100 * limits[1]:.2f}% on couplings of at least 1% of the total")
    print("| class | window | master | margin (um) | snap distance:pitch (um) | G/2 unknowns | drawn G/2 unknowns | "
          "shapes snapped | core-s | drawn core-s | worst total | couplings | worst coupling |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    holds = {snap: True for snap in snaps}
    for size, window_id, master, margin, names in cases:
        if any(name in refused for name in names):
            print(f"| {size} | {window_id} | {master} | {margin:g} | | not measured: over the limit of "
                  f"{args.unknowns} | | | | | | | |")
            holds = {snap: False for snap in snaps}
            continue
        drawn, drawn_meta = done[names[0]]
        drawn_domain = drawn_meta["domains"][0]
        for snap, name in zip(snaps, names[1:]):
            matrix, meta = done[name]
            domain = meta["domains"][0]
            errors = worst_errors(matrix, drawn, errors=Errors())
            holds[snap] &= errors.holds(*limits)
            print(f"| {size} | {window_id} | {master} | {margin:g} | {snap[0]:g}:{snap[1]:g} | {domain['unknowns']} | "
                  f"{drawn_domain['unknowns']} | {domain.get('snapped', 0)} | {domain['cpu_s']:.0f} | "
                  f"{drawn_domain['cpu_s']:.0f} | {100 * errors.total:.3f}% | {errors.couplings} | "
                  f"{100 * errors.coupling:.3f}% ({errors.coupling_at}) |")
    held = [snap for snap in snaps if holds[snap]]
    print(f"\nsnaps that hold on every master: {', '.join(f'{a:g}:{b:g}' for a, b in held) or 'none'}")
    print(f"snapping: done in {time.perf_counter() - start:.0f} s")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
