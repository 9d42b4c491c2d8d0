"""CI masters at the next finer pair: labels from h against labels from h/2"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from grid_tasks import estimate, open_run, run_tasks, task_options, window_masters  # noqa: E402

from farad_window.extraction.label import H_FAR  # noqa: E402
from farad_window.extraction.reference import COUPLING_LIMIT, TOTAL_LIMIT, Errors, worst_errors  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    task_options(parser, "build/grid/finer", 2)
    parser.add_argument("--far", type=float, default=H_FAR, help="h_far on both pairs, um")
    parser.add_argument("--alone", action="store_true",
                        help="label each master alone on the finer pair, where the masters together do not fit")
    args = parser.parse_args(argv)
    run, out, h, windows = open_run(args)
    start = time.perf_counter()

    # Label each window's masters from h on one grid, as the label step does, and from h/2
    tasks, pairs = [], []

    def task(window_id, group, spacing):
        name = f"{window_id}_{'+'.join(group)}_h{spacing:g}_far{args.far:g}"
        tasks.append({"name": name, "run": str(run), "window": window_id, "masters": group, "h_max": spacing,
                      "h_far": args.far, "margin": None, "limit": args.unknowns, "out": str(out / f"{name}.npz")})
        return name
    for window in windows:
        _, masters = window_masters(run, window["id"])
        label = task(window["id"], masters, h)
        for group in ([[master] for master in masters] if args.alone else [masters]):
            pairs.append((window["id"], group, label, task(window["id"], group, h / 2)))
    for task in tasks:
        if not Path(task["out"]).is_file():
            print(f"{task['name']}: {estimate(task)} unknowns on G/2", flush=True)
    done, refused = run_tasks(tasks, args.memory, args.jobs, args.queue, args.ranks)

    # Compare each label with the one from the finer pair, on the finer label's masters, and hold
    # it to the label-accuracy limits; a pair that was not run fails the script
    print(f"\nlabels from h = {h} um against labels from h/2 = {h / 2} um, h_far {args.far} um on both; limits "
          f"{100 * TOTAL_LIMIT:g}% on totals and {100 * COUPLING_LIMIT:g}% on couplings of at least 1%")
    print("| window | masters | G/2 unknowns from h | from h/2 | worst total | couplings | worst coupling | verdict |")
    print("|---|---|---|---|---|---|---|---|")
    failed = 0
    for window_id, group, name, finer in pairs:
        if name in refused or finer in refused:
            counts = [refused.get(key) or done[key][1]["domains"][0]["unknowns"] for key in (name, finer)]
            print(f"| {window_id} | {', '.join(group)} | {counts[0]} | {counts[1]} | | | | not run: over the "
                  f"limit of {args.unknowns} |")
            failed += 1
            continue
        matrix, meta = done[name]
        reference, reference_meta = done[finer]
        errors = worst_errors(matrix, reference, errors=Errors())
        failed += not errors.holds()
        print(f"| {window_id} | {', '.join(group)} | {meta['domains'][0]['unknowns']} | "
              f"{reference_meta['domains'][0]['unknowns']} | {100 * errors.total:.3f}% ({errors.total_at}) | "
              f"{errors.couplings} | {100 * errors.coupling:.3f}% ({errors.coupling_at}) | "
              f"{'holds' if errors.holds() else 'misses'} |")
    print(f"finer_pair: {len(pairs) - failed} of {len(pairs)} pairs hold, done in {time.perf_counter() - start:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
