"""Long net checks"""

import stat
from pathlib import Path

import pytest

from farad_window import FlowError
from farad_window.kit import Kit
from farad_window.runs import net_kind, read_net_list
from farad_window.timing.band import check_band
from farad_window.timing.nets import (ROUND_OFF, TOTAL_LIMIT, Netlist, ResExt, c_only_capacitors, check_devices,
                                      check_found, check_total, drop_duplicate_paths, ext_scale, extract_net,
                                      far_resistance, node_weights, plan_lengths, read_netlist, read_res_ext,
                                      run_magic, spread, whole_instance)

FF = 1e-15
NET = "bl_0_35"
ACCESS = "sky130_fd_pr__special_nfet_latch"
SCALE_LINE = "scale 1000 1 500000"
CELL_BOX = {"name": "bitcell_r3_c35", "cell": "sky130_fd_bd_sram__openram_dp_cell", "box": [0.0, 0.0, 1.2, 1.58]}


def band_gds(path, datatype, text="BL0"):
    """Write a flat band cell with one met1 box and one text on 68/datatype."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("band")
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 10, 0.14))
    cell.shapes(layout.layer(68, datatype)).insert(db.DText(text, db.DTrans(db.DVector(5, 0.07))))
    layout.write(str(path))
    return path


def fake_kit(root):
    """Write a kit folder holding only Magic's set-up and tech files."""
    kit = Kit("sky130A", root)
    folder = root / "sky130A/libs.tech/magic"
    folder.mkdir(parents=True)
    (folder / "sky130A.magicrc").write_text("")
    (folder / "sky130A.tech").write_text("")
    return kit


