"""SPICE reader tests"""

import pytest

from farad_window import FlowError
from farad_window.spice import format_subckt, parse_value, read_subckts

GOOD = """\
* two-stage buffer
.subckt buf A Z vdd gnd
Xp1 mid A vdd vdd sky130_fd_pr__pfet_01v8
+ w=1.12 l=0.15
+ m=2
Xn1 mid A gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.74 ; first stage
Xp2 Z mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
Xn2 Z mid gnd gnd sky130_fd_pr__nfet_01v8 w=1.48 l=0.15
.ends buf
.end
"""

# Map each bad file to the line that must be named
BAD = {
    "q_line": (".subckt a A Z\nQ1 Z A gnd npn\n.ends\n", 2),
    "empty_parameter": (".subckt a A Z\nX1 Z A gnd gnd nfet w= l=0.15\n.ends\n", 2),
    "too_few_fields": (".subckt a A Z\nX1 nfet\n.ends\n", 2),
    "ends_alone": ("* nothing open\n\n.ends\n", 3),
    "no_ends": ("* open and never closed\n.subckt a A Z\nX1 Z A gnd gnd nfet\n", 2),
    "continuation_first": ("+ w=1.12\n.subckt a A Z\n.ends\n", 1),
    "capacitor_without_value": (".subckt a A Z\nCw0 A Z\n.ends\n", 2),
    "capacitor_outside": ("Cw0 A Z 1e-17\n", 1),
}


def write(tmp_path, name, text):
    path = tmp_path / f"{name}.sp"
    path.write_text(text)
    return path


@pytest.mark.parametrize("case", sorted(BAD))
def test_garbled_line_names_file_and_line(tmp_path, case):
    text, line = BAD[case]
    path = write(tmp_path, case, text)
    with pytest.raises(FlowError) as caught:
        read_subckts(path)
    print(f"spice: {case} -> {caught.value}")
    assert f"{path}:{line}:" in str(caught.value)


def test_good_file_joins_continuations(tmp_path):
    path = write(tmp_path, "buf", GOOD)
    found = read_subckts(path)
    print(f"spice: read {', '.join(found)} from {path}")
    buf = found["buf"]
    assert buf.ports == ["A", "Z", "vdd", "gnd"]
    assert [inst.name for inst in buf.instances] == ["Xp1", "Xn1", "Xp2", "Xn2"]

    # Check the joined instance and its source line
    first = buf.instances[0]
    assert first.nodes == ["mid", "A", "vdd", "vdd"]
    assert first.target == "sky130_fd_pr__pfet_01v8"
    assert first.where == f"{path}:3"

    # Check parameter order as written, on joined and single lines
    assert list(first.params.items()) == [("w", "1.12"), ("l", "0.15"), ("m", "2")]
    assert list(buf.instances[1].params.items()) == [("l", "0.15"), ("w", "0.74")]


def test_good_file_writes_back_in_order(tmp_path):
    buf = read_subckts(write(tmp_path, "buf", GOOD))["buf"]
    text = format_subckt(buf, "buf_copy")
    print(f"spice: wrote back {len(text.splitlines())} lines")
    lines = text.splitlines()
    assert lines[0] == ".subckt buf_copy A Z vdd gnd"
    assert lines[1] == "Xp1 mid A vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 m=2"
    assert lines[2] == "Xn1 mid A gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.74"
    assert lines[-1] == ".ends buf_copy"


def test_comment_on_continuation_line_is_dropped(tmp_path):
    path = write(tmp_path, "note", ".subckt a A Z gnd\nX1 Z A gnd gnd nfet\n+ w=0.74 ; width\n.ends\n")
    inst = read_subckts(path)["a"].instances[0]
    print(f"spice: continuation comment -> {inst.params}")
    assert inst.params == {"w": "0.74"}


@pytest.mark.parametrize("text, value", [
    ("1.12", 1.12),
    ("7.0u", 7.0e-6),
    ("1.12e+06u", 1.12),
    ("150000u", 0.15),
    ("2meg", 2.0e6),
])
def test_parse_value_reads(text, value):
    result = parse_value(text, "here")
    print(f"spice: {text} -> {result!r}")
    assert result == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["1.2.3", "5q"])
def test_parse_value_rejects(text):
    with pytest.raises(FlowError) as caught:
        parse_value(text, "deck.sp:7")
    print(f"spice: {text} -> {caught.value}")
    assert "deck.sp:7" in str(caught.value)
    assert text in str(caught.value)


def test_extracted_capacitors_read_and_write_back(tmp_path):
    # Read a netlist as signoff extract writes it, with Magic's wiring capacitors
    path = write(tmp_path, "inv", ".subckt inv A VGND VPWR Y\n"
                 "X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                 "X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                 "Cw0 A Y 8.939e-17\n.ends inv\n")
    inv = read_subckts(path)["inv"]
    print(format_subckt(inv))
    assert inv.ports == ["A", "VGND", "VPWR", "Y"]
    assert [(c.name, c.nodes, c.value) for c in inv.capacitors] == [("Cw0", ["A", "Y"], "8.939e-17")]
    assert format_subckt(inv).splitlines()[-2] == "Cw0 A Y 8.939e-17"
