"""README headline tables of a compared study, from its compare_summary.csv"""

import argparse
import csv
import sys
from pathlib import Path

GROUPS = (("size", "size class", ("small", "medium", "large")),
          ("layer", "main layer", ("li1", "met1", "met2", "met3", "met4", "met5")),
          ("region", "region", ("array", "decoder", "column", "control")))


def read_summary(path: Path) -> dict:
    with open(path, newline="") as handle:
        return {(row["kind"], row["group"], row["value"]): row for row in csv.DictReader(handle)}


def cells(row: dict | None) -> list:
    """Return the count, MAPE, MRSE and label budget cells of a group, empty where nothing is counted."""
    if row is None:
        return ["", "", "", ""]
    return [row["count"], f"{float(row['mape']) * 100:.2f}", f"{float(row['mrse']):.3e}",
            f"{float(row['label_budget']) * 100:.3f}"]


def tables(summary: dict) -> list:
    lines = []
    for group, heading, order in GROUPS:
        values = [value for value in order if ("total", group, value) in summary]
        values += sorted({value for kind, name, value in summary if name == group} - set(values))
        lines += [f"| {heading} | masters | MAPE (%) | MRSE | label budget (%) | couplings | MAPE (%) | MRSE | "
                  f"label budget (%) |", "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
        keys = [(value, group, value) for value in values]
        # Close the table of classes with the row of every class
        if group == "size":
            keys.append(("all classes", "all", "all"))
        for name, key_group, value in keys:
            lines.append("| " + " | ".join([name] + cells(summary.get(("total", key_group, value)))
                                          + cells(summary.get(("coupling", key_group, value)))) + " |")
        lines.append("")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of a compared study, or a folder with compare_summary.csv")
    args = parser.parse_args(argv)
    path = args.run / "compare_summary.csv"
    if not path.is_file():
        print(f"headline: {path} is missing; run the compare step first", file=sys.stderr)
        return 1
    print("\n".join(tables(read_summary(path))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