def fake_magic(path, body):
    # Turn off core files, since the crash case kills the script with SIGSEGV in the test folder
    path.write_text("#!/bin/sh\nulimit -c 0\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def net_work(tmp_path, bad=None):
    """Write a work folder with band.gds and band_c.gds, one of them with a /16 label if named."""
    work = tmp_path / "work"
    work.mkdir()
    for name in ("band.gds", "band_c.gds"):
        band_gds(work / name, 16 if name == bad else 5)
    return work


def manifest():
    return {"net": NET, "label": NET, "label_at": [5.0, 0.07], "label_layer": "met1", "kind": "bit line",
            "labels": {}, "whole_instances": [CELL_BOX]}


def write(path, text):
    path.write_text(text)
    return path


# Band copies

def test_band_with_datatype_16_label_is_refused(tmp_path):
    bad = band_gds(tmp_path / "bad.gds", 16)
    with pytest.raises(FlowError) as caught:
        check_band(bad)
    print(f"nets: 68/16 label -> {caught.value}")
    assert "'BL0'" in str(caught.value) and "68/16" in str(caught.value)

    # Pass the same copy with its text on the label datatype
    good = band_gds(tmp_path / "good.gds", 5)
    check_band(good)
    print("nets: 68/5 label passes")


@pytest.mark.parametrize("bad", ["band.gds", "band_c.gds"])
def test_extract_net_refuses_datatype_16_before_magic(tmp_path, bad):
    work = net_work(tmp_path, bad)
    marker = tmp_path / "magic_called"
    magic = fake_magic(tmp_path / "magic", f"touch {marker}\n")
    with pytest.raises(FlowError, match=r"datatype 16") as caught:
        extract_net(work, manifest(), fake_kit(tmp_path / "pdk"), magic)
    print(f"nets: /16 label in {bad} -> {caught.value}; Magic called: {marker.exists()}")
    assert bad in str(caught.value)
    assert not marker.exists()
    assert not (work / "rc").exists()


# Capacitance total

@pytest.mark.parametrize("offset, passes", [(1e-3, False), (-1e-3, False), (1.001e-3, False), (-1.001e-3, False),
                                            (0.999e-3, True), (-0.999e-3, True)])
def test_total_gate_at_its_limit(offset, passes):
    c_only = 37.5 * FF
    total = c_only + c_only * offset
    error = (total - c_only) / c_only
    print(f"nets: spread {total / FF:.6f} fF against {c_only / FF:.6f} fF, relative error {error:+.7%}, "
          f"expected {'pass' if passes else 'fail'}")

    # Keep the round-off of each case far below the gate's own allowance
    assert abs(error - offset) < 1e-15 < ROUND_OFF
    if passes:
        assert check_total(total, c_only, NET) == pytest.approx(offset, rel=1e-9)
    else:
        with pytest.raises(FlowError, match=rf"net {NET}: .*limit {TOTAL_LIMIT:.1%}") as caught:
            check_total(total, c_only, NET)
        print(f"nets: -> {caught.value}")


@pytest.mark.parametrize("c_only", [0.0, -2 * FF])
def test_total_gate_refuses_no_c_only_capacitance(c_only):
    with pytest.raises(FlowError, match=r"total of the capacitance-only run") as caught:
        check_total(0.0, c_only, NET)
    print(f"nets: C-only {c_only / FF} fF -> {caught.value}")


# Devices

def test_device_with_one_diffusion_terminal_fails(tmp_path):
    devices = [(ACCESS, (0.5, 0.75), ["vssd1_1", "wl_0_3", f"{NET}.t4"])]
    with pytest.raises(FlowError) as caught:
        check_devices(devices, NET, NET, [CELL_BOX], tmp_path / "band.ext")
    print(f"nets: three nodes -> {caught.value}")
    message = str(caught.value)
    assert ACCESS in message and "(0.500, 0.750)" in message and f"net {NET}" in message
    assert "1 diffusion terminal" in message


def test_device_outside_every_whole_cell_fails(tmp_path):
    devices = [(ACCESS, (4.0, 0.75), ["vssd1_1", "wl_0_3", f"{NET}.t4", "a_8_3#"])]
    with pytest.raises(FlowError, match=r"\(4\.000, 0\.750\) um .* no whole-copied cell") as caught:
        check_devices(devices, NET, NET, [CELL_BOX], tmp_path / "band.ext")
    print(f"nets: outside the boxes -> {caught.value}")


def test_device_off_the_net_is_ignored(tmp_path):
    good = (ACCESS, (0.5, 0.75), ["vssd1_1", "wl_0_3", f"{NET}.t4", "a_8_3#"])
    other = (ACCESS, (9.0, 9.0), ["vssd1_1", "wl_0_3", "bl_0_35_1"])
    found = check_devices([other, good], NET, NET, [CELL_BOX], tmp_path / "band.ext")
    print(f"nets: devices on the net {[(model, place) for model, place, _, _ in found]}")
    assert found == [good + (CELL_BOX,)]


def test_no_device_on_the_net_fails(tmp_path):
    other = (ACCESS, (0.5, 0.75), ["vssd1_1", "wl_0_3", "bl_0_36", "a_8_3#"])
    with pytest.raises(FlowError, match=rf"net {NET}: no device on the net") as caught:
        check_devices([other], NET, NET, [CELL_BOX], tmp_path / "band.ext")
    print(f"nets: no device -> {caught.value}")


# Magic's runs

def test_magic_crash_names_the_log_and_the_signal(tmp_path):
    folder = tmp_path / "rc"
    folder.mkdir()
    magic = fake_magic(tmp_path / "magic", "echo 'Extracting band into band.ext:'\nkill -SEGV $$\n")
    with pytest.raises(FlowError) as caught:
        run_magic(magic, fake_kit(tmp_path / "pdk"), folder, NET, "RC")
    print(f"nets: crash -> {caught.value}")
    message = str(caught.value)
    assert str(folder / "magic.log") in message and "signal 11" in message
    assert "Extracting band into band.ext:" in message


# Magic's result files, with extresist's left empty
MAGIC_FILES = """\
: > band.res.ext
printf 'scale 1000 1 500000\\nsubstrate "VSUBS" 0 0 0 0 space\\n' > band.ext
printf 'R0 bl_0_35.n0 bl_0_35.n1 120.5\\nC0 bl_0_35.n0 VSUBS 1f\\n' > band_rc.spice
printf 'C0 bl_0_35 VSUBS 2f\\n' > band_c.spice
"""


def test_empty_extresist_result_fails_naming_it_and_the_log(tmp_path):
    work = net_work(tmp_path)
    magic = fake_magic(tmp_path / "magic", "echo 'extresist all'\n" + MAGIC_FILES)
    with pytest.raises(FlowError) as caught:
        extract_net(work, manifest(), fake_kit(tmp_path / "pdk"), magic)
    print(f"nets: empty band.res.ext -> {caught.value}")
    message = str(caught.value)
    assert f"extresist's result {work / 'rc/band.res.ext'} is missing or empty" in message
    assert str(work / "rc/magic.log") in message


def test_extresist_result_without_nodes_fails(tmp_path):
    work = net_work(tmp_path)
    magic = fake_magic(tmp_path / "magic", MAGIC_FILES + f"echo '{SCALE_LINE}' > band.res.ext\n")
    with pytest.raises(FlowError) as caught:
        extract_net(work, manifest(), fake_kit(tmp_path / "pdk"), magic)
    print(f"nets: band.res.ext with no rnode -> {caught.value}")
    message = str(caught.value)
    assert f"extresist wrote no node in {work / 'rc/band.res.ext'}" in message
    assert str(work / "rc/magic.log") in message


def test_magic_error_line_fails(tmp_path):
    work = net_work(tmp_path)
    magic = fake_magic(tmp_path / "magic", "echo 'Error while reading cell \"band\"'\n" + MAGIC_FILES)
    with pytest.raises(FlowError) as caught:
        extract_net(work, manifest(), fake_kit(tmp_path / "pdk"), magic)
    print(f"nets: error line -> {caught.value}")
    message = str(caught.value)
    assert "RC run reported 'Error while reading cell \"band\"'" in message
    assert str(work / "rc/magic.log") in message
    assert not (work / "c").exists()


# Finding the net

def test_net_not_found_names_its_place_and_layer(tmp_path):
    netlist = Netlist(resistors=[("bl_0_35_1.n0", "bl_0_35_1.n1", 10.0)],
                      devices=[("X0", ["bl_0_36", "wl_0_3", "a_8_3#", "vssd1_1"], ACCESS, "band_rc.spice:3")],
                      capacitors=[("bl_0_35_1", "VSUBS", 1 * FF)])
    spice = tmp_path / "band_rc.spice"
    with pytest.raises(FlowError) as caught:
        check_found(netlist, NET, NET, [12.3456, 7.0], "met1", spice)
    print(f"nets: not found -> {caught.value}")
    assert f"net {NET} not found at (12.346, 7.000) um on met1" in str(caught.value)
    assert str(spice) in str(caught.value)

    # Find it once a resistor node of the net is in
    netlist.resistors.append((f"{NET}.n0", f"{NET}.t1", 10.0))
    check_found(netlist, NET, NET, [12.3456, 7.0], "met1", spice)
    print(f"nets: found through {NET}.n0")


# Capacitance over the nodes

def test_spread_follows_the_weights():
    shares = spread({"a": 1.0, "b": 2.0, "c": 1.0}, 8 * FF)
    print(f"nets: 8 fF over 1:2:1 -> {({node: round(value / FF, 9) for node, value in shares.items()})} fF")
    assert shares == pytest.approx({"a": 2 * FF, "b": 4 * FF, "c": 2 * FF}, rel=1e-12, abs=0)


CHAIN = [("a", "b", 10.0), ("b", "c", 20.0)]
PLACES = {"a": (0.0, 0.0), "b": (3.0, 0.0), "c": (3.0, 4.0)}


def test_weights_from_extresist_when_none_is_negative():
    res_ext = ResExt(weights={"a": 1 * FF, "b": 0.0, "c": 3 * FF}, places=PLACES)
    weights, source, reason = node_weights(["a", "b", "c"], res_ext, CHAIN)
    print(f"nets: weights {weights} from {source}")
    assert source == "extresist" and reason == ""
    assert weights == {"a": 1 * FF, "b": 0.0, "c": 3 * FF}


def test_weights_fall_back_to_plan_lengths():
    res_ext = ResExt(weights={"a": -5 * FF, "b": 2 * FF, "c": 4 * FF}, places=PLACES)
    weights, source, reason = node_weights(["a", "b", "c"], res_ext, CHAIN)
    print(f"nets: weights {weights} from {source} ({reason})")
    assert source == "plan length"
    assert weights == pytest.approx({"a": 1.5, "b": 3.5, "c": 2.0})
    assert "node a" in reason and "-5.000 fF" in reason


def test_weights_fail_with_no_capacitance_and_no_length():
    res_ext = ResExt(weights={"a": 0.0, "b": 0.0, "c": 0.0}, places={node: (1.0, 2.0) for node in "abc"})
    with pytest.raises(FlowError, match=r"no capacitance, and its resistors have no length") as caught:
        node_weights(["a", "b", "c"], res_ext, CHAIN)
    print(f"nets: zero weights -> {caught.value}")


def test_plan_length_of_a_node_without_place_fails():
    with pytest.raises(FlowError, match=r"node c has no place") as caught:
        plan_lengths(CHAIN, {"a": (0.0, 0.0), "b": (3.0, 0.0)})
    print(f"nets: no place -> {caught.value}")


# Resistance to the far sink

def test_far_resistance_of_a_chain():
    ohms, sink = far_resistance([("drv", "s1", 100.0), ("s1", "s2", 50.0)], ["drv"], ["s1", "s2"])
    print(f"nets: chain -> {ohms:.6f} ohm at {sink}, expected 150 ohm at s2")
    assert sink == "s2" and ohms == pytest.approx(150.0, rel=1e-12)

    # Give the same answer with the sinks and resistors in the other order
    ohms, sink = far_resistance([("s2", "s1", 50.0), ("s1", "drv", 100.0)], ["drv"], ["s2", "s1"])
    print(f"nets: chain reversed -> {ohms:.6f} ohm at {sink}")
    assert sink == "s2" and ohms == pytest.approx(150.0, rel=1e-12)


def test_far_resistance_joins_the_driver_terminals():
    resistors = [("d1", "d2", 1000.0), ("d2", "s1", 100.0)]
    ohms, sink = far_resistance(resistors, ["d1", "d2"], ["s1"])
    print(f"nets: two driver terminals -> {ohms:.6f} ohm at {sink}, expected 100 ohm")
    assert sink == "s1" and ohms == pytest.approx(100.0, rel=1e-12)


def test_far_resistance_of_two_parallel_resistors():
    ohms, sink = far_resistance([("drv", "s1", 100.0), ("s1", "drv", 100.0)], ["drv"], ["s1"])
    print(f"nets: loop -> {ohms:.6f} ohm, expected 50 ohm")
    assert ohms == pytest.approx(50.0, rel=1e-12)


def test_far_resistance_of_an_unconnected_sink_fails():
    resistors = [("drv", "s1", 100.0), ("x", "s2", 50.0)]
    with pytest.raises(FlowError, match=r"not connected") as caught:
        far_resistance(resistors, ["drv"], ["s1", "s2"])
    print(f"nets: unconnected sink -> {caught.value}")


def test_far_resistance_of_a_sink_on_an_unconnected_loop_fails():
    resistors = [("drv", "s1", 100.0), ("x", "y", 100.0), ("y", "s2", 50.0), ("s2", "x", 30.0)]
    with pytest.raises(FlowError, match=r"not connected") as caught:
        found = far_resistance(resistors, ["drv"], ["s1", "s2"])
        print(f"nets: sink on an unconnected loop -> {found}, expected a failure")
    print(f"nets: sink on an unconnected loop -> {caught.value}")


# Magic's files

def test_garbled_rnode_line_names_file_and_line(tmp_path):
    path = write(tmp_path / "band.res.ext", f"{SCALE_LINE}\nrnode \"{NET}.n0\" 0 865.116 50248 14758 0\n"
                                            f"rnode \"{NET}.n1\" 0 many 50482 15547 0\n")
    with pytest.raises(FlowError) as caught:
        read_res_ext(path)
    print(f"nets: garbled rnode -> {caught.value}")
    assert f"{path}:3: cannot read" in str(caught.value)


def test_scale_line_sets_length_and_capacitance_units(tmp_path):
    path = write(tmp_path / "band.res.ext", f"{SCALE_LINE}\nrnode \"{NET}.n0\" 0 865 200 400 0\n")
    length, capacitance = ext_scale(path)
    found = read_res_ext(path)
    print(f"nets: {SCALE_LINE} -> {length} um and {capacitance} F a unit; node {found.weights}, {found.places}")
    assert length == pytest.approx(0.005, rel=1e-12)
    assert capacitance == pytest.approx(1e-18, rel=1e-12, abs=0)
    assert found.weights[f"{NET}.n0"] == pytest.approx(865e-18, rel=1e-12, abs=0)
    assert found.places[f"{NET}.n0"] == pytest.approx((1.0, 2.0), rel=1e-12)


def test_netlist_line_of_another_kind_fails(tmp_path):
    path = write(tmp_path / "band_rc.spice", "* NGSPICE file created from band.ext\n.subckt band a b\n"
                                             "R0 a b 12.5\nV1 a 0 1.8\n.ends band\n")
    with pytest.raises(FlowError) as caught:
        read_netlist(path)
    print(f"nets: V line -> {caught.value}")
    assert f"{path}:4: not a resistor, capacitor or device line: 'V1 a 0 1.8'" in str(caught.value)


def test_netlist_passes_subcircuit_lines(tmp_path):
    path = write(tmp_path / "band_rc.spice", ".subckt band a b\nR0 a b 12.5\nC0 a VSUBS 0.25f\n"
                                             f"X0 a g b VSUBS {ACCESS} w=0.21 l=0.15\n.ends band\n.end\n")
    found = read_netlist(path)
    print(f"nets: read {found}")
    assert found.resistors == [("a", "b", 12.5)]
    assert found.capacitors == [("a", "VSUBS", pytest.approx(0.25 * FF, rel=1e-6, abs=0))]
    assert [(name, nodes, model) for name, nodes, model, _ in found.devices] == [("X0", ["a", "g", "b", "VSUBS"],
                                                                                  ACCESS)]


# Study net lists

GOOD_NETS = {"margin": 2.5, "word_lines": ["wl_0_10", "wl_1_3"], "bit_lines": ["bl_0_35", "br_1_4"],
             "sense_outputs": ["dout0[15]", "dout1[2]"], "held_out": ["wl_0_10", "bl_0_35", "dout0[15]"]}


def test_good_net_list_round_trips():
    found = read_net_list(GOOD_NETS, "study s.toml")
    print(f"nets: read {found}")
    assert found["margin"] == 2.5
    assert [(net["name"], net["kind"], net["index"], net["held_out"]) for net in found["nets"]] == [
        ("wl_0_10", "word line", 10, True), ("wl_1_3", "word line", 3, False),
        ("bl_0_35", "bit line", 35, True), ("br_1_4", "bit line", 4, False),
        ("dout0[15]", "sense output", 15, True), ("dout1[2]", "sense output", 2, False)]

    # Rebuild the table from what was read and read it again
    keys = {"word line": "word_lines", "bit line": "bit_lines", "sense output": "sense_outputs"}
    table = {"margin": found["margin"], "held_out": [net["name"] for net in found["nets"] if net["held_out"]]}
    for net in found["nets"]:
        table.setdefault(keys[net["kind"]], []).append(net["name"])
    assert table == GOOD_NETS
    assert read_net_list(table, "study s.toml") == found


@pytest.mark.parametrize("change, pattern", [
    ({"word_lines": ["wl_0_10", "wl_1_3", "wl_1_0"]}, r"wl_1_0 has index 0, a multiple of 5"),
    ({"bit_lines": ["bl_0_35", "br_1_20"]}, r"br_1_20 has index 20, a multiple of 5"),
    ({"sense_outputs": ["dout0[15]", "dout1[5]"]}, r"dout1\[5\] has index 5, a multiple of 5"),
    ({"held_out": ["wl_0_10", "bl_0_35", "dout0[15]", "wl_1_3"]}, r"wl_1_3 is listed in nets.held_out, but its index 3"),
    ({"held_out": ["wl_0_10", "bl_0_35", "dout0[15]", "bl_0_40"]}, r"held_out names bl_0_40, which no list"),
    ({"word_lines": ["wl_0_10", "wl_1_3", "br_1_4"]}, r"br_1_4 in nets.word_lines is a bit line"),
    ({"bit_lines": ["bl_0_35", "br_1_4", "bl_0_35"]}, r"nets lists bl_0_35 twice"),
    ({"nets": ["wl_0_7"]}, r"unknown key nets in nets"),
    ({"margin": 0}, r"nets.margin must be a length"),
], ids=["row", "column", "bit", "marked", "stranger", "bit_line_as_word_line", "twice", "unknown_key", "margin"])
def test_bad_net_list_fails(change, pattern):
    with pytest.raises(FlowError, match=pattern) as caught:
        read_net_list(GOOD_NETS | change, "study s.toml")
    print(f"nets: {change} -> {caught.value}")


def test_net_kind_of_an_unknown_name_fails():
    with pytest.raises(FlowError, match=r"'nokit_9' is no word line") as caught:
        net_kind("nokit_9")
    print(f"nets: nokit_9 -> {caught.value}")


def test_net_kind_of_a_name_with_a_newline_fails():
    with pytest.raises(FlowError, match=r"is no word line") as caught:
        found = net_kind("wl_0_10\n")
        print(f"nets: 'wl_0_10\\n' -> {found}, expected a failure")
    print(f"nets: 'wl_0_10\\n' -> {caught.value}")


# Whole-copied cells

def test_overlapping_boxes_go_to_the_nearer_centre():
    lower = {"name": "bitcell_r3_c35", "cell": "cell", "box": [0.0, 0.0, 1.2, 1.58]}
    upper = {"name": "bitcell_r4_c35", "cell": "cell", "box": [0.0, 1.4, 1.2, 2.98]}
    # Take two places inside both boxes, each nearer one centre
    for instances in ([lower, upper], [upper, lower]):
        near_lower = whole_instance((0.6, 1.45), instances)
        near_upper = whole_instance((0.6, 1.55), instances)
        print(f"nets: order {[item['name'] for item in instances]} -> {near_lower['name']}, {near_upper['name']}")
        assert near_lower is lower and near_upper is upper


# Capacitance-only capacitors

def test_c_only_capacitors_by_other_net():
    netlist = Netlist(capacitors=[
        (NET, "VSUBS", 1.0 * FF), ("w_49796_14325#", NET, 0.5 * FF),
        (NET, "br_0_35_1", 3.0 * FF), ("br_0_35_2", NET, 0.25 * FF),
        (NET, "a_50111_32659#", 0.125 * FF), ("wl_0_7", "br_0_35_1", 9.0 * FF)])
    names = {"br_0_35_1": {"net": "br_0_35", "from": "array"}, "br_0_35_2": {"net": "br_0_35", "from": "array"},
             "wl_0_7": {"net": "wl_0_7", "from": "array"}}
    found = c_only_capacitors(netlist, NET, "VSUBS", {"w_49796_14325#": "pw", "br_0_35_1": "m1"}, names)
    print(f"nets: C-only capacitors {[(other, kind, round(value / FF, 6)) for other, kind, value in found]} fF")
    assert [(other, kind) for other, kind, _ in found] == [("br_0_35", "coupling"), ("substrate", "substrate"),
                                                           ("unnamed", "coupling")]
    assert [value for *_, value in found] == pytest.approx([3.25 * FF, 1.5 * FF, 0.125 * FF], rel=1e-12, abs=0)


def test_c_only_capacitor_to_itself_fails():
    netlist = Netlist(capacitors=[(NET, "VSUBS", 1.0 * FF), (NET, NET, 0.5 * FF)])
    with pytest.raises(FlowError, match=rf"capacitor from {NET} to itself") as caught:
        c_only_capacitors(netlist, NET, "VSUBS", {}, {})
    print(f"nets: self capacitor -> {caught.value}")


def test_unknown_res_ext_line_fails(tmp_path):
    path = write(tmp_path / "band.res.ext", f"{SCALE_LINE}\nrnode \"{NET}.n0\" 0 865.116 50248 14758 0\n"
                                            f"rnodes \"{NET}.n1\" 0 12.5 50482 15547 0\n")
    with pytest.raises(FlowError) as caught:
        read_res_ext(path)
    print(f"nets: unknown line -> {caught.value}")
    assert f"{path}:3: unknown line" in str(caught.value)


# Duplicate paths

def star_and_chain(count=6, legit=False):
    """Return a line of count segments of 1 ohm from root, with extresist's star from root to every node."""
    chain = [("root" if k == 0 else f"n{k - 1}", f"n{k}", 1.0) for k in range(count)]
    star = [("root", f"n{k}", 1.0 * (k + 1) * 0.8) for k in range(1, count)]
    branch = [("root", "stub", 350.0), ("stub", "drv", 600.0)] if legit else []
    return chain + star + branch


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_star_beside_a_chain_is_dropped(order):
    resistors = star_and_chain(legit=True)
    if order == "reversed":
        resistors = [(second, first, ohms) for first, second, ohms in reversed(resistors)]
    kept, hubs = drop_duplicate_paths(resistors)
    ohms, sink = far_resistance(kept, ["drv"], ["n5"])
    print(f"nets: star beside a chain ({order}) -> kept {len(kept)} of {len(resistors)}, hubs {hubs}, "
          f"{ohms:.3f} ohm to {sink}, expected 956 ohm through the stub and the chain")
    assert len(kept) == 8 and hubs[0][:2] == ("root", 5)
    assert ohms == pytest.approx(956.0, rel=1e-12, abs=0)
    assert hubs[0][2] == pytest.approx(0.25, rel=1e-12, abs=0)


def test_junction_of_branches_is_kept():
    resistors = [("hub", f"leaf{k}", 10.0 + k) for k in range(6)]
    kept, hubs = drop_duplicate_paths(resistors)
    print(f"nets: junction of six branches -> kept {len(kept)}, hubs {hubs}")
    assert kept == resistors and hubs == []


def test_hub_with_two_branches_and_a_star_is_kept():
    # Two branches without another path make the pattern something other than extresist's star
    resistors = star_and_chain() + [("root", "a", 5.0), ("root", "b", 6.0)]
    kept, hubs = drop_duplicate_paths(resistors)
    print(f"nets: star with two lone branches -> kept {len(kept)} of {len(resistors)}, hubs {hubs}")
    assert kept == resistors and hubs == []


@pytest.mark.parametrize("study", ["studies/ci.toml", "studies/default.toml"])
def test_study_files_name_their_nets(study):
    from farad_window.runs import read_study

    nets = read_study(Path(study))["nets"]["nets"]
    kinds = {kind: sum(net["kind"] == kind for net in nets) for kind in ("word line", "bit line", "sense output")}
    held = [net["name"] for net in nets if net["held_out"]]
    print(f"{study}: {kinds}, held out {held}")
    assert all(net["index"] % 5 == 0 for net in nets if net["held_out"])
    if study.endswith("ci.toml"):
        assert kinds == {"word line": 1, "bit line": 1, "sense output": 0}
    else:
        assert kinds["word line"] >= 6 and kinds["bit line"] >= 6 and kinds["sense output"] >= 4
