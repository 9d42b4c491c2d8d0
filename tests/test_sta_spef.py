"""OpenSTA's SPEF read"""

import re
import stat
from pathlib import Path

import pytest

from farad_window import FlowError
from farad_window.timing.sta import LogReader, read_spef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sta"
LIBRARY = ROOT / "lib/sram_drivers_tt.lib"
VERILOG = CASES / "one_load.v"
TOP = "one_load"
NET = "near"
TOLERANCE = 1e-3
SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12}
LIBERTY_UNITS = {"ff": 1e-15, "pf": 1e-12}
EDGE_CASES = [("max", "rise"), ("max", "fall"), ("min", "rise"), ("min", "fall")]
R_NET_MISS = ("OpenSTA 3.1.0 files an R_NET's pi model under the rising edge of max delays only, so a falling "
              "driver or a min delay sees the load's pin capacitance alone")


def spef_block(path: Path, kind: str, net: str) -> list[str]:
    """Return the lines of one *D_NET or *R_NET, without its first and last line."""
    lines = path.read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.split()[:2] == [kind, net])
    end = next(number for number in range(start, len(lines)) if lines[number].strip() == "*END")
    return lines[start + 1:end]


def spef_farads(path: Path) -> float:
    scale, unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", path.read_text(), re.MULTILINE).groups()
    return float(scale) * SPEF_UNITS[unit.upper()]


def wire_capacitance(path: Path, net: str) -> float:
    """Sum the *CAP section of a *D_NET."""
    block = spef_block(path, "*D_NET", net)
    section, total = None, 0.0
    for line in block:
        if line.startswith("*"):
            section = line.split()[0]
        elif section == "*CAP" and line.strip():
            total += float(line.split()[-1])
    return total * spef_farads(path)


def pi_capacitance(path: Path, net: str) -> float:
    """Add C2 and C1 of an *R_NET's pi model."""
    line = next(line for line in spef_block(path, "*R_NET", net) if line.startswith("*C2_R1_C1"))
    _, near, _, far = line.split()
    return (float(near) + float(far)) * spef_farads(path)


def load_pin(path: Path, kind: str, net: str) -> tuple[str, str]:
    """Return the instance and pin of the net's one load: an input pin of a *D_NET or the *RC pin of an *R_NET."""
    block = spef_block(path, kind, net)
    if kind == "*D_NET":
        pins = [line.split()[1] for line in block if line.startswith("*I ") and line.split()[2] == "I"]
    else:
        pins = [line.split()[1] for line in block if line.startswith("*RC ")]
    assert len(pins) == 1, f"{path}: {net} has {len(pins)} load pins"
    instance, pin = pins[0].split(":")
    return instance, pin


