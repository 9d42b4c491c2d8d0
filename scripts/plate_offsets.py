"""Coefficient offsets: Magic against the solver on wide plates, per layer pair"""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from farad_window import FlowError
from farad_window.extraction.capmatrix import CapMatrix
from farad_window.extraction.grid import Prism, Problem, Walls
from farad_window.extraction.label import CLOSED, H, H_FAR, RATIO, WALLS, solve_domains
from farad_window.extraction.magic import SCRIPT, SUBSTRATE, extract_window, magic_version
from farad_window.extraction.metrics import read_magic_table
from farad_window.extraction.plates import closed_form, split
from farad_window.extraction.stack import read_stack, stack_path
from farad_window.extraction.windows import LAYERS, gds_options
from farad_window.kit import open_kit

PAIRS = [("met1", SUBSTRATE), ("met2", SUBSTRATE), ("met3", SUBSTRATE), ("met4", SUBSTRATE), ("met5", SUBSTRATE),
         ("met2", "met1"), ("met3", "met2"), ("met4", "met3"), ("met5", "met4")]
WIDTHS = (12.0, 36.0)      # um, the two strip widths that split the area and edge parts
WIDE = 20.0                # um, width of the wide plate whose offset is reported
LENGTHS = (40.0, 80.0)     # um, Magic's strips; their difference cancels the ends
SLICE = 0.25               # um, the solver's strip along x, with mirror walls at both ends
# Let the lower plate reach beyond the upper one by three times their gap, so that it takes the
# upper plate's fringe field
REACH = 3.0
OVERHANG = 3.0             # um, least
# Split the solver's strips into area and edge parts between the walls of the first releases, 2 um
# beside the plates and above the highest metal, where the field above a plate stays near it and the
# area part must equal the closed form. Take the edge part in the labels' open domain (cells growing
# to walls WALLS away), as the labels see a plate that fills a medium or large window, and with the
# walls twice as far, from the wide strip less the closed-form area: in open space the field above a
# strip reaches the substrate beside it over a span that grows with the width, so two widths no
# longer split it
DOMAINS = {"closed": CLOSED, "label": (WALLS, RATIO), "open": (2 * WALLS, RATIO)}
LIMIT = 4_000_000          # unknowns on G/2
# Hold the solver's area part to the closed form within the limit of the solver's closed-form cases
CHECK = 0.005


def gap(stack, upper: str, lower: str) -> float:
    """Return the height between the upper plate's bottom and the lower plate's top, or the substrate."""
    return stack.conductors[upper].bottom - (0.0 if lower == SUBSTRATE else stack.conductors[lower].top)


def strips(stack, upper: str, lower: str, width: float, length: float, y0: float) -> list:
    """Return (name, layer, box) of the upper strip and, between metals, the wider lower strip."""
    shapes = [("upper", upper, (0.0, y0, length, y0 + width))]
    if lower != SUBSTRATE:
        overhang = max(OVERHANG, REACH * gap(stack, upper, lower))
        shapes.append(("lower", lower, (0.0, y0 - overhang, length, y0 + width + overhang)))
    return shapes


