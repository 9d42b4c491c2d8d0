"""Driver netlists from the drawn layout"""

import re
from pathlib import Path

import pytest

from farad_window import FlowError
from farad_window.kit import open_kit
from farad_window.timing.cells import CELLS, pick_cells
from farad_window.timing.extracted import (Device, Extracted, figures, final_results, port_names, read_extracted,
                                           run_magic, run_netgen)
from farad_window.timing.netlists import write_netlists

PINV = CELLS["pinv_dec_0"]


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    """Extract every driver cell from the macro once, matched by netgen."""
    folder = tmp_path_factory.mktemp("netlists")
    print("extracting the driver cells with Magic and matching them with netgen")
    write_netlists(kit, pick_cells(None), folder)
    return folder


def test_extracted_netlists_keep_the_schematic_port_order_and_match(extracted):
    for cell in CELLS.values():
        text = (extracted / f"{cell.name}.sp").read_text()
        header = next(line for line in text.splitlines() if line.startswith(".subckt"))
        print(f"{cell.name}: {header}")
        schematic = next(line for line in (extracted / "schematic" / f"{cell.name}.sp").read_text().splitlines()
                         if line.startswith(f".subckt {cell.name} "))
        assert header == schematic
        assert "netgen against" in text and "Circuits match uniquely." in text
        assert re.search(r"^C\d+ ", text, re.MULTILINE) and " ad=" in text


def test_device_removed_fails_netgen_naming_the_device(kit, extracted, tmp_path):
    lvs = (extracted / "extract" / "wordline_driver.lvs.sp").read_text().splitlines()
    # Remove the lower nfet of the NAND's stack, gate B
    removed = [line for line in lvs if line.startswith("X") and " B gnd gnd sky130_fd_pr__nfet_01v8" in line]
    assert len(removed) == 1
    broken = tmp_path / "wordline_driver.lvs.sp"
    broken.write_text("\n".join(line for line in lvs if line not in removed) + "\n")
    with pytest.raises(FlowError) as caught:
        run_netgen(broken, extracted / "schematic" / "wordline_driver.sp", "wordline_driver", kit, tmp_path)
    print(caught.value)
    assert "sky130_fd_pr__nfet_01v8: 2 in the extracted netlist, 3 in the schematic" in str(caught.value)


def test_layout_without_a_port_label_fails_naming_the_port(kit, tmp_path):
    import klayout.db as db

    # Copy pinv_dec_0 and the cells under it from the macro, and delete its label of A
    source = db.Layout()
    source.read(str(kit.macro_gds))
    layout = db.Layout()
    layout.dbu = source.dbu
    target = layout.create_cell(PINV.layout)
    target.copy_tree(source.cell(PINV.layout))
    removed = 0
    for index in layout.layer_indexes():
        for shape in list(target.shapes(index).each()):
            if shape.is_text() and shape.text.string == "A":
                target.shapes(index).erase(shape)
                removed += 1
    assert removed == 1
    gds = tmp_path / "pinv_without_a.gds"
    layout.write(str(gds))
    print(f"wrote {gds} without the label A")
    run_magic(kit, [PINV], tmp_path / "extract", gds=gds)
    found = read_extracted(tmp_path / "extract" / f"{PINV.layout}.spice", PINV.layout)
    with pytest.raises(FlowError, match=r"pinv_dec_0: the layout of .* has no port label for A ") as caught:
        port_names(found, PINV, ["A", "Z", "vdd", "gnd"])
    print(caught.value)


def test_port_that_the_schematic_lacks_fails_naming_it():
    found = Extracted(PINV.layout, ["A", "Z", "vdd", "gnd", "sel"], [Device("X0", ["Z", "A", "gnd", "gnd"], "n", {})])
    with pytest.raises(FlowError, match="labels sel, which is no port of the schematic") as caught:
        port_names(found, PINV, ["A", "Z", "vdd", "gnd"])
    print(caught.value)


def test_ports_match_in_any_case_and_take_the_schematic_spelling():
    found = Extracted("nand", ["vdd", "gnd", "B", "A", "Z"])
    names = port_names(found, CELLS["openram_dp_nand2_dec"], ["A", "B", "Z", "VDD", "GND"])
    print(names)
    assert names == {"A": "A", "B": "B", "Z": "Z", "vdd": "VDD", "gnd": "GND"}


NETLIST = """\
* NGSPICE file created from cell.ext - technology: sky130A

.subckt cell A Z vdd gnd
X0 Z A vdd vdd sky130_fd_pr__pfet_01v8 ad=2.1 pd=14.6 as=1.05 ps=7.3 w=7 l=0.15
X1 Z A gnd gnd sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=1 l=0.15
C0 A Z 0.1f
C1 Z gnd 0.75f
C2 A gnd 0.2f $ **FLOATING
.ends
"""


def test_figures_against_a_hand_sum(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    numbers = figures(read_extracted(path, "cell"), ["A", "Z", "vdd", "gnd"])
    print(numbers)
    # Expect 0.1 + 0.75 + 0.2 = 1.05 fF in all, Z 0.85 fF, A 0.3 fF; areas 2.1 + 1.05 + 0.5 + 0.25 = 3.9 um2,
    # perimeters 14.6 + 7.3 + 3 + 2 = 26.9 um
    assert numbers["wiring_fF"] == pytest.approx(1.05)
    assert numbers["port_fF"] == pytest.approx({"A": 0.3, "Z": 0.85, "vdd": 0.0, "gnd": 0.95})
    assert numbers["junction_area_um2"] == pytest.approx(3.9)
    assert numbers["junction_perimeter_um"] == pytest.approx(26.9)


@pytest.mark.parametrize("before, after, match", [
    ("C1 Z gnd 0.75f", "C1 Z gnd -0.75f", "capacitor C1 of -7.5e-16 F is negative"),
    ("C1 Z gnd 0.75f", "C1 Z gnd 0.75x", "unknown unit in '0.75x'"),
    ("C1 Z gnd 0.75f", "R1 Z gnd 10", "cannot read line"),
    (" ad=0.5 pd=3", " pd=3", "device X1 has no ad"),
    (".subckt cell", ".subckt other", "subcircuit other, expected cell"),
])
def test_garbled_extraction_fails(tmp_path, before, after, match):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace(before, after))
    with pytest.raises(FlowError, match=match) as caught:
        read_extracted(path, "cell")
    print(caught.value)


def test_netgen_result_on_the_same_or_the_next_lines():
    found = final_results(["Final result: Circuits match uniquely.", ".", "Logging to file \"x\" disabled",
                           "Final result: ", "Netlists do not match.", "",
                           "Final result: Circuits match uniquely.", "Property errors were found.", ""])
    print(found)
    assert found == [["Circuits match uniquely."], ["Netlists do not match."],
                     ["Circuits match uniquely.", "Property errors were found."]]


def test_device_width_that_differs_fails_netgen_on_its_property(kit, extracted, tmp_path):
    # Narrow the inverter's devices in the schematic from 7 to 6 um, which netgen matches but reports
    schematic = tmp_path / "pinv_dec_0.sp"
    text = (extracted / "schematic" / "pinv_dec_0.sp").read_text()
    assert text.count("w=7.0") == 2
    schematic.write_text(text.replace("w=7.0", "w=6.0"))
    with pytest.raises(FlowError, match=r"differ \(Circuits match uniquely\. Property errors were found\.\)") as caught:
        run_netgen(extracted / "extract" / "pinv_dec_0.lvs.sp", schematic, "pinv_dec_0", kit, tmp_path)
    print(caught.value)
