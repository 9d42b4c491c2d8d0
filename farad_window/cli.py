"""farad-window command line"""

import argparse
import os
import sys
from pathlib import Path

from . import FlowError


def run_netlists(args):
    from .timing.cells import DRIVERS, pick_set_cells
    from .kit import open_kit
    from .timing.netlists import write_netlists

    kit = open_kit(args.kit)
    cells, loads = pick_set_cells(args.cell, DRIVERS)
    write_netlists(kit, cells, Path(args.out), schematic=args.schematic, loads=loads)


def run_characterise(args):
    from .timing.characterise import characterise
    from .timing.cells import pick_corners, pick_set, pick_set_cells
    from .kit import open_kit

    cell_set = pick_set(args.set)
    kit = open_kit(args.kit)
    cells, loads = pick_set_cells(args.cell, cell_set)
    characterise(kit, cells, pick_corners(args.corner),
                 netlists=Path(args.netlists or cell_set.netlists), work=Path(args.work),
                 lib_out=Path(args.lib), verilog_out=Path(args.verilog), jobs=args.jobs,
                 rounds=args.rounds, cell_set=cell_set, loads=loads)


def run_plan(args):
    from .kit import open_kit
    from .extraction.windows import plan

    study = Path(args.study)
    plan(open_kit(args.kit), study, Path(args.run or f"build/runs/{study.stem}"))


def run_cut(args):
    from .kit import open_kit
    from .extraction.windows import cut

    cut(open_kit(args.kit), Path(args.run))


def run_extract(args):
    from .kit import open_kit
    from .extraction.magic import extract_run
    from .extraction.windows import summary_lines

    records = extract_run(Path(args.run), open_kit(args.kit), jobs=args.jobs)
    for line in summary_lines(Path(args.run), records):
        print(line)


def one_thread():
    # Keep each solve on one thread; workers share the cores
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ.setdefault(name, "1")


def run_label(args):
    one_thread()
    from .extraction.label import label_run

    label_run(Path(args.run), jobs=args.jobs, sizes=tuple(args.size or ("small", "medium", "large")),
              only=args.window, hostfile=args.hostfile, ranks=args.ranks)


def run_compare(args):
    from .extraction.metrics import compare_run

    compare_run(Path(args.run), sizes=tuple(args.size or ("small", "medium", "large")))


def run_nets(args):
    from .kit import open_kit
    from .timing.nets import nets_run

    nets_run(Path(args.run), open_kit(args.kit), jobs=args.jobs)


def run_reduce(args):
    from .timing.spef import reduce_run

    reduce_run(Path(args.run), Path(args.lib), corners=tuple(args.corner or ("tt", "ss", "ff")))


def run_spef(args):
    from .timing.spef import spef_run

    spef_run(Path(args.run), Path(args.lib), corners=tuple(args.corner or ("tt", "ss", "ff")))


