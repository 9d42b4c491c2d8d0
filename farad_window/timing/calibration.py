"""Kit calibration corners"""

import json
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from .. import FlowError

CONFIG = Path("signoff/kit_calibration.toml")
REPORT = Path("build/signoff/kit_calibration/report.json")
PREFIX = "kit_calibration:liberty:"
MEDIAN = re.compile(r"kit median error of (?P<median>\d+(\.\d+)?)% ")

# signoff's reference_extracted_pct, quoted in the row's text only
BOUND_PCT = 10


def corner_key(corner):
    return f"{PREFIX}{corner}/present"


def left_out_row(corner, median_pct, run):
    """Return the pending row of a corner whose library is left out of the calibration."""
    return (f"{corner_key(corner)}  left out: the kit median error of {median_pct:.2f}% "
            f"of its delays and slews against the kit's {corner} tables is past the "
            f"{BOUND_PCT}% that signoff allows ({run}, while its lib was listed).")


def row_median(reason):
    """Return the median percentage that a left-out row states."""
    found = MEDIAN.search(reason)
    if found is None:
        raise FlowError(f"left-out row states no kit median error: {reason!r}")
    return float(found["median"])


def corners_left_out(config=CONFIG):
    """Return the corners of the calibration configuration that carry no library."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FlowError(f"cannot read {config}: {error}") from error
    return [corner["name"] for corner in data.get("corner", []) if not corner.get("lib")]


def report_medians(report=REPORT):
    """Return corner -> (median percent, status) from the reference check of a signoff report."""
    try:
        data = json.loads(Path(report).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"cannot read {report}: {error}") from error
    check = data.get("checks", {}).get("reference")
    if not check or not check.get("items"):
        raise FlowError(f"{report} has no reference items; run signoff run {CONFIG} first")
    medians = {}
    for item in check["items"]:
        corner, _, kind = item["name"].partition("/")
        figure = f"kit_median_error_{corner}_{kind}_pct"
        if figure not in data.get("figures", {}):
            raise FlowError(f"{report} has no figure {figure}")
        medians[corner] = (data["figures"][figure], item["status"])
    return medians


def run_name(report):
    """Name a run by its report's date and the command that made it."""
    stamp = datetime.fromtimestamp(Path(report).stat().st_mtime, timezone.utc)
    return f"run of {stamp:%Y-%m-%d}, signoff run {CONFIG}"


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    report = Path(args[0] if args else REPORT)
    try:
        medians = report_medians(report)
        run = run_name(report)
    except FlowError as error:
        print(f"calibration: error: {error}", file=sys.stderr)
        return 1

    # Print each corner, then the rows of the corners that signoff failed
    print(f"calibration: kit median error per corner, {run}")
    for corner, (median, status) in medians.items():
        print(f"  {corner}  {median:.2f}%  {status}")
    failed = [corner for corner, (_, status) in medians.items() if status != "pass"]
    if failed:
        print("calibration: leave these corners' lib out of the configuration and list them:")
        for corner in failed:
            print(left_out_row(corner, medians[corner][0], run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