def magic_value(kit, stack, work: Path, upper: str, lower: str, width: float, length: float, version: str,
                script: str) -> float:
    """Extract one pair of strips with Magic and return the upper strip's capacitance to the lower
    conductor (the substrate or the lower strip), F."""
    import klayout.db as db

    window = f"{upper}_{lower}_w{width:g}_l{length:g}"
    run = work / window
    (run / "win").mkdir(parents=True, exist_ok=True)
    (run / "magic").mkdir(exist_ok=True)
    shapes = strips(stack, upper, lower, width, length, 0.0)
    shift = -min(box[1] for _, _, box in shapes) + 1.0
    shapes = [(name, layer, (x0, y0 + shift, x1, y1 + shift)) for name, layer, (x0, y0, x1, y1) in shapes]

    # Write the strips and their labels
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(window)
    conductors = []
    for name, layer, box in shapes:
        x0, y_low, x1, y_high = (round(value / layout.dbu) for value in box)
        cell.shapes(layout.layer(*LAYERS[layer].gds)).insert(db.Box(x0, y_low, x1, y_high))
        centre = ((x0 + x1) // 2, (y_low + y_high) // 2)
        cell.shapes(layout.layer(*LAYERS[layer].label)).insert(db.Text(name, db.Trans(*centre)))
        conductors.append({"name": name, "net": name, "main_layer": layer, "layers": [layer]})
    layout.write(str(run / "win" / f"{window}.gds"), gds_options())
    (run / "win" / f"{window}.json").write_text(json.dumps({"id": window, "conductors": conductors}))

    extract_window(run, window, kit, "magic", version, script)
    names = [conductor["name"] for conductor in conductors]
    matrix = read_magic_table(run / "magic" / f"{window}.csv", names)
    return matrix.ground("upper") if lower == SUBSTRATE else matrix.coupling("upper", "lower")


def solver_value(stack, upper: str, lower: str, width: float, domain: str, log) -> tuple[float, int]:
    """Label a slice of the upper strip (and the lower one) with mirror walls across x, and return the
    upper strip's capacitance to the lower conductor per um of length, F/um, and the G/2 unknowns."""
    shapes = strips(stack, upper, lower, width, SLICE, -width / 2)
    half = max(-box[1] for _, _, box in shapes)
    highest = max(layer.top for layer in stack.conductors.values())
    distance, ratio = DOMAINS[domain]
    walls = Walls(distance, ratio, (0.0, SLICE, -half, half, highest), (False, False, True, True))
    prisms = []
    for name, layer, (x0, y0, x1, y1) in shapes:
        height = stack.layers[layer]
        prisms.append(Prism(name, layer, height.bottom, height.top,
                            np.array([[x0, y0], [x0, y1], [x1, y1], [x1, y0]], dtype=float)))
    problem = Problem(f"{upper}_{lower}_w{width:g}", [name for name, _, _ in shapes], prisms, walls.domain(), stack, H,
                      h_far=H_FAR, walls=walls)
    labels = solve_domains(problem, ["upper"], None, LIMIT, log=log)
    matrix: CapMatrix = labels.matrix
    value = matrix.ground("upper") if lower == SUBSTRATE else matrix.coupling("upper", "lower")
    return value / SLICE, labels.domains[0].unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/plates", help="folder for Magic's runs")
    parser.add_argument("--pairs", help="upper/lower pairs to take, comma-separated, e.g. met1/VSUBS,met2/met1 "
                                        "(default: every pair)")
    parser.add_argument("--write", action="store_true", help="write tech/sky130A/plate_offsets.toml")
    args = parser.parse_args(argv)
    start = time.perf_counter()
    kit = open_kit()
    stack = read_stack()
    version = magic_version()
    script = SCRIPT.read_text()
    work = Path(args.work)
    pairs = [pair for pair in PAIRS if not args.pairs or "/".join(pair) in args.pairs.split(",")]
    if not pairs:
        raise SystemExit(f"plate_offsets: no pair among {args.pairs}")

    rows = []
    for upper, lower in pairs:
        print(f"plate_offsets: {upper} over {lower}", flush=True)

        # Take Magic's per-length value from the difference of two lengths, at each width
        magic = []
        for width in WIDTHS:
            short, long = (magic_value(kit, stack, work, upper, lower, width, length, version, script) for length in LENGTHS)
            magic.append((long - short) / (LENGTHS[1] - LENGTHS[0]))
        solver = []
        for width in WIDTHS:
            value, unknowns = solver_value(stack, upper, lower, width, "closed", lambda line: None)
            print(f"  solver, width {width:g} um, closed walls: {value * 1e18:.4f} aF/um, {unknowns} unknowns on G/2",
                  flush=True)
            solver.append(value)
        magic_area, magic_edge = split(WIDTHS, magic)
        solver_area, _ = split(WIDTHS, solver)

        # Take the edge parts in open space from the wide strip less the closed-form area part
        wide = {}
        for domain in ("label", "open"):
            wide[domain], unknowns = solver_value(stack, upper, lower, WIDTHS[-1], domain, lambda line: None)
            print(f"  solver, width {WIDTHS[-1]:g} um, walls {DOMAINS[domain][0]:g} um: {wide[domain] * 1e18:.4f} aF/um, "
                  f"{unknowns} unknowns on G/2", flush=True)

        # Check the solver's area part against the plate's closed form
        bottom = 0.0 if lower == SUBSTRATE else stack.conductors[lower].top
        exact = closed_form(stack, bottom, stack.conductors[upper].bottom)
        check = solver_area / exact - 1
        solver_edge = (wide["label"] - exact * WIDTHS[-1]) / 2
        open_edge = (wide["open"] - exact * WIDTHS[-1]) / 2
        print(f"  area part: Magic {magic_area * 1e18:.3f}, solver {solver_area * 1e18:.3f}, closed form "
              f"{exact * 1e18:.3f} aF/um2 (solver {100 * check:+.2f}%); edge part: Magic {magic_edge * 1e18:.3f}, "
              f"solver {solver_edge * 1e18:.3f} aF/um", flush=True)
        if not abs(check) <= CHECK:
            raise SystemExit(f"plate_offsets: the solver's area part of {upper} over {lower} lies {100 * check:+.2f}% "
                             f"from the closed form, beyond {100 * CHECK:g}%")
        wide_magic = magic_area * WIDE * WIDE + 4 * magic_edge * WIDE
        wide_solver = exact * WIDE * WIDE + 4 * solver_edge * WIDE
        rows.append({"upper": upper, "lower": "substrate" if lower == SUBSTRATE else lower,
                     "magic_fF": wide_magic * 1e15, "label_fF": wide_solver * 1e15,
                     "offset": wide_magic / wide_solver - 1,
                     "magic_area": magic_area * 1e18, "label_area": solver_area * 1e18, "closed_form_area": exact * 1e18,
                     "area_offset": magic_area / solver_area - 1,
                     "magic_edge": magic_edge * 1e18, "label_edge": solver_edge * 1e18,
                     "edge_offset": magic_edge / solver_edge - 1, "open_edge": open_edge * 1e18,
                     "open_edge_offset": magic_edge / open_edge - 1})

    print(f"\n{WIDE:g} um square plate from the area and edge parts (corners left out); Magic against the solver")
    print("| upper | lower | Magic (fF) | solver (fF) | offset | area, Magic / solver / closed form (aF/um2) | "
          "area offset | edge, Magic / solver / open domain (aF/um) | edge offset | against the open domain |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['upper']} | {row['lower']} | {row['magic_fF']:.3f} | {row['label_fF']:.3f} | "
              f"{100 * row['offset']:+.2f}% | {row['magic_area']:.3f} / {row['label_area']:.3f} / "
              f"{row['closed_form_area']:.3f} | {100 * row['area_offset']:+.2f}% | {row['magic_edge']:.3f} / "
              f"{row['label_edge']:.3f} / {row['open_edge']:.3f} | {100 * row['edge_offset']:+.2f}% | "
              f"{100 * row['open_edge_offset']:+.2f}% |")

    if args.write:
        lines = ["# Coefficient offsets of Magic against the solver, per layer pair, on wide plates.",
                 f"# Each value is a {WIDE:g} um square plate built from the area part (per um2) and the edge part",
                 "# (per um of edge) of straight strips of two widths: Magic's from the difference of two strip",
                 "# lengths, the solver's on a slice between mirror walls: its area part from two widths between",
                 f"# walls {CLOSED[0]:g} um beside the plates and above the highest metal (label_area, held to the closed",
                 "# form), its edge part from the wide strip less the closed-form area in the labels' open domain",
                 f"# (cells growing by {RATIO:g} to walls {WALLS:g} um away). Corners are left out.",
                 f"# open_edge is the same edge part with the walls {2 * WALLS:g} um away.",
                 "# Generated by scripts/plate_offsets.py; compare prints it beside Magic's error on windows.",
                 f"# Run of {time.strftime('%Y-%m-%d')}: scripts/plate_offsets.py {' '.join(argv or sys.argv[1:])}, "
                 f"Magic {version}, stack {stack_path().name}", ""]
        for row in rows:
            lines.append("[[pair]]")
            for key, value in row.items():
                lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:.6f}")
            lines.append("")
        path = stack_path().parent / "plate_offsets.toml"
        path.write_text("\n".join(lines))
        print(f"plate_offsets: wrote {path}")
    print(f"plate_offsets: done in {time.perf_counter() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
