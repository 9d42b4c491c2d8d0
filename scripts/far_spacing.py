"""Far spacing: labels against those with h_far = h, small windows whole and medium and large ones by master"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from grid_tasks import open_run, run_tasks, task_options, window_masters  # noqa: E402

from farad_window.extraction.label import class_grid  # noqa: E402
from farad_window.extraction.reference import COUPLING_LIMIT, TOTAL_LIMIT, Errors, worst_errors  # noqa: E402

# Hold the far spacing's effect to a quarter of the label-accuracy limits
SHARE_OF_LIMITS = 0.25


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    task_options(parser, "build/grid/far", 4)
    parser.add_argument("--spacings", default="0.2,0.4,0.8", help="far spacings to try, um")
    parser.add_argument("--masters", help="masters of medium and large windows to take, comma-separated "
                                          "(default: every master drawn)")
    parser.add_argument("--margin", type=float, help="sub-domain margin of medium and large windows in um "
                                                     "(default: each class's own)")
    parser.add_argument("--no-reference", action="store_true",
                        help="label at the far spacings only, and compare none")
    args = parser.parse_args(argv)
    run, out, h, windows = open_run(args)
    spacings = sorted(float(value) for value in args.spacings.split(","))
    start = time.perf_counter()

    # Label a small window's masters together, and each master of a larger window on its sub-domain,
    # with h_far = h and with each far spacing
    tasks, cases = [], []
    for window in windows:
        _, masters = window_masters(run, window["id"])
        grid = class_grid(window["size"], h, window["region"])
        margin = None if grid["margin"] is None else args.margin or grid["margin"]
        if margin is None:
            groups = [masters]
        else:
            groups = [[master] for master in masters if not args.masters or master in args.masters.split(",")]
        for group in groups:
            stem = window["id"] if margin is None else f"{window['id']}_{group[0]}_margin{margin:g}"
            names = {}
            for far in ([] if args.no_reference else [None]) + spacings:
                name = f"{stem}_h{h:g}_{'reference' if far is None else f'far{far:g}'}"
                tasks.append({"name": name, "run": str(run), "window": window["id"], "masters": group,
                              "h_max": h, "h_far": far, "margin": margin, "limit": args.unknowns,
                              "snap": grid["snap"] and list(grid["snap"]), "out": str(out / f"{name}.npz")})
                names[far] = name
            cases.append((window["size"], stem, names))
    done, refused = run_tasks(tasks, args.memory, args.jobs, args.queue, args.ranks)
    if refused:
        raise SystemExit(f"far_spacing: {', '.join(refused)} over the unknown limit; give a larger --unknowns")
    if args.no_reference:
        print(f"far_spacing: labelled without a reference in {time.perf_counter() - start:.0f} s")
        return 0

    # Compare each label with the one at h_far = h and take the coarsest spacing that holds
    limits = SHARE_OF_LIMITS * TOTAL_LIMIT, SHARE_OF_LIMITS * COUPLING_LIMIT
    print(f"\nh {h} um; changes against h_far = h, held to {100 * limits[0]:.3f}% on totals and "
          f"{100 * limits[1]:.2f}% on couplings of at least 1% of the total")
    print("| class | domain | h_far (um) | G/2 unknowns | reference G/2 unknowns | worst total | couplings | "
          "worst coupling |")
    print("|---|---|---|---|---|---|---|---|")
    holds = {far: True for far in spacings}
    for size, stem, names in cases:
        reference, reference_meta = done[names[None]]
        for far in spacings:
            matrix, meta = done[names[far]]
            errors = worst_errors(matrix, reference, errors=Errors())
            holds[far] &= errors.holds(*limits)
            print(f"| {size} | {stem} | {far:g} | {meta['domains'][0]['unknowns']} | "
                  f"{reference_meta['domains'][0]['unknowns']} | {100 * errors.total:.3f}% ({errors.total_at}) | "
                  f"{errors.couplings} | {100 * errors.coupling:.3f}% ({errors.coupling_at}) |")
    held = [far for far in spacings if holds[far]]
    print(f"\ncoarsest far spacing that holds on every domain: {max(held) if held else 'none'}")
    print(f"far_spacing: done in {time.perf_counter() - start:.0f} s")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
