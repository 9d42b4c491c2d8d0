"""G/2 unknowns of every master's domain in a study, counted without solving"""

import argparse
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from farad_window.extraction.grid import count_unknowns, halved, make_grid, node_owners, snap_far
from farad_window.extraction.label import H, class_grid, domain_parts, window_inputs, window_problem
from farad_window.extraction.stack import read_stack
from farad_window.runs import read_windows, unknown_limit

THRESHOLDS = (15_000_000, 28_000_000, 32_000_000)


def count_window(run: Path, window: dict, h_max: float) -> list:
    """Return (master, G/2 unknowns) for each domain of a window, as the label step would solve it."""
    stack = read_stack()
    given = window_inputs(run, window, stack, h_max)
    settings = given["settings"]
    problem = window_problem(given["manifest"], stack, h_max, settings["h_far"],
                             (settings["walls"], settings["ratio"]))
    counts = []
    for part, masters, _ in domain_parts(problem, given["masters"], settings["margin"]):
        if settings["snap"] is not None:
            part, _ = snap_far(part, masters, *settings["snap"])
        counts.append((",".join(masters), count_unknowns(node_owners(part, halved(make_grid(part, masters))))))
    return counts


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of a study, cut")
    parser.add_argument("--sizes", default="medium,large", help="size classes to count, comma-separated")
    parser.add_argument("--jobs", type=int, default=4, help="windows counted at once")
    args = parser.parse_args(argv)
    plan = read_windows(args.run)
    h_max = plan.get("spacing") or H
    windows = [{**window, "seed": plan["seed"]} for window in plan["windows"]
               if window["size"] in args.sizes.split(",")]
    print(f"count_masters: {len(windows)} windows of {args.run}", flush=True)

    # Count every window's domains in workers
    rows = []
    with ProcessPoolExecutor(args.jobs) as pool:
        futures = [(window, pool.submit(count_window, args.run, window, h_max)) for window in windows]
        for number, (window, future) in enumerate(futures, 1):
            for masters, unknowns in future.result():
                rows.append((window["size"], window["region"], window["id"], masters, unknowns))
                print(f"count_masters: [{number}/{len(windows)}] {window['id']} {masters}: {unknowns} unknowns on G/2",
                      flush=True)

    # Sum up by class and region against the study's limits
    print(f"\n| class | region | domains | G/2 unknowns, least / median / most | "
          + " | ".join(f"over {limit / 1e6:g} M" for limit in THRESHOLDS) + " | over the study's limit | sum |")
    print("|---|---|---|---|" + "---|" * len(THRESHOLDS) + "---|---|")
    for size in args.sizes.split(","):
        for region in ("array", "decoder", "column", "control"):
            counts = [row[4] for row in rows if row[0] == size and row[1] == region]
            if not counts:
                continue
            limit = unknown_limit(plan, size)
            over = [sum(count > threshold for count in counts) for threshold in THRESHOLDS]
            print(f"| {size} | {region} | {len(counts)} | {min(counts) / 1e6:.1f} / "
                  f"{statistics.median(counts) / 1e6:.1f} / {max(counts) / 1e6:.1f} M | "
                  + " | ".join(str(count) for count in over)
                  + f" | {sum(count > limit for count in counts)} | {sum(counts) / 1e6:.0f} M |")
    largest = sorted(rows, key=lambda row: -row[4])[:10]
    print("\nlargest domains: " + "; ".join(f"{row[2]} {row[3]} {row[4] / 1e6:.1f} M" for row in largest))
    return 0


if __name__ == "__main__":
    sys.exit(main())
