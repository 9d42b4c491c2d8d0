"""Truncation error of the sub-domains: medium windows against the whole domain, large ones by two margins"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from grid_tasks import memory_default, run_tasks, window_masters  # noqa: E402

from farad_window.extraction.label import H, H_FAR, LABEL_VERSION, SUB_MARGIN, truncation_path  # noqa: E402
from farad_window.extraction.reference import worst_errors  # noqa: E402
from farad_window.extraction.solver import UNKNOWN_LIMIT  # noqa: E402
from farad_window.extraction.stack import stack_path  # noqa: E402
from farad_window.study import read_windows  # noqa: E402

WIDE_MARGIN = 6.0       # um, the margin that a large window's 3 um margin is measured against
# Take the RWCap times of the CapBench paper (section 3.4, table 3, Sky130HD, 32 threads a job)
RWCAP_S = {"small": 25.54, "medium": 39.89, "large": 86.90}
RWCAP_THREADS = 32


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of a study, cut (farad-window plan and cut)")
    parser.add_argument("windows", nargs="+", help="window ids: medium and large array windows")
    parser.add_argument("--out", default="build/grid/truncation", help="folder for each solve's columns, by far spacing")
    parser.add_argument("--memory", type=float, default=memory_default(), help="GB that the solves may hold at once")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--unknowns", type=int, default=UNKNOWN_LIMIT, help="unknown limit of each solve")
    parser.add_argument("--spacing", type=float, help="h, um (default: the study's spacing)")
    parser.add_argument("--far", type=float, default=H_FAR, help="far spacing h_far, um (default: the solver's)")
    parser.add_argument("--write", action="store_true", help=f"write the table to {truncation_path(stack_path())}")
    args = parser.parse_args(argv)
    run = Path(args.run)
    plan = read_windows(run)
    h_max = args.spacing or plan.get("spacing") or H
    h_far = max(args.far, h_max)
    out = Path(args.out) / f"h{h_max:g}_far{h_far:g}"
    out.mkdir(parents=True, exist_ok=True)
    sizes = {window["id"]: window["size"] for window in plan["windows"]}
    start = time.perf_counter()

    # Solve each master on its sub-domain and on its reference: the whole domain or the wide margin
    tasks, pairs = [], []
    for window_id in args.windows:
        size = sizes.get(window_id)
        if size not in ("medium", "large"):
            raise SystemExit(f"truncation: {window_id} is not a medium or large window of {run}")
        _, masters = window_masters(run, window_id)
        reference = None if size == "medium" else WIDE_MARGIN
        for master in masters:
            names = []
            for margin in (SUB_MARGIN, reference):
                name = f"{window_id}_{master}_{'whole' if margin is None else f'margin{margin:g}'}"
                tasks.append({"name": name, "run": str(run), "window": window_id, "masters": [master],
                              "h_max": h_max, "h_far": h_far, "margin": margin, "limit": args.unknowns,
                              "out": str(out / f"{name}.npz")})
                names.append(name)
            pairs.append((size, window_id, master, *names))
    done, refused = run_tasks(tasks, args.memory, args.jobs)

    # Compare each master's sub-domain label with its reference
    print(f"\nh_max {h_max} um, h_far {h_far} um, sub-domain margin {SUB_MARGIN} um")
    print("| class | window | master | unknowns | reference | reference unknowns | total change | "
          "couplings >= 1% | worst coupling change |")
    print("|---|---|---|---|---|---|---|---|---|")
    worst = {}
    for size, window_id, master, name, reference_name in pairs:
        entry = worst.setdefault(size, {"total": 0.0, "coupling": 0.0, "masters": 0, "refused": 0,
                                        "windows": set()})
        entry["windows"].add(window_id)
        if name in refused or reference_name in refused:
            entry["refused"] += 1
            counts = [refused[key] if key in refused else done[key][1]["domains"][0]["unknowns"]
                      for key in (name, reference_name)]
            print(f"| {size} | {window_id} | {master} | {counts[0]} | "
                  f"{'whole domain' if size == 'medium' else f'{WIDE_MARGIN:g} um margin'} | "
                  f"{counts[1]} | not measured: over the limit of {args.unknowns} | | |")
            continue
        matrix, meta = done[name]
        reference, reference_meta = done[reference_name]
        errors = worst_errors(matrix, reference)
        total, coupling, couplings = errors.total, errors.coupling, errors.couplings
        entry["total"] = max(entry["total"], total)
        entry["coupling"] = max(entry["coupling"], coupling)
        entry["masters"] += 1
        print(f"| {size} | {window_id} | {master} | {meta['domains'][0]['unknowns']} | "
              f"{'whole domain' if size == 'medium' else f'{WIDE_MARGIN:g} um margin'} | "
              f"{reference_meta['domains'][0]['unknowns']} | {100 * total:.3f}% | {couplings} | {100 * coupling:.3f}% |")

    # Report the cost of each sub-domain label next to RWCap's per window
    print("\n| class | window | master | G/2 unknowns | set-up on G and G/2 (s) | solves (s) | core-s | peak (MB) |")
    print("|---|---|---|---|---|---|---|---|")
    windows = {}
    for size, window_id, master, name, _ in pairs:
        if name in refused:
            print(f"| {size} | {window_id} | {master} | {refused[name]} | refused: over the limit | | | |")
            continue
        _, meta = done[name]
        domain = meta["domains"][0]
        windows.setdefault((size, window_id), []).append((domain["cpu_s"], meta["peak_mb"]))
        setup = sum(level["setup_s"] for level in domain["levels"])
        solves = sum(sum(level["solve_s"]) for level in domain["levels"])
        print(f"| {size} | {window_id} | {master} | {domain['unknowns']} | {setup:.0f} | "
              f"{solves:.0f} | {domain['cpu_s']:.0f} | {meta['peak_mb']:.0f} |")
    print("\n| class | window | masters | core-s per window | core-s per master | peak (MB) | "
          "RWCap core-s per window |")
    print("|---|---|---|---|---|---|---|")
    for (size, window_id), figures in windows.items():
        left_out = sum(1 for pair in pairs if pair[1] == window_id and pair[3] in refused)
        cores = sum(cpu for cpu, _ in figures)
        print(f"| {size} | {window_id} | {len(figures)}{f' (and {left_out} refused)' if left_out else ''} | "
              f"{cores:.0f} | {cores / len(figures):.0f} | {max(peak for _, peak in figures):.0f} | "
              f"{RWCAP_S[size] * RWCAP_THREADS:.0f} |")

    if args.write:
        lines = ["# Truncation error of the sub-domains, by size class: the largest change of a master's",
                 "# extrapolated total and of its couplings of at least 1% of the total, from the sub-domain with",
                 f"# a {SUB_MARGIN:g} um margin to the whole domain (medium) or to a {WIDE_MARGIN:g} um margin (large).",
                 "# Written by scripts/truncation.py; the label step labels no window of a class missing here.",
                 f"# Run of {time.strftime('%Y-%m-%d')}: scripts/truncation.py {' '.join(argv or sys.argv[1:])}", ""]
        for size, entry in sorted(worst.items()):
            if not entry["masters"]:
                print(f"truncation: no {size} master measured; the class stays out of the table")
                continue
            lines += [f"[{size}]", f"margin = {SUB_MARGIN}", f"h_max = {h_max}", f"h_far = {h_far}",
                      f"version = {LABEL_VERSION}",
                      f'reference = "{"whole domain" if size == "medium" else f"{WIDE_MARGIN:g} um margin"}"',
                      f"windows = [{', '.join(repr(window) for window in sorted(entry['windows']))}]".replace("'", '"'),
                      f"masters = {entry['masters']}", f"refused = {entry['refused']}",
                      f"total = {entry['total']:.6f}", f"coupling = {entry['coupling']:.6f}", ""]
        path = truncation_path(stack_path())
        path.write_text("\n".join(lines))
        print(f"truncation: wrote {path}")
    print(f"truncation: done in {time.perf_counter() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
