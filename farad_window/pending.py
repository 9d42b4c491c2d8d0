"""The list of unmet figures and unbuilt parts"""

import re
import sys
from pathlib import Path

from . import FlowError

ROW = re.compile(r"^(?P<key>[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*/-]+)+)  (?P<reason>\S.*)$")

# Accuracy checks never stand on the list: a cell, arc or corner that misses
# is left out of the library and listed as present-or-not instead.
ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_OWN = "farad-window:gate:"


def read_pending(path: Path) -> list[tuple[str, str]]:
    """Return (key, reason) rows; stop on a line that is not a row, comment or blank."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise FlowError(f"{path}:{number}: not a row 'KEY  reason': {line!r}")
        rows.append((match["key"], match["reason"]))
    keys = [key for key, _ in rows]
    doubled = sorted({key for key in keys if keys.count(key) > 1})
    if doubled:
        raise FlowError(f"{path}: key listed twice: {', '.join(doubled)}")
    return rows


def accuracy_rows(rows) -> list[str]:
    """Return the keys of rows that would hold an accuracy check open."""
    found = []
    for key, _ in rows:
        parts = key.split(":")
        if key.startswith(ACCURACY_OWN) or (len(parts) > 1 and parts[1] in ACCURACY_CHECKS):
            found.append(key)
    return found


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    path = Path(args[0] if args else "signoff/pending")
    try:
        rows = read_pending(path)
    except FlowError as error:
        print(f"pending: error: {error}", file=sys.stderr)
        return 1
    print(f"pending: {len(rows)} rows in {path}")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    bad = accuracy_rows(rows)
    if bad:
        print(f"pending: error: accuracy checks may not stand on the list: {', '.join(bad)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
