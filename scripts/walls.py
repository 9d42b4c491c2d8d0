"""Walls term of the labels: the open domain's walls at their distance against twice as far"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from grid_tasks import open_run, run_tasks, task_options, window_masters  # noqa: E402

from farad_window.extraction.label import RATIO, WALLS, class_grid, walls_path  # noqa: E402
from farad_window.extraction.reference import (COUPLING_LIMIT, QUARTER, SHARE, TOTAL_LIMIT, Errors,  # noqa: E402
                                               worst_errors)
from farad_window.extraction.stack import stack_path  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    task_options(parser, "build/grid/walls", 1)
    parser.add_argument("--masters", help="masters of medium and large windows to take, comma-separated "
                                          "(default: every master drawn)")
    parser.add_argument("--distance", type=float, default=WALLS, help=f"walls' distance in um (default {WALLS})")
    parser.add_argument("--ratio", type=float, default=RATIO, help=f"growth of each cell (default {RATIO})")
    parser.add_argument("--write", action="store_true", help=f"write the table to {walls_path(stack_path())}")
    args = parser.parse_args(argv)
    run, out, h, windows = open_run(args)
    start = time.perf_counter()

    # Label a small window's masters together and each master of a larger window on its sub-domain, with
    # the walls at their distance and at twice it
    tasks, cases = [], []
    for window in windows:
        _, masters = window_masters(run, window["id"])
        grid = class_grid(window["size"], h, window["region"])
        margin = grid["margin"]
        groups = [masters] if margin is None else \
            [[master] for master in masters if not args.masters or master in args.masters.split(",")]
        for group in groups:
            stem = window["id"] if margin is None else f"{window['id']}_{group[0]}"
            names = []
            for distance in (args.distance, 2 * args.distance):
                name = f"{stem}_h{h:g}_walls{distance:g}_ratio{args.ratio:g}"
                tasks.append({"name": name, "run": str(run), "window": window["id"], "masters": group,
                              "h_max": h, "h_far": grid["h_far"], "margin": margin, "limit": args.unknowns,
                              "snap": grid["snap"] and list(grid["snap"]), "walls": [distance, args.ratio],
                              "out": str(out / f"{name}.npz")})
                names.append(name)
            cases.append((window["size"], window["id"], stem, *names))
    done, refused = run_tasks(tasks, args.memory, args.jobs, args.queue, args.ranks)

    # Compare each label with the one whose walls stand twice as far
    limits = QUARTER * TOTAL_LIMIT, QUARTER * COUPLING_LIMIT
    print(f"\nh {h} um, walls at {args.distance:g} um against {2 * args.distance:g} um, cells growing by "
          f"{args.ratio:g}; held to {100 * limits[0]:.3f}% on totals and {100 * limits[1]:.2f}% on couplings of "
          f"at least {100 * SHARE:g}% of the total")
    print("| class | domain | G/2 unknowns | with the walls twice as far | time (s) | twice as far (s) | "
          "worst total | couplings | worst coupling |")
    print("|---|---|---|---|---|---|---|---|---|")
    worst, misses = {}, []
    for size, window_id, stem, name, far_name in cases:
        entry = worst.setdefault(size, {"total": 0.0, "coupling": 0.0, "domains": 0, "refused": 0,
                                        "windows": set()})
        entry["windows"].add(window_id)
        if name in refused or far_name in refused:
            entry["refused"] += 1
            print(f"| {size} | {stem} | {refused.get(name, '')} | {refused.get(far_name, '')} | | | "
                  f"not measured: over the limit of {args.unknowns} | | |")
            continue
        matrix, meta = done[name]
        reference, reference_meta = done[far_name]
        errors = worst_errors(matrix, reference, errors=Errors())
        entry["total"] = max(entry["total"], errors.total)
        entry["coupling"] = max(entry["coupling"], errors.coupling)
        entry["domains"] += 1
        misses += [(size, stem, *miss) for miss in errors.misses(*limits)]
        print(f"| {size} | {stem} | {meta['domains'][0]['unknowns']} | {reference_meta['domains'][0]['unknowns']} | "
              f"{meta['time_s']:.0f} | {reference_meta['time_s']:.0f} | {100 * errors.total:.3f}% "
              f"({errors.total_at}) | {errors.couplings} | {100 * errors.coupling:.3f}% ({errors.coupling_at}) |")
    if misses:
        print("\nmisses of the quarter:\n| class | domain | master | capacitance | share of the total | change |")
        print("|---|---|---|---|---|---|")
        for size, stem, master, other, share, change in misses:
            print(f"| {size} | {stem} | {master} | {other} | {100 * share:.2f}% | {100 * change:+.3f}% |")

    if args.write:
        write_table(worst, misses, args, argv)
    print(f"walls: done in {time.perf_counter() - start:.0f} s")
    return 0


def write_table(worst: dict, misses: list, args, argv) -> None:
    """Write the classes measured now into the walls table, keeping the classes that other runs measured."""
    import tomllib

    path = walls_path(stack_path())
    kept = tomllib.loads(path.read_text()) if path.is_file() else {}
    command = f"scripts/walls.py {' '.join(argv or sys.argv[1:])}, run of {time.strftime('%Y-%m-%d')}"
    for size, entry in worst.items():
        if not entry["domains"]:
            print(f"walls: no {size} domain measured; the class keeps what the table held")
            continue
        kept[size] = {"walls": args.distance, "ratio": args.ratio, "reference": 2 * args.distance,
                      "measured_by": command, "windows": sorted(entry["windows"]), "domains": entry["domains"],
                      "refused": entry["refused"], "total": round(entry["total"], 6),
                      "coupling": round(entry["coupling"], 6),
                      "miss": [{"domain": stem, "master": master, "capacitance": other, "share": round(share, 6),
                                "change": round(change, 6)}
                               for miss_size, stem, master, other, share, change in misses if miss_size == size]}
    lines = ["# Walls term of the labels, by size class: the largest change of a master's extrapolated",
             "# total and of its couplings of at least 1% of the total when the open domain's walls move",
             "# from their distance to twice it, the cells growing by the same ratio. The label step",
             "# labels no window of a class missing here, or measured with other walls.",
             "# Generated by scripts/walls.py; each class names the run that measured it.", ""]
    for size in sorted(kept):
        entry = kept[size]
        lines.append(f"[{size}]")
        for key, value in entry.items():
            if key == "miss":
                continue
            if isinstance(value, str):
                value = f'"{value}"'
            elif isinstance(value, list):
                value = "[" + ", ".join(f'"{item}"' for item in value) + "]"
            elif key in ("total", "coupling"):
                value = f"{value:.6f}"
            lines.append(f"{key} = {value}")
        lines.append("")
        for miss in entry.get("miss", []):
            lines.append(f"[[{size}.miss]]")
            lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:.6f}"
                      for key, value in miss.items()]
            lines.append("")
    path.write_text("\n".join(lines))
    print(f"walls: wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
