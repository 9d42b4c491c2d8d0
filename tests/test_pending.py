"""Pending list rules"""

import pytest

from farad_window import FlowError
from farad_window.pending import accuracy_rows, main, read_pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_reads_and_holds_no_accuracy_check():
    print("reading signoff/pending")
    rows = read_pending("signoff/pending")
    assert rows
    assert accuracy_rows(rows) == []


def test_rows_comments_and_blanks(tmp_path):
    path = write(tmp_path, "# header\n\nsram:liberty:pinv_dec_0/ss/present  left out: 6% at one point\n")
    assert read_pending(path) == [("sram:liberty:pinv_dec_0/ss/present", "left out: 6% at one point")]


@pytest.mark.parametrize("line", ["sram:arcs  table misses", "sram:arcs:pinv_dec_0/tt/delay/A-Z/rise  6%",
                                  "sram:reference  kit median", "farad-window:gate:bench  5.3%"])
def test_accuracy_row_is_refused(tmp_path, line):
    print(f"accuracy row: {line}")
    path = write(tmp_path, line + "\n")
    assert accuracy_rows(read_pending(path)) == [line.split()[0]]
    assert main([str(path)]) == 1


@pytest.mark.parametrize("line", ["no-key-here", "sram:liberty one space only", "sram:liberty  ",
                                  "  sram:liberty  indented"])
def test_garbled_line_fails(tmp_path, line):
    print(f"garbled row: {line!r}")
    path = write(tmp_path, line + "\n")
    with pytest.raises(FlowError, match=":1:"):
        read_pending(path)
    assert main([str(path)]) == 1


def test_missing_file_and_doubled_key_fail(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        read_pending(tmp_path / "absent")
    path = write(tmp_path, "a:b  one\na:b  two\n")
    with pytest.raises(FlowError, match="twice"):
        read_pending(path)
