"""Characterisation runs in ngspice"""

import dataclasses
import re
from pathlib import Path

import pytest

from farad_window import FlowError
from farad_window.timing.cells import CELLS, Arc
from farad_window.timing.characterise import Job, simulate, timing
from farad_window.kit import open_kit
from farad_window.timing.liberty import pin_caps
from farad_window.timing.netlists import write_netlists
from farad_window.timing.ngspice import run_deck

EPSILON_OX = 3.9 * 8.854e-12   # F/m, silicon dioxide


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def netlists(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    write_netlists(kit, list(CELLS.values()), folder)
    return folder


def model_toxe(kit):
    """Read the gate-oxide thickness of sky130_fd_pr__nfet_01v8 from the kit's models."""
    text = (kit.models.parent / "continuous/models_fet.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b")
    return float(re.search(r"toxe\s*=\s*([0-9.eE+-]+)", text[start:]).group(1))


def test_pin_capacitance_against_gate_area(kit, netlists, tmp_path):
    # Compare charge over swing of pinv_dec_0 with Cox over both drawn gates (7 x 0.15 um each)
    toxe = model_toxe(kit)
    hand = EPSILON_OX / toxe * 2 * (7.0e-6 * 0.15e-6)
    print(f"toxe {toxe * 1e9:.3f} nm, hand value {hand * 1e15:.2f} fF")
    job = Job(CELLS["pinv_dec_0"], "tt", tmp_path, [0.05, 0.2], [0.01, 0.05])
    simulate(kit, job, netlists, 1)
    rise, fall = pin_caps(job, "A")
    print(f"measured rise {rise * 1e15:.2f} fF, fall {fall * 1e15:.2f} fF")
    for value in (rise, fall):
        assert 0.75 * hand < value < 1.3 * hand


def test_failed_ngspice_run_names_deck_and_log(kit, tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nX1 a b no_such_subckt\n.control\ntran 1p 1n\nquit\n.endc\n.end\n")
    with pytest.raises(FlowError) as caught:
        run_deck(deck, kit.spinit)
    print(f"error: {caught.value}")
    assert str(deck) in str(caught.value)
    assert "ngspice.log" in str(caught.value)


def test_output_that_never_switches_has_no_crossing(kit, netlists, tmp_path):
    # Hold B low so the NAND output stays high whatever A does
    nand = CELLS["openram_dp_nand2_dec"]
    stuck = dataclasses.replace(nand, arcs=(Arc("A", "Z", "negative_unate", {"B": "0"}),))
    job = Job(stuck, "tt", tmp_path, [0.05, 0.1], [0.01, 0.02])
    with pytest.raises(FlowError) as caught:
        simulate(kit, job, netlists, 1)
    print(f"error: {caught.value}")
    assert "no falling crossing" in str(caught.value) or "no rising crossing" in str(caught.value)
    assert "sweep.sp point" in str(caught.value)


def test_stop_time_is_off_the_step_grid():
    # Check the ngspice 45 work-round on the point that stopped it
    t1, tstop, step = timing(1.5, 0.0005)
    assert abs(tstop / step - round(tstop / step)) > 0.1
    assert tstop > t1


def test_cell_that_misses_is_left_out(kit, netlists, tmp_path, capsys):
    # Give the inverter a 2 x 2 index over a wide range and one round, which cannot meet the bound
    from farad_window.timing.characterise import characterise
    coarse = dataclasses.replace(CELLS["pinv_dec_0"], slews_ns=(0.005, 1.5), loads_pf=(0.0005, 0.5))
    characterise(kit, [coarse], ["tt"], netlists, tmp_path / "char", tmp_path / "lib",
                 tmp_path / "verilog", jobs=1, rounds=1)
    out = capsys.readouterr().out
    print(out)
    library = (tmp_path / "lib/sram_drivers_tt.lib").read_text()
    assert "cell (pinv_dec_0)" not in library
    assert "sram:liberty:pinv_dec_0/tt/present  left out:" in out
    assert "pinv_dec_0/tt/present" in (tmp_path / "lib/misses.txt").read_text()
    assert not (tmp_path / "verilog/pinv_dec_0.v").exists()
