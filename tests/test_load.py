"""Load cell pins"""

import dataclasses
import shutil
from pathlib import Path

import pytest

from farad_window import FlowError
from farad_window.kit import open_kit
from farad_window.spice import read_subckts
from farad_window.timing.cells import DRIVERS, LOADS, LoadCell, pick_set_cells
from farad_window.timing.extracted import read_extracted, run_magic
from farad_window.timing.liberty import library_text
from farad_window.timing.load import (METHOD_LIMIT, LoadJob, cell_copies, charge_capacitances, check_methods,
                                      check_ports_apart, compare_methods, copy_cell, edge_joins,
                                      floating_diffusions, load_netlist, measure_copies, pin_capacitances,
                                      small_signal_capacitances)
from farad_window.timing.netlists import Sources

CASES = Path(__file__).resolve().parent / "cases" / "load"
BITCELL = LOADS["bitcell_load"]
# Plain capacitors in place of the cell, with no stored state to hold
PLAIN = LoadCell(name="plain", subckt="plain", layout="plain", pins=("p1", "p2"), word_lines=(), power="vdd",
                 ground="gnd", storage={}, states={"none": None})
PLAIN_FARADS = {"p1": 1e-15, "p2": 2e-15}
PLAIN_LIMIT = 0.005


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def plain_run(kit, tmp_path_factory):
    """Measure the plain capacitors once by both methods at tt."""
    folder = tmp_path_factory.mktemp("plain") / "run"
    copies = cell_copies(PLAIN, whole=True)
    print(f"measuring {len(copies)} plain capacitors in ngspice in {folder}")
    found, took = measure_copies(kit, PLAIN, "tt", CASES / "plain_whole.sp", copies, folder)
    print(f"ngspice took {took:.1f} s")
    return folder, copies, found


def within(measured, expected, limit):
    return abs(measured - expected) <= limit * expected


# Charge over swing and the small-signal sweep on plain capacitors

def test_plain_capacitors_measure_their_value(plain_run):
    _, copies, found = plain_run
    for copy in copies:
        values = found[copy.tag]
        print(f"{copy.pin}: rise {values['rise'] * 1e15:.5f} fF, fall {values['fall'] * 1e15:.5f} fF, "
              f"small-signal {values['small_signal'] * 1e15:.5f} fF")
        for method in ("rise", "fall", "small_signal"):
            assert within(values[method], PLAIN_FARADS[copy.pin], PLAIN_LIMIT), (copy.pin, method)


def test_doubled_capacitor_is_told_apart(plain_run):
    # Hold the 2 fF capacitor to 1 fF, as a measurement off by two would be
    _, _, found = plain_run
    doubled = found["whole_p2_none"]
    print(f"2 fF capacitor measured {doubled['rise'] * 1e15:.4f} fF")
    assert not within(doubled["rise"], PLAIN_FARADS["p1"], PLAIN_LIMIT)
    assert not within(0.5 * found["whole_p1_none"]["rise"], PLAIN_FARADS["p1"], PLAIN_LIMIT)


def test_swapped_sign_fails(plain_run, tmp_path):
    from spicelib import RawRead, RawWrite, Trace

    folder, copies, _ = plain_run
    swapped = tmp_path / "swapped"
    shutil.copytree(folder, swapped)

    # Negate every source current of the transient
    raw = RawRead(str(folder / "tran.raw"), verbose=False)
    writer = RawWrite(fastacces=False)
    writer.add_trace(Trace("time", abs(raw.get_trace("time").get_wave()), whattype="time"))
    for copy in copies:
        name = f"i(v{copy.tag})"
        writer.add_trace(Trace(name, -raw.get_trace(name).get_wave()))
    writer.save(str(swapped / "tran.raw"))
    print("transient currents negated")
    with pytest.raises(FlowError, match="wrong sign") as caught:
        charge_capacitances(PLAIN, copies, swapped, 1.8)
    print(caught.value)

    # Negate the small-signal currents of one bias point
    raw = RawRead(str(folder / "ac020.raw"), verbose=False)
    writer = RawWrite(plot_name="AC Analysis", fastacces=False, numtype="complex")
    writer.add_trace(Trace("frequency", raw.get_trace("frequency").get_wave(), whattype="frequency",
                           numerical_type="complex"))
    for copy in copies:
        name = f"i(v{copy.tag})"
        writer.add_trace(Trace(name, -raw.get_trace(name).get_wave()))
    writer.save(str(swapped / "ac020.raw"))
    print("small-signal currents of bias point 20 negated")
    with pytest.raises(FlowError, match="wrong sign") as caught:
        small_signal_capacitances(PLAIN, copies, swapped, 1.8)
    print(caught.value)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_vector"])
