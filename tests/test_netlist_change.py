"""Schematic against extracted driver libraries"""

import sys
from pathlib import Path

import pytest

from farad_window import FlowError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import netlist_change  # noqa: E402


def library(scale: float) -> str:
    """Return a one-cell library whose tables are a + b * slew + c * load, each table's own, times scale."""
    def table(name, a, b, c):
        rows = ", ".join(f'"{a + b * slew + c * 0.0005:g}, {a + b * slew + c * 0.5:g}"' for slew in (0.05, 0.2))
        return (f"        {name} (delay) {{\n          index_1 (\"0.05, 0.2\");\n          index_2 (\"0.0005, 0.5\");\n"
                f"          values ( \\\n            {rows});\n        }}\n")
    tables = "".join(table(name, scale * a, scale * b, scale * c) for name, a, b, c in
                     (("cell_rise", 0.01, 0.2, 1.0), ("cell_fall", 0.02, 0.1, 0.5),
                      ("rise_transition", 0.03, 0.05, 2.0), ("fall_transition", 0.04, 0.02, 1.5)))
    return ("library (x) {\n  cell (pinv_dec_0) {\n    pin (A) {\n      capacitance : 0.02;\n    }\n"
            "    pin (Z) {\n      timing () {\n        related_pin : \"A\";\n" + tables + "      }\n    }\n  }\n}\n")


def test_change_at_the_word_line_load_against_a_hand_value(tmp_path):
    (tmp_path / "s.lib").write_text(library(1.0))
    (tmp_path / "e.lib").write_text(library(1.1))
    rows = netlist_change.changes(netlist_change.read_library(tmp_path / "s.lib"),
                                  netlist_change.read_library(tmp_path / "e.lib"))
    for row in rows:
        print(row)
    word_line = [row for row in rows if row[2].startswith("word line") and row[3] == "cell_rise"][0]
    # Expect 0.01 + 0.2 * 0.1 + 1.0 * 0.1391 = 0.1691 ns before, 10% more after
    assert word_line[4] == pytest.approx(0.1691, rel=1e-9)
    assert word_line[5] == pytest.approx(0.18601, rel=1e-9)
    assert word_line[6] == pytest.approx(0.1)
    assert [row[2] for row in rows[::4]] == ["lightest 0.0005", "word line 0.1391", "heaviest 0.5"]


def test_garbled_or_missing_library_fails(tmp_path):
    (tmp_path / "bad.lib").write_text(library(1.0).replace('index_2 ("0.0005, 0.5")', 'index_2 ("0.0005, x")'))
    with pytest.raises(FlowError, match="cannot read the numbers") as caught:
        netlist_change.read_library(tmp_path / "bad.lib")
    print(caught.value)
    with pytest.raises(FlowError, match="is missing"):
        netlist_change.read_library(tmp_path / "none.lib")
