"""Committed Liberty and Verilog views"""

import dataclasses
import re
from pathlib import Path

import pytest

from farad_window import FlowError
from farad_window.timing.cells import CELLS, KIT_CELLS, Cell
from farad_window.kit import open_kit
from farad_window.timing.layout import cell_areas

CORNERS = ("tt", "ss", "ff")


def cell_block(text, name):
    start = text.index(f"cell ({name})")
    depth, k = 0, text.index("{", start)
    for k in range(k, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[start:k]
    raise AssertionError(f"cell {name} not closed")


def numbers(text):
    return [float(value) for value in re.split(r"[,\s\\\"]+", text) if value]


def table(block, related, kind):
    """Return index_1, index_2 and rows of one table of the arc from related."""
    arc = block[block.index(f'related_pin : "{related}"'):]
    body = arc[arc.index(f"{kind} ("):]
    index1 = numbers(re.search(r'index_1 \("([^"]*)"\)', body).group(1))
    index2 = numbers(re.search(r'index_2 \("([^"]*)"\)', body).group(1))
    values = numbers(re.search(r"values \((.*?)\);", body, re.S).group(1))
    rows = [values[n * len(index2):(n + 1) * len(index2)] for n in range(len(index1))]
    return index1, index2, rows


def test_area_against_lef_size():
    # Compare the NAND's prBoundary area with the SIZE line of its LEF in the leaf cell folder
    kit = open_kit()
    lef = (kit.leaf_cells / "openram_dp_nand2_dec/sky130_fd_bd_sram__openram_dp_nand2_dec.magic.lef")
    width, height = map(float, re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text()).groups())
    areas = cell_areas(kit, [CELLS["openram_dp_nand2_dec"]])
    print(f"LEF {width} x {height}, layout area {areas['openram_dp_nand2_dec']} um2")
    assert areas["openram_dp_nand2_dec"] == pytest.approx(width * height, rel=1e-9)


def test_cell_missing_from_layout_fails():
    kit = open_kit()
    ghost = Cell("ghost", "ghost", "macro", "no_such_cell", ("A",), {"Z": "!A"}, "vdd", "gnd",
                 (), (0.1,), (0.1,))
    with pytest.raises(FlowError, match="no_such_cell"):
        cell_areas(kit, [ghost])


def test_kit_cell_missing_from_lef_fails():
    kit = open_kit()
    ghost = dataclasses.replace(KIT_CELLS["sky130_fd_sc_hd__inv_2"], name="ghost",
                                layout="sky130_fd_sc_hd__ghost")
    with pytest.raises(FlowError, match="sky130_fd_sc_hd__ghost not found in .*sky130_fd_sc_hd.lef"):
        cell_areas(kit, [ghost])


@pytest.mark.parametrize("name", list(CELLS))
def test_specify_delays_are_the_middle_tt_entries(name):
    block = cell_block(Path("lib/sram_drivers_tt.lib").read_text(), name)
    verilog = Path(f"verilog/{name}.v").read_text()
    for arc in CELLS[name].arcs:
        slews, loads, rise = table(block, arc.related, "cell_rise")
        _, _, fall = table(block, arc.related, "cell_fall")
        i, j = len(slews) // 2, len(loads) // 2
        found = re.search(rf"\({arc.related} => {arc.pin}\) = \(([\d.-]+), ([\d.-]+)\);", verilog)
        print(f"{name} {arc.related}->{arc.pin}: specify {found.groups()}, "
              f"table {rise[i][j]}, {fall[i][j]} at ({slews[i]} ns, {loads[j]} pF)")
        assert float(found.group(1)) == pytest.approx(rise[i][j], abs=5e-5)
        assert float(found.group(2)) == pytest.approx(fall[i][j], abs=5e-5)
        assert f"input transition {slews[i]:g} ns, load {loads[j]:g} pF" in verilog


@pytest.mark.parametrize("corner", CORNERS)
def test_max_capacitance_is_the_top_load(corner):
    text = Path(f"lib/sram_drivers_{corner}.lib").read_text()
    for name, cell in CELLS.items():
        block = cell_block(text, name)
        _, loads, _ = table(block, cell.arcs[0].related, "cell_rise")
        limit = float(re.search(r"max_capacitance : ([\d.]+);", block).group(1))
        assert limit == max(loads)


@pytest.mark.parametrize("corner", CORNERS)
def test_tables_keep_their_orientation(corner):
    # Check that delay grows along index_2 (load) and rows follow index_1 (slew)
    text = Path(f"lib/sram_drivers_{corner}.lib").read_text()
    for name, cell in CELLS.items():
        block = cell_block(text, name)
        for arc in cell.arcs:
            slews, loads, rows = table(block, arc.related, "cell_rise")
            assert len(rows) == len(slews) and all(len(row) == len(loads) for row in rows)
            assert all(row[-1] > row[0] for row in rows)
