"""Kit calibration"""

import pytest

from farad_window import FlowError
from farad_window.kit import open_kit
from farad_window.pending import read_pending
from farad_window.timing.calibration import (BOUND_PCT, PREFIX, corner_key, corners_left_out,
                                             left_out_row, row_median)
from farad_window.timing.cells import CORNERS, SETS
from farad_window.timing.characterise import characterise

CALIBRATION = SETS["kit_calibration"]


def test_left_out_corner_stands_on_pending_with_its_median():
    left_out = corners_left_out()
    rows = dict(read_pending("signoff/pending"))
    print(f"corners left out of signoff/kit_calibration.toml: {left_out or 'none'}")
    for corner in left_out:
        key = corner_key(corner)
        assert key in rows, f"{key} is not on signoff/pending"
        median = row_median(rows[key])
        print(f"  {key}: kit median error {median:.2f}%")
        assert median > BOUND_PCT

    # Check that every corner row names a corner that is really left out
    listed = {key[len(PREFIX):].split("/")[0] for key in rows
              if key.startswith(PREFIX) and key.count("/") == 1}
    print(f"corner rows on signoff/pending: {sorted(listed) or 'none'}")
    assert listed == set(left_out)
    assert listed <= set(CORNERS)


def test_left_out_row_reads_back(tmp_path):
    row = left_out_row("ff", 20.278, "run of 2026-12-22, signoff run signoff/kit_calibration.toml")
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    [(key, reason)] = read_pending(path)
    print(f"row: {row}")
    assert key == "kit_calibration:liberty:ff/present"
    assert row_median(reason) == pytest.approx(20.28)


def test_missing_extracted_netlist_is_named(tmp_path):
    cell = CALIBRATION.cells["sky130_fd_sc_hd__inv_2"]
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    with pytest.raises(FlowError) as caught:
        characterise(open_kit(), [cell], ["tt"], netlists, tmp_path / "char", tmp_path / "lib",
                     tmp_path / "verilog", jobs=1, rounds=1, cell_set=CALIBRATION)
    print(f"error: {caught.value}")
    assert str(netlists / "sky130_fd_sc_hd__inv_2.spice") in str(caught.value)
    assert "signoff extract signoff/kit_calibration.toml" in str(caught.value)
    assert not (tmp_path / "char").exists()