def test_damaged_ngspice_output_fails(plain_run, tmp_path, damage):
    folder, copies, _ = plain_run
    damaged = tmp_path / damage
    shutil.copytree(folder, damaged)
    print(f"damage: {damage}")
    for name in ("tran.raw", "ac007.raw"):
        path = damaged / name
        if damage == "missing":
            path.unlink()
        elif damage == "garbled":
            path.write_bytes(path.read_bytes()[:200] + b"\x00garbled")
    if damage == "no_vector":
        copies = copies + [dataclasses.replace(copies[0], tag="absent")]
    with pytest.raises(FlowError) as caught:
        charge_capacitances(PLAIN, copies, damaged, 1.8)
    print(caught.value)
    with pytest.raises(FlowError) as caught:
        small_signal_capacitances(PLAIN, copies, damaged, 1.8)
    print(caught.value)


def test_cells_picked_from_the_set():
    cells, loads = pick_set_cells(["bitcell_load"], DRIVERS)
    assert cells == [] and loads == [BITCELL]
    cells, loads = pick_set_cells(None, DRIVERS)
    assert len(cells) == 3 and loads == [BITCELL]
    with pytest.raises(FlowError, match="unknown cell nocell"):
        pick_set_cells(["bitcell_load", "nocell"], DRIVERS)


# The two methods' limit

@pytest.mark.parametrize("ratio, passes", [(1 + METHOD_LIMIT - 1e-4, True), (1 + METHOD_LIMIT + 1e-4, False),
                                           (1 - METHOD_LIMIT + 1e-4, True), (1 - METHOD_LIMIT - 1e-4, False)])
def test_methods_at_their_limit(ratio, passes):
    print(f"small-signal at {ratio:.4f} of the charge over swing")
    if passes:
        assert abs(compare_methods(0.4e-15, ratio * 0.4e-15, "case")) <= METHOD_LIMIT
    else:
        with pytest.raises(FlowError, match="past 2%"):
            compare_methods(0.4e-15, ratio * 0.4e-15, "case")


def test_methods_check_needs_every_value():
    job = LoadJob(BITCELL, "tt", Path("."))
    job.pins = {"wl0": {"q0": {"rise": 4.3e-16, "fall": 4.3e-16, "small_signal": 4.3e-16}},
                "wl1": {"q0": {"rise": 4.3e-16, "small_signal": 4.3e-16}}}
    with pytest.raises(FlowError, match="wl1 in state q0, fall: no measurement"):
        check_methods(job)
    job.pins["wl1"]["q0"]["fall"] = float("nan")
    with pytest.raises(FlowError, match="past 2%"):
        check_methods(job)
    job.pins["wl1"]["q0"]["fall"] = 4.3e-16
    assert check_methods(job) == 0.0


# Reading the library back

def measured_job():
    job = LoadJob(BITCELL, "tt", Path("."))
    for number, pin in enumerate(BITCELL.pins):
        value = (1 + number) * 1e-16
        job.pins[pin] = {"q0": {"rise": value, "fall": value, "small_signal": value},
                         "q1": {"rise": 0.9 * value, "fall": 1.1 * value, "small_signal": value}}
    return job


def written_library(tmp_path, loads):
    path = tmp_path / "sram_drivers_tt.lib"
    path.write_text(library_text("tt", [], {"bitcell_load": 6.162}, DRIVERS, loads))
    return path


def test_library_reads_back(tmp_path):
    job = measured_job()
    found = pin_capacitances(written_library(tmp_path, [job]))
    print(found)
    assert list(found) == list(BITCELL.pins)
    for pin, value in found.items():
        rise, fall = job.taken()[pin]["rise"], job.taken()[pin]["fall"]
        assert value == pytest.approx(0.5 * (rise + fall), rel=1e-5)


@pytest.mark.parametrize("damage, message", [
    ("no cell", "0 cells bitcell_load"),
    ("no pin", "has 0 pins wl1"),
    ("garbled", "no single numeric capacitance"),
    ("negative", "has capacitance -"),
    ("no unit", "no capacitive_load_unit")])