def pin_capacitance(instance: str, pin: str, edge: str) -> float:
    """Look up the load pin's capacitance for an edge in the library, through the Verilog's cell."""
    cell = re.search(rf"^\s*(\w+)\s+{instance}\s*\(", VERILOG.read_text(), re.MULTILINE)[1]
    text = LIBRARY.read_text()
    unit = re.search(r"capacitive_load_unit\s*\(\s*(\S+)\s*,\s*(\w+)\s*\)", text)
    body = text[text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin ({pin})"):]
    body = body[:body.index("}")]
    value = re.search(rf"^\s*{edge}_capacitance\s*:\s*(\S+);", body, re.MULTILINE)[1]
    return float(value) * float(unit[1]) * LIBERTY_UNITS[unit[2].lower()]


def run(folder: Path, spef: Path, **options) -> dict:
    print(f"sta: reading {spef.name} onto {VERILOG.name} in {folder}")
    return read_spef([LIBRARY], VERILOG, TOP, spef, folder, [NET], **options)


@pytest.fixture(scope="module")
def d_net(tmp_path_factory):
    return run(tmp_path_factory.mktemp("d_net"), CASES / "one_load_d_net.spef")


@pytest.fixture(scope="module")
def r_net(tmp_path_factory):
    return run(tmp_path_factory.mktemp("r_net"), CASES / "one_load_r_net.spef")


# Loads at the driver

@pytest.mark.parametrize("min_max, edge", EDGE_CASES, ids=[f"{m}-{e}" for m, e in EDGE_CASES])
def test_d_net_load_adds_the_pin_capacitance(d_net, min_max, edge):
    spef = CASES / "one_load_d_net.spef"
    wire = wire_capacitance(spef, NET)
    instance, pin = load_pin(spef, "*D_NET", NET)
    pin_cap = pin_capacitance(instance, pin, edge)
    seen = d_net["nets"][NET][min_max][edge]
    print(f"sta: OpenSTA {d_net['version']}, D_NET {NET} {min_max} {edge} at {d_net['nets'][NET]['driver']}: "
          f"{seen * 1e15:.5f} fF seen, wire {wire * 1e15:.5f} fF, {instance}/{pin} {edge}_capacitance "
          f"{pin_cap * 1e15:.5f} fF")
    assert seen == pytest.approx(wire + pin_cap, rel=TOLERANCE, abs=0)


@pytest.mark.parametrize("min_max, edge", [
    pytest.param(min_max, edge, marks=() if (min_max, edge) == ("max", "rise")
                 else pytest.mark.xfail(strict=True, reason=R_NET_MISS))
    for min_max, edge in EDGE_CASES], ids=[f"{m}-{e}" for m, e in EDGE_CASES])
def test_r_net_pi_model_is_the_whole_load(r_net, min_max, edge):
    spef = CASES / "one_load_r_net.spef"
    pi = pi_capacitance(spef, NET)
    instance, pin = load_pin(spef, "*R_NET", NET)
    pin_cap = pin_capacitance(instance, pin, edge)
    seen = r_net["nets"][NET][min_max][edge]
    print(f"sta: OpenSTA {r_net['version']}, R_NET {NET} {min_max} {edge} at {r_net['nets'][NET]['driver']}: "
          f"{seen * 1e15:.5f} fF seen, C2 + C1 {pi * 1e15:.5f} fF, {instance}/{pin} {edge}_capacitance "
          f"{pin_cap * 1e15:.5f} fF")
    assert seen == pytest.approx(pi, rel=TOLERANCE, abs=0)


# Failures

def test_garbled_spef_line_fails_naming_the_log(tmp_path):
    with pytest.raises(FlowError) as caught:
        run(tmp_path, CASES / "one_load_garbled.spef")
    print(f"sta: garbled line -> {caught.value}")
    assert str(tmp_path / "sta.log") in str(caught.value) and "syntax error" in str(caught.value)


def test_pin_missing_from_the_verilog_fails(tmp_path):
    with pytest.raises(FlowError) as caught:
        run(tmp_path, CASES / "one_load_no_such_pin.spef")
    print(f"sta: pin not in the Verilog -> {caught.value}")
    assert "Warning" in str(caught.value) and "load:C" in str(caught.value)


def test_unannotated_net_fails(tmp_path):
    with pytest.raises(FlowError) as caught:
        run(tmp_path, CASES / "one_load_out_left_off.spef")
    print(f"sta: net out left off -> {caught.value}")
    assert "unannotated" in str(caught.value) and "load/Z" in str(caught.value)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(FlowError) as caught:
        run(tmp_path, CASES / "one_load_absent.spef")
    print(f"sta: missing SPEF -> {caught.value}")
    assert "one_load_absent.spef" in str(caught.value)


def test_missing_sta_binary_fails(tmp_path):
    with pytest.raises(FlowError) as caught:
        run(tmp_path, CASES / "one_load_d_net.spef", executable="sta-not-installed")
    print(f"sta: missing binary -> {caught.value}")
    assert "sta-not-installed" in str(caught.value)


def test_name_that_braces_cannot_hold_fails(tmp_path):
    with pytest.raises(FlowError) as caught:
        read_spef([LIBRARY], VERILOG, TOP, CASES / "one_load_d_net.spef", tmp_path, ["near}"])
    print(f"sta: net name with a brace -> {caught.value}")
    assert "near}" in str(caught.value) and not (tmp_path / "sta.log").exists()


def test_time_out_fails(tmp_path):
    # Replace sta by the sleep itself, so that the kill at the time-out leaves no child behind
    fake = tmp_path / "sta"
    fake.write_text("#!/bin/sh\nexec sleep 30\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    with pytest.raises(FlowError) as caught:
        run(tmp_path / "run", CASES / "one_load_d_net.spef", executable=str(fake), time_limit=1)
    print(f"sta: time-out -> {caught.value}")
    assert "did not finish" in str(caught.value)


@pytest.mark.parametrize("change", ["stray line", "cut short", "no row"])
def test_log_reader_refuses_what_it_cannot_place(d_net, tmp_path, change):
    lines = Path(d_net["log"]).read_text().splitlines()
    if change == "stray line":
        lines.insert(lines.index("read_spef: annotation") + 1, "Parasitics read from somewhere else")
    elif change == "cut short":
        lines = lines[:lines.index("read_spef: done")]
    else:
        lines = [line for line in lines if "drive/Z (" not in line]
    log = tmp_path / "sta.log"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(FlowError) as caught:
        LogReader(log, [NET]).read()
    print(f"sta: log with {change} -> {caught.value}")
    assert str(log) in str(caught.value)
