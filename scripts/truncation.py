"""Truncation error of the sub-domains: medium windows against the whole domain, large ones by two margins"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from grid_tasks import memory_default, rank_option, run_tasks, window_masters  # noqa: E402

from farad_window.extraction.label import H, SNAP_DISTANCE, SNAP_PITCH, class_grid, truncation_path  # noqa: E402
from farad_window.extraction.reference import COUPLING_LIMIT, SHARE, TOTAL_LIMIT, worst_errors  # noqa: E402
from farad_window.extraction.solver import UNKNOWN_LIMIT  # noqa: E402
from farad_window.extraction.stack import stack_path  # noqa: E402
from farad_window.runs import read_toml, read_windows  # noqa: E402

# Hold the truncation to a quarter of the label-accuracy limits
SHARE_OF_LIMITS = 0.25
# Take the RWCap times of the CapBench paper (section 3.4, table 3, Sky130HD, 32 threads a job)
RWCAP_S = {"small": 25.54, "medium": 39.89, "large": 86.90}
RWCAP_THREADS = 32


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of a study, cut (farad-window plan and cut)")
    parser.add_argument("windows", nargs="+", help="window ids: medium and large windows")
    parser.add_argument("--masters", help="masters to take, comma-separated (default: every master drawn)")
    parser.add_argument("--margin", type=float, help="sub-domain margin in um for every class (default: "
                                                     "each class's own)")
    parser.add_argument("--out", default="build/grid/truncation", help="folder for each solve's columns")
    parser.add_argument("--memory", type=float, default=memory_default(), help="GB that the solves may hold at once")
    parser.add_argument("--jobs", type=int, default=4)
    rank_option(parser)
    parser.add_argument("--queue", help="add the tasks not done to this file instead of running them")
    parser.add_argument("--unknowns", type=int, default=UNKNOWN_LIMIT, help="unknown limit of each solve")
    parser.add_argument("--write", action="store_true", help=f"write the table to {truncation_path(stack_path())}")
    args = parser.parse_args(argv)
    run = Path(args.run)
    plan = read_windows(run)
    h_max = plan.get("spacing") or H
    sizes = {window["id"]: window["size"] for window in plan["windows"]}
    regions = {window["id"]: window["region"] for window in plan["windows"]}
    start = time.perf_counter()

    # Solve each master on its sub-domain and on its reference: the whole domain or twice the margin
    tasks, pairs, settings = [], [], {}
    for window_id in args.windows:
        size = sizes.get(window_id)
        if size not in ("medium", "large"):
            raise SystemExit(f"truncation: {window_id} is not a medium or large window of {run}")
        grid = dict(class_grid(size, h_max, regions[window_id]))
        grid["margin"] = args.margin or grid["margin"]
        settings[size] = grid
        out = Path(args.out) / f"h{h_max:g}_far{grid['h_far']:g}_snap{SNAP_DISTANCE:g}_{SNAP_PITCH:g}"
        out.mkdir(parents=True, exist_ok=True)
        _, masters = window_masters(run, window_id)
        chosen = [master for master in masters if not args.masters or master in args.masters.split(",")]
        for master in chosen:
            names = []
            for margin in (grid["margin"], None if size == "medium" else 2 * grid["margin"]):
                name = f"{window_id}_{master}_{'whole' if margin is None else f'margin{margin:g}'}"
                tasks.append({"name": name, "run": str(run), "window": window_id, "masters": [master],
                              "h_max": h_max, "h_far": grid["h_far"], "margin": margin, "limit": args.unknowns,
                              "snap": grid["snap"] and list(grid["snap"]), "out": str(out / f"{name}.npz")})
                names.append(name)
            pairs.append((size, window_id, master, *names))
    done, refused = run_tasks(tasks, args.memory, args.jobs, args.queue, args.ranks)

    # Compare each master's sub-domain label with its reference
    limits = SHARE_OF_LIMITS * TOTAL_LIMIT, SHARE_OF_LIMITS * COUPLING_LIMIT
    print(f"\nh {h_max} um, far shapes of array windows snapped beyond {SNAP_DISTANCE} um to {SNAP_PITCH} um; held to "
          f"{100 * limits[0]:.3f}% on totals and {100 * limits[1]:.2f}% on couplings of at least "
          f"{100 * SHARE:g}% of the total")
    print("| class | window | master | margin (um) | unknowns | reference | reference unknowns | total change | "
          "couplings >= 1% | worst coupling change |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    worst, misses = {}, []
    for size, window_id, master, name, reference_name in pairs:
        margin = settings[size]["margin"]
        against = "whole domain" if size == "medium" else f"{2 * margin:g} um margin"
        entry = worst.setdefault(size, {"total": 0.0, "coupling": 0.0, "counted_coupling": 0.0, "masters": 0,
                                        "refused": 0, "windows": set()})
        entry["windows"].add(window_id)
        if name in refused or reference_name in refused:
            entry["refused"] += 1
            counts = [refused[key] if key in refused else done[key][1]["domains"][0]["unknowns"]
                      for key in (name, reference_name)]
            print(f"| {size} | {window_id} | {master} | {margin:g} | {counts[0]} | {against} | {counts[1]} | "
                  f"not measured: over the limit of {args.unknowns} | | |")
            continue
        matrix, meta = done[name]
        reference, reference_meta = done[reference_name]
        errors = worst_errors(matrix, reference)
        entry["total"] = max(entry["total"], errors.total)
        entry["coupling"] = max(entry["coupling"], errors.coupling)
        entry["masters"] += 1
        misses += [(size, window_id, *miss) for miss in errors.misses(*limits)]
        # Keep the worst coupling that stays in compare's counts, for the class's budget
        kept = [abs(change) for _, other, _, change in errors.changes if other != "total" and abs(change) <= limits[1]]
        entry["counted_coupling"] = max([entry["counted_coupling"], *kept])
        print(f"| {size} | {window_id} | {master} | {margin:g} | {meta['domains'][0]['unknowns']} | {against} | "
              f"{reference_meta['domains'][0]['unknowns']} | {100 * errors.total:.3f}% | {errors.couplings} | "
              f"{100 * errors.coupling:.3f}% ({errors.coupling_at}) |")
    for size, entry in sorted(worst.items()):
        print(f"{size}: worst coupling change kept in compare's counts {100 * entry['counted_coupling']:.3f}%")
    if misses:
        print("\nmisses of the quarter:\n| class | window | master | capacitance | share of the total | change |")
        print("|---|---|---|---|---|---|")
        for size, window_id, master, other, share, change in misses:
            print(f"| {size} | {window_id} | {master} | {other} | {100 * share:.2f}% | {100 * change:+.3f}% |")

    # Report the cost of each sub-domain label next to RWCap's per window
    print("\n| class | window | master | G/2 unknowns | shapes snapped | set-up on G and G/2 (s) | solves (s) | "
          "core-s | peak (MiB) |")
    print("|---|---|---|---|---|---|---|---|---|")
    windows = {}
    for size, window_id, master, name, _ in pairs:
        if name in refused:
            print(f"| {size} | {window_id} | {master} | {refused[name]} | | refused: over the limit | | | |")
            continue
        _, meta = done[name]
        domain = meta["domains"][0]
        windows.setdefault((size, window_id), []).append((domain["cpu_s"], meta["peak_mb"]))
        setup = sum(level["setup_s"] for level in domain["levels"])
        solves = sum(sum(level["solve_s"]) for level in domain["levels"])
        print(f"| {size} | {window_id} | {master} | {domain['unknowns']} | {domain.get('snapped', 0)} | "
              f"{setup:.0f} | {solves:.0f} | {domain['cpu_s']:.0f} | {meta['peak_mb']:.0f} |")
    print("\n| class | window | masters | core-s per window | core-s per master | peak (MiB) | "
          "RWCap core-s per window |")
    print("|---|---|---|---|---|---|---|")
    for (size, window_id), figures in windows.items():
        left_out = sum(1 for pair in pairs if pair[1] == window_id and pair[3] in refused)
        cores = sum(cpu for cpu, _ in figures)
        print(f"| {size} | {window_id} | {len(figures)}{f' (and {left_out} refused)' if left_out else ''} | "
              f"{cores:.0f} | {cores / len(figures):.0f} | {max(peak for _, peak in figures):.0f} | "
              f"{RWCAP_S[size] * RWCAP_THREADS:.0f} |")

    if args.write:
        # Read the misses of the table that this run replaces, to carry forward those it does not settle
        earlier_path = truncation_path(stack_path())
        earlier = read_toml(earlier_path, "truncation table") if earlier_path.is_file() else {}
        runs = [line for line in earlier_path.read_text().splitlines() if line.startswith("# Run of ")] \
            if earlier_path.is_file() else []
        earlier_run = "r" + runs[0][len("# R"):].split(":")[0] if runs else "an earlier run"
        lines = ["# Truncation error of the sub-domains, by size class: the largest change of a master's",
                 "# extrapolated total and of its couplings of at least 1% of the total, from the sub-domain to",
                 "# the whole domain (medium) or to a margin twice as wide (large), far shapes snapped in both.",
                 "# Each miss of a quarter of the label-accuracy limits is listed under its class, and",
                 "# counted_coupling is the worst coupling change of those that stay in compare's counts.",
                 "# A miss of a master that the run did not measure again is carried forward from the run",
                 "# that measured it (carried), with the walls of that run, until a new run settles it.",
                 "# Generated by scripts/truncation.py; the label step labels no window of a class missing here.",
                 f"# Run of {time.strftime('%Y-%m-%d')}: scripts/truncation.py {' '.join(argv or sys.argv[1:])}", ""]
        for size, entry in sorted(worst.items()):
            if not entry["masters"]:
                print(f"truncation: no {size} master measured; the class stays out of the table")
                continue
            grid = settings[size]
            lines += [f"[{size}]", f"margin = {grid['margin']}", f"h_max = {h_max}", f"h_far = {grid['h_far']}",
                      f"snap_distance = {SNAP_DISTANCE}", f"snap_pitch = {SNAP_PITCH}", f"walls = {grid['walls']}",
                      f"ratio = {grid['ratio']}",
                      f'reference = "{"whole domain" if size == "medium" else f"{2 * grid["margin"]:g} um margin"}"',
                      "windows = [" + ", ".join(f'"{window}"' for window in sorted(entry["windows"])) + "]",
                      f"masters = {entry['masters']}", f"refused = {entry['refused']}",
                      f"total = {entry['total']:.6f}", f"coupling = {entry['coupling']:.6f}",
                      f"counted_coupling = {entry['counted_coupling']:.6f}", ""]
            for miss_size, window_id, master, other, share, change in misses:
                if miss_size == size:
                    lines += [f"[[{size}.miss]]", f'window = "{window_id}"', f'master = "{master}"',
                              f'capacitance = "{other}"', f"share = {share:.6f}", f"change = {change:.6f}", ""]

            # Carry forward each earlier miss of a master that this run did not measure again
            measured = {(window_id, master) for pair_size, window_id, master, name, reference_name in pairs
                        if pair_size == size and name not in refused and reference_name not in refused}
            for miss in earlier.get(size, {}).get("miss", []):
                if (miss["window"], miss["master"]) in measured:
                    continue
                entry = earlier.get(size, {})
                setting = f"label version {entry['version']}" if "version" in entry else \
                    f"walls {entry['walls']:g} um" if "walls" in entry else "settings not recorded"
                carried = miss.get("carried", f"{earlier_run}, {setting}")
                print(f"truncation: {size} miss of {miss['master']} to {miss['capacitance']} carried forward "
                      f"from {carried}")
                lines += [f"[[{size}.miss]]", f'window = "{miss["window"]}"', f'master = "{miss["master"]}"',
                          f'capacitance = "{miss["capacitance"]}"', f"share = {miss['share']:.6f}",
                          f"change = {miss['change']:.6f}", f'carried = "{carried}"', ""]
        path = truncation_path(stack_path())
        path.write_text("\n".join(lines))
        print(f"truncation: wrote {path}")
    print(f"truncation: done in {time.perf_counter() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
