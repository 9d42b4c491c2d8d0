"""A cut window as a test case"""

import argparse
import json
import sys
from pathlib import Path

from farad_window.extraction.label import H, window_inputs
from farad_window.extraction.stack import read_stack
from farad_window.runs import read_windows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder that holds the cut window")
    parser.add_argument("window", help="window name, such as t04_00_s1")
    parser.add_argument("--out", type=Path, default=Path("tests/cases/windows"))
    args = parser.parse_args(argv)

    # Take the masters that the label step draws for the window, and keep the cut's manifest whole
    plan = read_windows(args.run)
    window = next((window for window in plan["windows"] if window["id"] == args.window), None)
    if window is None:
        print(f"window_case: error: {args.run / 'windows.json'} has no window {args.window}", file=sys.stderr)
        return 1
    given = window_inputs(args.run, {**window, "seed": plan["seed"]}, read_stack(), plan.get("spacing") or H)
    case = {"written_by": f"scripts/window_case.py from {args.run}, a cut of the study {plan.get('study')}",
            **given["manifest"], "masters": given["masters"]}
    args.out.mkdir(parents=True, exist_ok=True)
    path = args.out / f"{args.window}.json"
    path.write_text(json.dumps(case, indent=1) + "\n")
    print(f"window_case: {path}, {len(case['conductors'])} conductors, masters {', '.join(case['masters'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
