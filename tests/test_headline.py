"""README headline against the committed report of the default study"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
REPORT = ROOT / "reports" / "default" / "report.md"
SECTION = "## Magic on the macro"
# Group tables: the README's first column heading and the report's subsection
GROUPS = (("size class", "### By size class"), ("main layer", "### By main layer of the master"),
          ("region", "### By region"))


def cells(line: str) -> list:
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


KEYS = ("masters", "mape", "mrse", "couplings", "coupling_mape", "coupling_mrse")
# Columns of those keys: the report's tables have no budget, the README's have one after each MRSE
REPORT_COLUMNS = (1, 2, 3, 4, 5, 6)
README_COLUMNS = (1, 2, 3, 5, 6, 7)


def table_after(lines: list, first: int, heading: str, columns: tuple, where: str) -> dict:
    """Return the rows of the first Markdown table at or after line first whose first header cell is
    heading, keyed by their first cell, each with the values of KEYS from the given columns."""
    for number in range(first, len(lines)):
        if lines[number].startswith("|") and cells(lines[number])[0] == heading:
            width, rows = len(cells(lines[number])), {}
            for line in lines[number + 2:]:
                if not line.startswith("|"):
                    break
                row = cells(line)
                if len(row) != width:
                    raise AssertionError(f"{where}: row {line!r} has {len(row)} cells, not {width}")
                rows[row[0]] = {key: row[column] for key, column in zip(KEYS, columns)}
            if not rows:
                raise AssertionError(f"{where}: the table of {heading} has no rows")
            return rows
    raise AssertionError(f"{where}: no table whose first column is {heading!r}")


def readme_tables(text: str) -> dict:
    lines = text.splitlines()
    if SECTION not in lines:
        raise AssertionError(f"README: no section {SECTION!r}")
    first = lines.index(SECTION)
    return {heading: table_after(lines, first, heading, README_COLUMNS, "README") for heading, _ in GROUPS}


OVERALL = re.compile(r"Over all (\d+) masters, MAPE of the totals is ([\d.]+)% and MRSE (\S+)\. Over (\d+) "
                     r"couplings, MAPE is ([\d.]+)% and MRSE (\S+)\.$")


def report_tables(text: str) -> dict:
    lines = text.splitlines()
    found = {}
    # Take the row of every class from the sentence over all masters
    overall = [OVERALL.match(line) for line in lines if line.startswith("Over all ")]
    if len(overall) != 1 or overall[0] is None:
        raise AssertionError("report: no one sentence over all masters with their MAPE and MRSE")
    every = dict(zip(KEYS, overall[0].groups()))
    for heading, section in GROUPS:
        if section not in lines:
            raise AssertionError(f"report: no section {section!r}")
        found[heading] = table_after(lines, lines.index(section), heading, REPORT_COLUMNS, "report")
    found["size class"]["all classes"] = every
    return found


def headline_misses(readme: str, report: str) -> list:
    """Return a line for each value of the README's headline that differs from the report, naming its group."""
    misses = []
    ours, theirs = readme_tables(readme), report_tables(report)
    for heading, _ in GROUPS:
        for name, row in theirs[heading].items():
            shown = ours[heading].get(name)
            if shown is None:
                misses.append(f"{heading} {name}: in the report, not in the README")
                continue
            for key in KEYS:
                if shown[key] != row[key]:
                    misses.append(f"{heading} {name}: {key} is {shown[key]!r} in the README and {row[key]!r} in "
                                  f"the report")
        for name in sorted(set(ours[heading]) - set(theirs[heading])):
            misses.append(f"{heading} {name}: in the README, not in the report")
    return misses


def test_readme_headline_matches_the_committed_report():
    misses = headline_misses(README.read_text(), REPORT.read_text())
    print("\n".join(misses) or "every headline value matches the report")
    assert not misses


@pytest.mark.parametrize("size", ["small", "medium", "large"])
def test_report_copy_with_a_class_mape_changed_fails_naming_the_class(tmp_path, size):
    text = REPORT.read_text()
    lines = text.splitlines()
    start = lines.index("### By size class")
    number = next(number for number in range(start, len(lines)) if lines[number].startswith(f"| {size} |"))
    row = cells(lines[number])
    # Change the class's MAPE of the totals by 0.01 percentage points
    row[2] = f"{float(row[2]) + 0.01:.2f}"
    lines[number] = "| " + " | ".join(row) + " |"
    copy = tmp_path / "report.md"
    copy.write_text("\n".join(lines) + "\n")
    misses = headline_misses(README.read_text(), copy.read_text())
    print("\n".join(misses))
    assert len(misses) == 1 and re.match(f"size class {size}: mape is ", misses[0])


def test_report_without_the_class_table_fails(tmp_path):
    text = REPORT.read_text().replace("### By size class", "### By class")
    with pytest.raises(AssertionError, match="report: no section '### By size class'"):
        headline_misses(README.read_text(), text)
