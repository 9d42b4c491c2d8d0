"""Labels of two run folders against each other"""

import argparse
import sys
from pathlib import Path

from farad_window import FlowError
from farad_window.extraction.label import read_label
from farad_window.extraction.reference import SHARE, Errors, worst_errors

LIMIT = 1e-7    # relative, on every total and every coupling of at least 1% of its master's total


def compare(first: Path, second: Path, limit: float = LIMIT, log=print) -> int:
    """Compare the labels of every window that the first run folder holds with the second's; return
    the count of windows that differ by more than limit, and stop on a window that either lacks."""
    names = sorted(path.name for path in (first / "label").glob("*.npz"))
    if not names:
        raise FlowError(f"{first / 'label'} holds no label")
    log(f"| window | masters | ranks | engine | other ranks | other engine | totals | worst total | couplings "
        f"| worst coupling | verdict |")
    log("|---|---|---|---|---|---|---|---|---|---|---|")
    failed = 0
    for name in names:
        matrix, meta = read_label(first / "label" / name)
        other_path = second / "label" / name
        if not other_path.is_file():
            raise FlowError(f"{other_path} is missing")
        other, other_meta = read_label(other_path)
        if sorted(matrix.masters) != sorted(other.masters):
            raise FlowError(f"{name}: masters {matrix.masters} against {other.masters}")
        errors = worst_errors(matrix, other, SHARE, Errors())
        holds = errors.holds(limit, limit)
        failed += not holds
        log(f"| {meta['window']} | {', '.join(matrix.masters)} | {meta.get('ranks', 1)} | "
            f"{meta.get('engine', 'pyamg')} | {other_meta.get('ranks', 1)} | {other_meta.get('engine', 'pyamg')} | "
            f"{errors.totals} | {errors.total:.2e} ({errors.total_at}) | {errors.couplings} | "
            f"{errors.coupling:.2e} ({errors.coupling_at}) | {'holds' if holds else 'differs'} |")
    log(f"same_labels: {len(names) - failed} of {len(names)} windows within {limit:g} relative")
    return failed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first", type=Path, help="run folder whose labels are compared")
    parser.add_argument("second", type=Path, help="run folder whose labels they are compared with")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest relative difference (default 1e-7)")
    args = parser.parse_args(argv)
    try:
        return 1 if compare(args.first, args.second, args.limit) else 0
    except FlowError as error:
        print(f"same_labels: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
