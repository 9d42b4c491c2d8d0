"""Copy a study's report into reports/, with compare.csv or, where it is too large, its worst rows"""

import argparse
import csv
import io
import shutil
import sys
from pathlib import Path

from farad_window import FlowError
from farad_window.extraction.metrics import COLUMNS

SIZE_LIMIT = 200_000    # bytes of compare.csv that may be committed whole
WORST = 100             # rows of each kind kept where it is not


def worst_rows(text: str, count: int = WORST) -> str:
    """Return the counted totals and couplings with the largest |e|, count of each, and every counted
    coupling that Magic drops, in the order of compare.csv."""
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows or list(rows[0]) != COLUMNS:
        raise FlowError(f"compare.csv does not have the columns {','.join(COLUMNS)}")
    kept = set()
    for kind in ("total", "coupling"):
        counted = [number for number, row in enumerate(rows) if row["kind"] == kind and row["counted"] == "1"]
        counted.sort(key=lambda number: (-abs(float(rows[number]["error"])), number))
        kept.update(counted[:count])
    kept.update(number for number, row in enumerate(rows)
                if row["kind"] == "coupling" and row["counted"] == "1" and float(row["magic_fF"]) == 0.0)
    out = io.StringIO()
    writer = csv.DictWriter(out, COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows[number] for number in sorted(kept))
    return out.getvalue()


def publish(run: Path, out: Path, log=print) -> list:
    """Copy report.md, the histograms, compare_summary.csv and compare.csv or its worst rows from run to out;
    return the files written."""
    for name in ("report.md", "compare.csv", "compare_summary.csv", "histograms"):
        if not (run / name).exists():
            raise FlowError(f"{run / name} is missing; run the study's compare step first")
    if out.exists():
        shutil.rmtree(out)
    (out / "histograms").mkdir(parents=True)
    written = []
    for path in [run / "report.md", run / "compare_summary.csv"] + sorted((run / "histograms").glob("*.png")):
        target = out / path.relative_to(run)
        shutil.copyfile(path, target)
        written.append(target)
    text = (run / "compare.csv").read_text()
    size = len(text.encode())
    if size <= SIZE_LIMIT:
        target = out / "compare.csv"
        target.write_text(text)
        log(f"publish: compare.csv is {size} bytes, copied whole")
    else:
        target = out / "compare_worst.csv"
        target.write_text(worst_rows(text))
        log(f"publish: compare.csv is {size} bytes, over {SIZE_LIMIT}; wrote its {WORST} worst counted totals, "
            f"{WORST} worst counted couplings and every counted coupling that Magic drops to {target}")
    written.append(target)
    (out / "README.md").write_text(
        f"# Files of the default study's report\n\n"
        f"`scripts/publish_report.py` wrote this folder from the run folder `{run}`: `report.md` and `histograms/` "
        f"as the compare step wrote them, `compare_summary.csv` with the MAPE and MRSE of each group, and "
        + ("`compare.csv` whole." if target.name == "compare.csv" else
           f"`compare_worst.csv`, because the run's `compare.csv` of {size} bytes is over {SIZE_LIMIT}: the "
           f"{WORST} counted totals and {WORST} counted couplings with the largest |e| and every counted coupling "
           f"that Magic drops, in the columns and order of `compare.csv`.") + "\n")
    written.append(out / "README.md")
    for path in written:
        log(f"publish: wrote {path}")
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of a compared study")
    parser.add_argument("out", type=Path, help="folder to write, such as reports/default")
    args = parser.parse_args(argv)
    try:
        publish(args.run, args.out)
    except FlowError as error:
        print(f"publish: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
