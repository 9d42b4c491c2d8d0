"""Characterisation runs in ngspice"""

import dataclasses
import json
import re
from pathlib import Path

import pytest

from farad_window import FlowError
from farad_window.timing.cells import CELLS, Arc
from farad_window.timing.characterise import Job, measure_settle, probe, run_points, simulate
from farad_window.kit import open_kit
from farad_window.timing.liberty import pin_caps
from farad_window.timing.netlists import write_netlists
from farad_window.timing.ngspice import run_deck
from farad_window.timing.window import (SETTLE_FILE, T0_S, SettleFit, probe_timing, ramp_s,
                                        read_settle, timing, write_settle)

EPSILON_OX = 3.9 * 8.854e-12   # F/m, silicon dioxide


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def netlists(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    write_netlists(kit, list(CELLS.values()), folder)
    return folder


@pytest.fixture(scope="module")
def probed(kit, netlists, tmp_path_factory):
    job = Job(CELLS["pinv_dec_0"], "tt", tmp_path_factory.mktemp("probed"), [0.02, 0.4],
              [0.0005, 0.3])
    job.fit = probe(kit, job, netlists / f"{job.cell.name}.sp")
    return job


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
    # Check the ngspice 45 work-round on the slew that stopped it, with a window of whole steps
    for plan in (timing(1.5, 5e-9), probe_timing(1.5, 0.0005)):
        print(f"tstop {plan.tstop:.6e} s, step {plan.step:.4e} s")
        assert abs(plan.tstop / plan.step - round(plan.tstop / plan.step)) > 0.1


HALF_WINDOW_MISS = ("listed miss, signoff/pending farad-window:char:half_window: at half its settle time the output "
                    "has not reached its 80% level, so the crossing check stops the point before the settle check")


@pytest.mark.parametrize("cut", [pytest.param(0.5, marks=pytest.mark.xfail(strict=True, reason=HALF_WINDOW_MISS)),
                                 0.9], ids=["half", "nine_tenths"])
def test_window_cut_short_fails_the_settle_check(kit, netlists, probed, tmp_path, cut):
    # Give a probe point a share of its settle time as window
    point = (0.02, 0.3)
    settle = probed.fit.settle(*point)
    print(f"settle {settle * 1e12:.1f} ps, ramp {ramp_s(point[0]) * 1e12:.1f} ps, "
          f"window cut to {cut:.0%}")
    with pytest.raises(FlowError) as caught:
        run_points(kit, probed, netlists / "pinv_dec_0.sp", [point], [timing(point[0], cut * settle)], tmp_path)
    print(f"error: {caught.value}")
    assert "not settled" in str(caught.value)


def test_sized_window_passes_the_settle_check(kit, netlists, probed, tmp_path):
    point = (0.02, 0.3)
    plan = probed.fit.timing(*point)
    print(f"window {(plan.tstop - T0_S) * 1e12:.1f} ps")
    run_points(kit, probed, netlists / "pinv_dec_0.sp", [point], [plan], tmp_path)
    result = probed.results[point][0]
    print(f"cell_rise {result['cell_rise'] * 1e12:.2f} ps, "
          f"cell_fall {result['cell_fall'] * 1e12:.2f} ps, "
          f"outputs settled within {probed.settled:.0%} of the window")
    assert result["cell_rise"] > 0 and result["cell_fall"] > 0


def test_window_fit_against_hand_calculation():
    # Two arcs, settle times in ps at slews 0.02 and 0.1 ns and loads 0.01 and 0.1 pF
    fit = SettleFit((0.02, 0.1), (0.01, 0.1), {
        "input_rise": [[[100e-12, 300e-12], [200e-12, 500e-12]],
                       [[90e-12, 280e-12], [150e-12, 400e-12]]],
        "input_fall": [[[100e-12, 340e-12], [160e-12, 420e-12]],
                       [[110e-12, 350e-12], [170e-12, 450e-12]]]})
    plan = fit.timing(0.04, 0.04)

    # Slew 0.04 lies a quarter along its interval and load 0.04 a third along its own.
    # Falling input, arc 1: 0.75 * 2/3 * 110 + 0.25 * 2/3 * 170 + 0.75 * 1/3 * 350
    # + 0.25 * 1/3 * 450 = 208.33 ps. That is the longest: the rising input gives 200 ps on
    # arc 0 and 173.3 ps on arc 1, and the falling input 196.7 ps on arc 0. The window is
    # 1.5 times 208.33 ps, and the stop time adds 0.37 of the 5 ps step (a tenth of the
    # 66.7 ps ramp, capped): 100 + 312.5 + 1.85 = 414.35 ps.
    print(f"settle {fit.settle(0.04, 0.04) * 1e12:.3f} ps, tstop {plan.tstop * 1e12:.3f} ps")
    assert fit.settle(0.04, 0.04) * 1e12 == pytest.approx(208.3333, abs=1e-3)
    assert plan.step * 1e12 == pytest.approx(5.0, abs=1e-9)
    assert plan.tstop * 1e12 == pytest.approx(414.35, abs=1e-3)


def broken_settle_table(path, how):
    cell = CELLS["pinv_dec_0"]
    write_settle(path, cell, "tt", [0.02, 0.4], [0.0005, 0.3],
                 {"input_rise": [[[50e-12, 250e-12], [400e-12, 600e-12]]],
                  "input_fall": [[[60e-12, 800e-12], [450e-12, 900e-12]]]})
    if how == "missing":
        path.unlink()
    elif how == "cut_short":
        path.write_text(path.read_text()[:100])
    elif how == "one_row":
        data = json.loads(path.read_text())
        data["input_fall_ps"][0].pop()
        path.write_text(json.dumps(data))
    elif how == "other_corner":
        data = json.loads(path.read_text())
        data["corner"] = "ss"
        path.write_text(json.dumps(data))


@pytest.mark.parametrize("how", ["missing", "cut_short", "one_row", "other_corner"])
def test_missing_or_garbled_settle_table_fails(tmp_path, how):
    path = tmp_path / SETTLE_FILE
    broken_settle_table(path, how)
    with pytest.raises(FlowError) as caught:
        read_settle(path, CELLS["pinv_dec_0"], "tt")
    print(f"error: {caught.value}")
    assert f"settle table {path}" in str(caught.value)


def test_garbled_probe_raw_fails(tmp_path):
    # Stand a damaged raw file in for the probe's first point
    job = Job(CELLS["pinv_dec_0"], "tt", tmp_path, [0.02, 0.4], [0.0005, 0.3])
    (tmp_path / "p0000.raw").write_bytes(b"Title: cut short\nNo. Variables: 3\n")
    points = [(0.02, 0.0005)]
    with pytest.raises(FlowError) as caught:
        measure_settle(job, tmp_path, points, [probe_timing(*points[0])])
    print(f"error: {caught.value}")
    assert "p0000.raw" in str(caught.value)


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