def run_study(args):
    one_thread()
    from .study import run_study

    run_study(Path(args.study), Path(args.run) if args.run else None, args.kit, jobs=args.jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="farad-window", description=__doc__)
    parser.add_argument("--kit", help="kit folder under $PDK_ROOT (default: $PDK, else sky130A)")
    steps = parser.add_subparsers(dest="step", required=True, metavar="STEP")

    step = steps.add_parser("netlists", help="write build/netlists/CELL.sp, extracted from the macro's layout")
    step.add_argument("--cell", action="append", help="one cell (repeatable); default all")
    step.add_argument("--out", default="build/netlists")
    step.add_argument("--schematic", action="store_true",
                      help="write the schematic netlists from the kit's SPICE instead, for comparison")
    step.set_defaults(action=run_netlists)

    step = steps.add_parser("characterise", help="ngspice characterisation into NLDM Liberty")
    step.add_argument("--cell", action="append", help="one cell (repeatable); default all")
    step.add_argument("--corner", action="append", help="tt, ss or ff (repeatable); default all")
    step.add_argument("--set", default="sram_drivers",
                      help="sram_drivers (default) or kit_calibration, the kit cells that judge the method")
    step.add_argument("--netlists", help="netlist folder (default: build/netlists, or build/extracted "
                                         "for kit_calibration)")
    step.add_argument("--work", default="build/char", help="run folders, one per cell and corner")
    step.add_argument("--lib", default="build/lib", help="Liberty out, one folder per corner")
    step.add_argument("--verilog", default="build/verilog")
    step.add_argument("--jobs", type=int, default=0, help="ngspice processes at once (default: cores)")
    step.add_argument("--rounds", type=int, default=4, help="index refinement rounds at most")
    step.set_defaults(action=run_characterise)

    step = steps.add_parser("plan", help="write RUN/windows.json: the tiles and windows of a study")
    step.add_argument("study", help="study file, such as studies/ci.toml")
    step.add_argument("--run", help="run folder (default: build/runs/STUDY)")
    step.set_defaults(action=run_plan)

    step = steps.add_parser("cut", help="clip each window from the macro into RUN/win/")
    step.add_argument("run", help="run folder that holds windows.json")
    step.set_defaults(action=run_cut)

    step = steps.add_parser("extract", help="extract each window with Magic into RUN/magic/")
    step.add_argument("run", help="run folder that holds win/")
    step.add_argument("--jobs", type=int, default=0, help="Magic processes at once (default: cores)")
    step.set_defaults(action=run_extract)

    step = steps.add_parser("label", help="label each window's masters with the field solver into RUN/label/")
    step.add_argument("run", help="run folder that holds win/")
    step.add_argument("--jobs", type=int, default=0,
                      help="windows at once at most (default: cores; the study's memory budget also holds)")
    step.add_argument("--size", action="append", choices=("small", "medium", "large"),
                      help="label only the windows of this size class (repeat for more; default: all)")
    step.add_argument("--window", metavar="ID", help="label only this window, such as t06_05_s1")
    step.add_argument("--hostfile", metavar="FILE",
                      help="an MPI host file: solve each domain on the ranks that it places, one window at a time")
    step.add_argument("--ranks", type=int, default=0, help="ranks of each domain with --hostfile")
    step.set_defaults(action=run_label)

    step = steps.add_parser("compare", help="Magic against the labels: RUN/compare.csv, RUN/report.md and "
                                            "RUN/histograms/")
    step.add_argument("run", help="run folder that holds magic/ and label/")
    step.add_argument("--size", action="append", choices=("small", "medium", "large"),
                      help="compare only the windows of this size class (repeat for more; default: all)")
    step.set_defaults(action=run_compare)

    step = steps.add_parser("nets", help="extract the study's long nets as RC networks into RUN/nets/")
    step.add_argument("run", help="run folder that holds nets.json")
    step.add_argument("--jobs", type=int, default=0, help="nets at once (default: cores)")
    step.set_defaults(action=run_nets)

    step = steps.add_parser("reduce", help="moments, Elmore and pi models of the nets per corner into RUN/reduce/")
    step.add_argument("run", help="run folder whose nets step has finished")
    step.add_argument("--lib", default="build/lib", help="folder of sram_drivers_CORNER.lib with bitcell_load")
    step.add_argument("--corner", action="append", help="tt, ss or ff (repeatable); default all")
    step.set_defaults(action=run_reduce)

    step = steps.add_parser("spef", help="RUN/spef/full.spef and reduced_CORNER.spef, checked and read in OpenSTA")
    step.add_argument("run", help="run folder whose nets step has finished")
    step.add_argument("--lib", default="build/lib", help="folder of sram_drivers_CORNER.lib with bitcell_load")
    step.add_argument("--corner", action="append", help="tt, ss or ff (repeatable); default all")
    step.set_defaults(action=run_spef)

    step = steps.add_parser("study", help="plan, cut, extract, label and compare a study and extract its nets, resuming a stopped run")
    step.add_argument("study", help="study file, such as studies/ci.toml")
    step.add_argument("--run", help="run folder (default: build/runs/STUDY)")
    step.add_argument("--jobs", type=int, default=0,
                      help="Magic processes and label workers at most (default: cores; label workers "
                           "also stay within the study's memory budget)")
    step.set_defaults(action=run_study)

    args = parser.parse_args(argv)
    try:
        args.action(args)
    except FlowError as error:
        print(f"farad-window {args.step}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
