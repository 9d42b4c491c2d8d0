"""Kit and netlist tests"""

from pathlib import Path

import pytest

from farad_window import FlowError
from farad_window.timing.cells import pick_cells
from farad_window.kit import Kit, open_kit
from farad_window.timing.netlists import devices, leaf_file, write_netlists
from farad_window.spice import read_subckts

NAND = "sky130_fd_bd_sram__openram_dp_nand2_dec"

MACRO_NAND = f"""\
.subckt {NAND} A B Z VDD GND
X1001 Z B VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=1
X1002 VDD A Z VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15 m=1
X1000 Z A a_n722_276# GND sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
X1003 a_n722_276# B GND GND sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
.ends
"""

MACRO_DRIVER = f"""\
.subckt pinv_dec_0 A Z vdd gnd
Xpinv_pmos Z A vdd vdd sky130_fd_pr__pfet_01v8 m=1 w=7.0 l=0.15
Xpinv_nmos Z A gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=7.0 l=0.15
.ends pinv_dec_0
.subckt wordline_driver A B Z vdd gnd
Xwld_nand A B zb_int vdd gnd {NAND}
Xwl_driver zb_int Z vdd gnd pinv_dec_0
.ends wordline_driver
"""


def leaf_nand(width):
    return f"""\
.subckt {NAND} A B GND VDD Z
X0 Z A VDD VDD sky130_fd_pr__pfet_01v8 w=1.12e+06u l=150000u
X1 VDD B Z VDD sky130_fd_pr__pfet_01v8 w=1.12e+06u l=150000u
X2 a_196_224# B GND GND sky130_fd_pr__nfet_01v8 w={width} l=150000u
X3 Z A a_196_224# GND sky130_fd_pr__nfet_01v8 w=740000u l=150000u
.ends
"""


def fake_kit(root: Path, macro: str, leaf: str) -> Kit:
    """Write a kit folder holding only the macro netlist and the NAND leaf cell."""
    kit = Kit("sky130A", root)
    kit.macro_spice.parent.mkdir(parents=True)
    kit.macro_spice.write_text(macro)
    path = leaf_file(kit, NAND.removeprefix("sky130_fd_bd_sram__"))
    path.parent.mkdir(parents=True)
    path.write_text(leaf)
    return kit


def subckt(tmp_path, text):
    path = tmp_path / "one.sp"
    path.write_text(text)
    return next(iter(read_subckts(path).values()))


def test_unknown_kit_name(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(FlowError) as caught:
        open_kit("nokit")
    print(f"netlists: nokit -> {caught.value}")
    assert "nokit" in str(caught.value)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FlowError) as caught:
        open_kit()
    print(f"netlists: no PDK_ROOT -> {caught.value}")
    assert "PDK_ROOT is not set" in str(caught.value)


def test_unknown_cell_name():
    with pytest.raises(FlowError) as caught:
        pick_cells(["pinv_dec_0", "nocell"])
    print(f"netlists: nocell -> {caught.value}")
    assert "nocell" in str(caught.value)


def test_missing_subcircuit_is_named(tmp_path):
    macro = MACRO_NAND + MACRO_DRIVER.replace(".subckt pinv_dec_0", ".subckt pinv_dec_1")
    kit = fake_kit(tmp_path, macro, leaf_nand("740000u"))
    with pytest.raises(FlowError) as caught:
        write_netlists(kit, pick_cells(["wordline_driver"]), tmp_path / "out")
    print(f"netlists: missing piece -> {caught.value}")
    assert "subcircuit pinv_dec_0 (needed by wordline_driver" in str(caught.value)
    assert str(kit.macro_spice) in str(caught.value)


def test_leaf_copy_that_differs_names_both(tmp_path):
    kit = fake_kit(tmp_path, MACRO_NAND + MACRO_DRIVER, leaf_nand("840000u"))
    leaf = leaf_file(kit, "openram_dp_nand2_dec")
    with pytest.raises(FlowError) as caught:
        write_netlists(kit, pick_cells(["wordline_driver"]), tmp_path / "out")
    print(f"netlists: leaf differs -> {caught.value}")
    assert str(caught.value) == f"{NAND} differs between {kit.macro_spice}:1 and {leaf}:1"


def test_fake_kit_with_matching_leaf_builds(tmp_path):
    kit = fake_kit(tmp_path, MACRO_NAND + MACRO_DRIVER, leaf_nand("740000u"))
    written = write_netlists(kit, pick_cells(["wordline_driver"]), tmp_path / "out", schematic=True)
    print(f"netlists: fake kit -> {[path.name for path in written]}")
    assert [path.name for path in written] == ["wordline_driver.sp"]


def test_devices_ignore_drain_source_order_and_default_m(tmp_path):
    first = subckt(tmp_path, ".subckt inv A Z vdd gnd\n"
                             "X1 Z A vdd vdd pfet w=1.0 l=0.15 m=1\n"
                             "X2 Z A gnd gnd nfet w=0.5 l=0.15\n.ends\n")
    second = subckt(tmp_path, ".subckt inv A Z vdd gnd\n"
                              "X9 vdd A Z vdd pfet W=1.0 L=0.15\n"
                              "X8 gnd A Z gnd nfet w=0.5 l=0.15 m=1\n.ends\n")
    print("netlists: swapped drain/source and implicit m compare equal")
    assert devices(first) == devices(second)


def test_devices_see_a_width_change(tmp_path):
    first = subckt(tmp_path, ".subckt inv A Z vdd gnd\nX1 Z A gnd gnd nfet w=0.5 l=0.15\n.ends\n")
    second = subckt(tmp_path, ".subckt inv A Z vdd gnd\nX1 Z A gnd gnd nfet w=0.52 l=0.15\n.ends\n")
    print("netlists: width change compares unequal")
    assert devices(first) != devices(second)


def test_real_kit_wordline_driver_uses_macro_nand(tmp_path):
    kit = open_kit("sky130A", "/opt/pdk")
    written = write_netlists(kit, pick_cells(None), tmp_path, schematic=True)
    assert {path.name for path in written} == {"pinv_dec_0.sp", "openram_dp_nand2_dec.sp",
                                               "wordline_driver.sp"}
    assert (tmp_path / "schematic" / "wordline_driver.sp").read_text() == (tmp_path / "wordline_driver.sp").read_text()

    # Check the NAND inside the composite keeps the macro's port order
    found = read_subckts(tmp_path / "wordline_driver.sp")
    print(f"netlists: wordline_driver.sp holds {', '.join(found)}")
    assert found[NAND.lower()].ports == ["A", "B", "Z", "VDD", "GND"]
    assert found["wordline_driver"].instances[0].target == NAND

    # Check the leaf folder's copy has the other order, with the same devices
    leaf = read_subckts(leaf_file(kit, "openram_dp_nand2_dec"))[NAND.lower()]
    assert leaf.ports == ["A", "B", "GND", "VDD", "Z"]
    assert devices(leaf) == devices(found[NAND.lower()])