def test_damaged_library_fails(tmp_path, damage, message):
    text = written_library(tmp_path, [measured_job()]).read_text()
    print(f"damage: {damage}")
    if damage == "no cell":
        text = written_library(tmp_path, []).read_text()
    elif damage == "no pin":
        text = text.replace("pin (wl1)", "pin (wl9)")
    elif damage == "garbled":
        text = text.replace("      capacitance : 0.0004", "      capacitance : 0.00o4", 1)
    elif damage == "negative":
        text = text.replace("      capacitance : 0.0004", "      capacitance : -0.0004", 1)
    elif damage == "no unit":
        text = text.replace("capacitive_load_unit (1, pf);", "")
    path = tmp_path / "damaged.lib"
    path.write_text(text)
    with pytest.raises(FlowError, match=message):
        pin_capacitances(path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_library_reads_back(corner):
    path = Path(__file__).resolve().parents[1] / "lib" / f"sram_drivers_{corner}.lib"
    found = pin_capacitances(path)
    print(f"{path.name}: " + ", ".join(f"{pin} {value * 1e15:.4f} fF" for pin, value in found.items()))
    assert found["bl0"] == found["br0"] and found["bl1"] == found["br1"] and found["wl0"] == found["wl1"]
    assert found["bl0"] < found["bl1"] < found["wl0"] < 1e-15


def test_missing_library_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        pin_capacitances(tmp_path / "absent.lib")


# The bit cell from the macro's layout

@pytest.fixture(scope="module")
def bitcell(kit, tmp_path_factory):
    from farad_window.extraction.magic import magic_version

    folder = tmp_path_factory.mktemp("bitcell")
    print(f"extracting {BITCELL.layout} with Magic and matching it with netgen in {folder}")
    figures = load_netlist(kit, BITCELL, Sources(kit).macro, folder, magic_version())
    return folder, figures


def test_bitcell_netlists(bitcell):
    folder, figures = bitcell
    print({key: value for key, value in figures.items() if key != "pin_fF"})
    assert figures["texts_left_out"] == ["BL0", "BL1", "BR0", "BR1", "GND", "GND", "VDD", "WL0", "WL1"]
    assert figures["netgen_joined"] == "Circuits match uniquely."
    assert figures["netgen_alone"].startswith("Netlists do not match.")
    assert figures["joins"] == {"a_38_n79#": "bl1", "a_400_n79#": "br1"}
    load = read_subckts(folder / "bitcell_load.sp")["bitcell_load"]
    whole = read_subckts(folder / "bitcell_load_whole.sp")["bitcell_load_whole"]
    assert load.ports == whole.ports == ["bl0", "br0", "bl1", "br1", "wl0", "wl1", "vdd", "gnd"]
    assert len(load.instances) == len(whole.instances) == 16
    assert all("ad" in device.params and "ps" in device.params for device in load.instances)
    assert not [capacitor for capacitor in load.capacitors if set(capacitor.nodes) & set(BITCELL.pins)]
    assert len(whole.capacitors) == len(load.capacitors) + figures["left_out"]
    nets = {node for device in load.instances for node in device.nodes}
    assert {"q", "q_bar"} <= nets


def test_duplicate_pin_texts_make_shorted_ports(kit, tmp_path):
    import klayout.db as db

    # Extract the cell as the macro draws it, with its upper-case pin texts
    layout = db.Layout()
    layout.read(str(kit.macro_gds))
    copy = db.Layout()
    copy.dbu = layout.dbu
    copy.create_cell(BITCELL.layout).copy_tree(layout.cell(BITCELL.layout))
    gds = tmp_path / "with_texts.gds"
    copy.write(str(gds))
    run_magic(kit, [BITCELL], tmp_path / "extract", gds=gds)
    with pytest.raises(FlowError, match="Magic made ports .* of one net"):
        check_ports_apart(tmp_path / "extract" / "magic.log", BITCELL)


def test_edge_diffusion_without_its_mirror_fails(bitcell, tmp_path):
    folder, _ = bitcell
    ext = folder / "load" / "extract" / f"{BITCELL.layout}.ext"
    lines = ext.read_text().splitlines()
    # Remove the device that ties bl1's edge diffusion, the mirror of a_38_n79#'s
    kept = [line for line in lines if not (line.startswith("device ") and '"bl1"' in line and " l=16 " in line)]
    assert len(kept) == len(lines) - 1
    broken = tmp_path / ext.name
    broken.write_text("\n".join(kept) + "\n")
    ports = ["bl0", "br0", "bl1", "br1", "wl0", "wl1", "vdd", "gnd"]
    with pytest.raises(FlowError, match="a_38_n79# at .* has 0 mirror devices"):
        edge_joins(broken, ["a_38_n79#", "a_400_n79#"], ports, BITCELL)


def test_two_rows_as_the_array_places_them_leave_no_edge_floating(kit, tmp_path):
    import klayout.db as db

    # Place the cell and the row below it, mirrored about its bottom edge as the array does
    gds = tmp_path / "cell.gds"
    copy_cell(kit, BITCELL, gds)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(BITCELL.layout)
    tile = layout.create_cell("two_rows")
    tile.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
    tile.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, 0, 0)))
    tile.flatten(True)
    layout.write(str(tmp_path / "two_rows.gds"))
    run_magic(kit, [dataclasses.replace(BITCELL, layout="two_rows")], tmp_path / "extract",
              gds=tmp_path / "two_rows.gds")
    found = read_extracted(tmp_path / "extract" / "two_rows.spice", "two_rows")
    floating = floating_diffusions(found, found.ports)
    edge = [device for device in found.devices if device.nodes[1] == "gnd" and device.nodes[0] == "gnd"]
    print(f"floating diffusions {floating}; edge devices on {sorted(device.nodes[2] for device in edge)}")
    assert floating == []
    assert sorted(device.nodes[2] for device in edge) == ["bl1", "bl1", "br1", "br1"]
