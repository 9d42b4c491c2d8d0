"""Copy of a study's report into reports/"""

import csv
import io
import sys
from pathlib import Path

import pytest

from farad_window import FlowError
from farad_window.extraction.metrics import COLUMNS

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import publish_report  # noqa: E402


def row(master, kind, error, magic=1.0, counted="1"):
    values = dict.fromkeys(COLUMNS, "")
    values.update({"window": "t00_00_s1", "master": master, "kind": kind, "magic_fF": f"{magic:.6f}",
                   "error": f"{error:.6f}", "counted": counted})
    return values


def table(rows):
    out = io.StringIO()
    writer = csv.DictWriter(out, COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return out.getvalue()


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_rows_keep_the_largest_error_of_each_kind_and_every_dropped_coupling(reverse):
    rows = [row("a", "total", 0.1), row("b", "total", -0.3), row("c", "total", 0.2),
            row("a", "coupling", 0.05), row("b", "coupling", -0.07),
            row("c", "coupling", -1.0, magic=0.0), row("d", "coupling", -1.0, magic=0.0, counted="0"),
            row("e", "total", 0.9, counted="0")]
    if reverse:
        rows.reverse()
    kept = list(csv.DictReader(io.StringIO(publish_report.worst_rows(table(rows), count=1))))
    found = sorted((item["master"], item["kind"]) for item in kept)
    print(f"kept {found}")
    # Expect b's total (-30%), the dropped coupling of c (-100%), which is also the worst coupling, and no
    # uncounted row
    assert found == [("b", "total"), ("c", "coupling")]


def test_worst_rows_keep_a_dropped_coupling_past_the_count():
    rows = [row("a", "coupling", -0.5), row("b", "coupling", -1.0, magic=0.0), row("c", "coupling", -1.0, magic=0.0)]
    kept = list(csv.DictReader(io.StringIO(publish_report.worst_rows(table(rows), count=1))))
    print([item["master"] for item in kept])
    assert [item["master"] for item in kept] == ["b", "c"]


@pytest.mark.parametrize("text", ["", "window,size\nt00_00_s1,small\n"])
def test_worst_rows_of_a_garbled_table_fail(text):
    with pytest.raises(FlowError, match="does not have the columns"):
        publish_report.worst_rows(text)


def test_publish_of_a_run_without_its_report_fails_naming_the_file(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(FlowError, match="report.md is missing") as caught:
        publish_report.publish(tmp_path / "run", tmp_path / "out", log=print)
    print(caught.value)
    assert not (tmp_path / "out").exists()
