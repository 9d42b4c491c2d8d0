"""Word-line pin of the bit cell, whole against pins only"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from farad_window import FlowError  # noqa: E402
from farad_window.kit import open_kit  # noqa: E402
from farad_window.timing.cells import CORNERS, LOADS  # noqa: E402
from farad_window.timing.load import (EDGES, cell_copies, check_load_netlists, compare_methods,  # noqa: E402
                                      load_netlist_paths, measure_copies)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pin", default="wl0", help="pin of bitcell_load (default wl0)")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--netlists", type=Path, default=Path("build/netlists"))
    parser.add_argument("--work", type=Path, default=Path("build/char/whole"))
    args = parser.parse_args(argv)
    cell = LOADS["bitcell_load"]
    try:
        if args.pin not in cell.pins:
            raise FlowError(f"{args.pin} is no pin of {cell.name}: {', '.join(cell.pins)}")
        check_load_netlists(args.netlists, [cell])
        _, whole_path = load_netlist_paths(args.netlists, cell)
        copies = cell_copies(cell, [args.pin]) + cell_copies(cell, [args.pin], whole=True)
        folder = args.work / args.corner
        print(f"bitcell_whole: {args.pin} at {args.corner}, pins only and whole, in {folder}", flush=True)
        found, took = measure_copies(open_kit(), cell, args.corner, whole_path, copies, folder)
        print(f"bitcell_whole: ngspice took {took:.1f} s", flush=True)
        print("bitcell_whole: copy, state, rise, fall, small-signal (fF), largest difference")
        for copy in copies:
            values = found[copy.tag]
            worst = max(abs(compare_methods(values[edge], values["small_signal"], copy.tag)) for edge in EDGES)
            print(f"  {copy.subckt:20s} {copy.state}  {values['rise'] * 1e15:.4f}  {values['fall'] * 1e15:.4f}  "
                  f"{values['small_signal'] * 1e15:.4f}  {worst:.3%}")
    except FlowError as error:
        print(f"bitcell_whole: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
