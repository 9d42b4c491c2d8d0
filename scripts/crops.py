"""3-D crops of CI windows and their references from nested levels"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

from farad_window.extraction.capmatrix import CapMatrix  # noqa: E402
from farad_window.extraction.label import (CLOSED, H_FAR, ORDER, clip_polygon, extrapolate, family,  # noqa: E402
                                           level_name, solve_domains, solve_levels,
                                           window_problem)
from farad_window.extraction.reference import (COUPLING_LIMIT, TOTAL_LIMIT, read_reference,  # noqa: E402
                                               three_level, worst_errors, write_reference)
from farad_window.extraction.solver import peak_mb  # noqa: E402
from farad_window.extraction.stack import read_stack  # noqa: E402

CROPS = Path(__file__).resolve().parent.parent / "tests/cases/crops"


def cut(args) -> int:
    """Write a crop of a cut window as a case: its shapes clipped to the crop and moved to its origin."""
    manifest = json.loads((Path(args.run) / "win" / f"{args.window}.json").read_text())
    x0, y0, side = args.x, args.y, args.side
    box = (x0, x0 + side, y0, y0 + side)
    conductors = []
    for conductor in manifest["conductors"]:
        polygons = {}
        for layer, shapes in conductor["polygons"].items():
            for shape in shapes:
                clipped = clip_polygon(np.asarray(shape, dtype=float), box)
                if len(clipped) >= 3:
                    moved = np.round(clipped - [x0, y0], 6)
                    polygons.setdefault(layer, []).append(moved.tolist())
        if polygons:
            conductors.append({"name": conductor["name"], "polygons": polygons})
    names = [conductor["name"] for conductor in conductors]
    masters = args.masters.split(",")
    missing = [master for master in masters if master not in names]
    if missing:
        raise SystemExit(f"crops: {missing[0]} has no shape in the crop")
    study = json.loads((Path(args.run) / "windows.json").read_text())["study"]
    case = {"id": args.name, "source": {"study": study, "window": args.window, "origin_um": [x0, y0]},
            "written_by": "scripts/crops.py cut", "window": {"side": side},
            "conductor_layers": manifest["conductor_layers"], "cut_layers": manifest.get("cut_layers", []),
            "masters": masters, "conductors": conductors}
    path = CROPS / f"{args.name}.json"
    CROPS.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(case, indent=1) + "\n")
    print(f"crops: {path}: {len(conductors)} conductors, masters {', '.join(masters)}")
    return 0


def reference(args) -> int:
    """Solve a crop on nested levels and write the estimate of the two finest pairs as its reference."""
    path = CROPS / f"{args.name}.json"
    case = json.loads(path.read_text())
    masters = case["masters"]
    problem = window_problem(case, read_stack(), args.spacing, args.far, CLOSED)
    grids = family(problem, masters, args.levels)
    for number, grid in enumerate(grids):
        print(f"crops: {args.name} {level_name(number)}: {grid.shape[0]} x {grid.shape[1]} x {grid.shape[2]} grid",
              flush=True)
    start = time.perf_counter()
    results = solve_levels(problem, masters, grids, args.unknowns,
                           log=lambda line: print(f"crops:{line}", flush=True))
    columns = [result.matrix.matrix for result in results]
    estimate, orders, fitted = three_level(*columns[-3:], ORDER)
    matrix = CapMatrix(problem.conductors, estimate, masters)

    # Print each master's total and largest couplings on every level
    for master in masters:
        k = problem.conductors.index(master)
        column = masters.index(master)
        rows = [k] + [row for row in np.argsort(columns[-1][:, column]) if row != k][:3]
        for row in rows:
            what = "total" if row == k else f"to {problem.conductors[row]}"
            values = [abs(level[row, column]) * 1e15 for level in columns]
            pairs = [extrapolate(a, b) for a, b in zip(values[:-1], values[1:])]
            print(f"crops: {master} {what}: levels {', '.join(f'{v:.5f}' for v in values)} fF; pairs "
                  f"{', '.join(f'{v:.5f}' for v in pairs)}; estimate {abs(estimate[row, column]) * 1e15:.5f} fF, "
                  f"order {orders[row, column]:.3f}{'' if fitted[row, column] else ' (fixed)'}")
    fields = {"written_by": "scripts/crops.py reference", "spacing_um": args.spacing, "h_far_um": args.far,
              "levels": [level_name(number) for number in range(args.levels)],
              "unknowns": [result.unknowns for result in results],
              "levels_fF": [(level * 1e15).tolist() for level in columns],
              "orders": orders.tolist(), "fitted": fitted.tolist(),
              "method": "Richardson estimate of the three finest levels with the order fitted per value",
              "run": f"{time.strftime('%Y-%m-%d')} on this machine, {time.perf_counter() - start:.0f} s, "
                     f"peak {peak_mb():.0f} MiB"}
    out = write_reference(path, matrix, fields)
    print(f"crops: wrote {out}")
    return 0


def spacing(args) -> int:
    """Label each crop as a small window from each spacing and compare it with its reference."""
    held = []
    for name in args.names.split(","):
        path = CROPS / f"{name}.json"
        case = json.loads(path.read_text())
        reference, record = read_reference(path)
        for h in (float(value) for value in args.spacings.split(",")):
            start = time.perf_counter()
            labels = solve_domains(window_problem(case, read_stack(), h, max(args.far, h), CLOSED), case["masters"], None,
                                   limit=args.unknowns)
            errors = worst_errors(labels.matrix, reference)
            holds = errors.holds()
            held.append((name, h, holds))
            print(f"crops: {name} from h {h:g} um, h_far {max(args.far, h):g} um: G/2 "
                  f"{labels.domains[0].unknowns} unknowns, {time.perf_counter() - start:.0f} s; {errors.line()}; "
                  f"{'holds' if holds else 'misses'} {100 * TOTAL_LIMIT:g}% and {100 * COUPLING_LIMIT:g}%",
                  flush=True)
    coarsest = [h for h in sorted({h for _, h, _ in held}, reverse=True)
                if all(holds for _, spacing_of, holds in held if spacing_of == h)]
    print(f"crops: coarsest h that holds on every crop: {coarsest[0] if coarsest else 'none'} um")
    return 0 if coarsest else 1


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("cut", help="write a crop of a cut window into tests/cases/crops/")
    step.add_argument("run")
    step.add_argument("window")
    step.add_argument("name")
    step.add_argument("--x", type=float, required=True, help="crop origin in the window, um")
    step.add_argument("--y", type=float, required=True)
    step.add_argument("--side", type=float, default=1.5)
    step.add_argument("--masters", required=True, help="comma-separated")
    step = steps.add_parser("reference", help="solve a crop on nested levels and write its reference")
    step.add_argument("name")
    step.add_argument("--spacing", type=float, default=0.14, help="spacing near the masters on the coarsest level")
    step.add_argument("--far", type=float, default=0.4, help="far spacing on the coarsest level")
    step.add_argument("--levels", type=int, default=4)
    step.add_argument("--unknowns", type=int, default=40_000_000, help="unknown limit of the finest level")
    step = steps.add_parser("spacing", help="label crops from several spacings against their references")
    step.add_argument("--names", default="array,column", help="crops, comma-separated")
    step.add_argument("--spacings", default="0.14,0.07", help="spacings h of G to try, um")
    step.add_argument("--far", type=float, default=H_FAR, help="far spacing, um, at least h")
    step.add_argument("--unknowns", type=int, default=40_000_000, help="unknown limit of each G/2")
    args = parser.parse_args(argv)
    return {"cut": cut, "reference": reference, "spacing": spacing}[args.step](args)


if __name__ == "__main__":
    sys.exit(main())
