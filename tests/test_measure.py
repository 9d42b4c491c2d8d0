"""Waveform measurement tests"""

import math

import numpy as np
import pytest

from farad_window import FlowError
from farad_window.timing.measure import SETTLED, crossing, edge, pin_capacitance, settle_time

VDD = 1.8
TAU = 50e-12


def step_response(out_rising, stop):
    """Return an ideal input step at t = 0 and a first-order output, sampled every tau/2000."""
    time = np.linspace(-TAU, stop, int((stop + TAU) / TAU * 2000) + 1)
    after = time >= 0
    rise = np.where(after, 1.0 - np.exp(-np.clip(time, 0, None) / TAU), 0.0)
    vin = np.where(after, 0.0, VDD) if out_rising else np.where(after, VDD, 0.0)
    vout = VDD * rise if out_rising else VDD * (1.0 - rise)
    return time, vin, vout


def test_crossing_interpolates_a_ramp():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    wave = [0.0, 0.5, 1.5, 1.8]
    rising = crossing(time, wave, 0.9, True, 0.0, 3e-9, "ramp")
    falling = crossing(time, wave[::-1], 0.9, False, 0.0, 3e-9, "ramp")
    print(f"measure: ramp crosses 0.9 V at {rising:.4g} s rising, {falling:.4g} s falling")
    assert rising == pytest.approx(1.4e-9, rel=1e-12, abs=0)
    assert falling == pytest.approx(1.6e-9, rel=1e-12, abs=0)


def test_crossing_outside_the_window_fails():
    time = np.linspace(0, 10e-9, 101)
    wave = np.clip((time - 6e-9) / 1e-9, 0, 1) * VDD
    with pytest.raises(FlowError) as caught:
        crossing(time, wave, 0.5 * VDD, True, 0.0, 5e-9, "late edge")
    print(f"measure: late edge -> {caught.value}")
    assert "late edge: no rising crossing" in str(caught.value)


def test_crossing_length_mismatch_fails():
    with pytest.raises(FlowError) as caught:
        crossing([0.0, 1e-9, 2e-9], [0.0, 1.8], 0.9, True, 0.0, 2e-9, "short wave")
    print(f"measure: short wave -> {caught.value}")
    assert "short wave" in str(caught.value)


@pytest.mark.parametrize("out_rising", [True, False], ids=["rise", "fall"])
def test_edge_matches_first_order_response(out_rising):
    time, vin, vout = step_response(out_rising, 12 * TAU)
    delay, transition = edge(time, vin, vout, VDD, not out_rising, out_rising,
                             -TAU, 12 * TAU, "first order")
    print(f"measure: {'rise' if out_rising else 'fall'} delay {delay * 1e12:.3f} ps, "
          f"transition {transition * 1e12:.3f} ps")
    assert delay == pytest.approx(TAU * math.log(2), rel=0.005, abs=0)
    assert transition == pytest.approx(TAU * math.log(4), rel=0.005, abs=0)


@pytest.mark.parametrize("out_rising", [True, False], ids=["rise", "fall"])
def test_edge_with_swapped_sense_fails(out_rising):
    time, vin, vout = step_response(out_rising, 12 * TAU)
    with pytest.raises(FlowError) as caught:
        edge(time, vin, vout, VDD, not out_rising, not out_rising, -TAU, 12 * TAU, "swapped")
    print(f"measure: swapped sense -> {caught.value}")
    assert "swapped, output" in str(caught.value)


@pytest.mark.parametrize("out_rising", [True, False], ids=["rise", "fall"])
def test_edge_not_settled_fails(out_rising):
    time, vin, vout = step_response(out_rising, 2 * TAU)
    with pytest.raises(FlowError) as caught:
        edge(time, vin, vout, VDD, not out_rising, out_rising, -TAU, 2 * TAU, "short window")
    print(f"measure: short window -> {caught.value}")
    assert "not settled" in str(caught.value)


@pytest.mark.parametrize("out_rising", [True, False], ids=["rise", "fall"])
def test_settle_limit_edges(out_rising):
    # Stop just before and just after the output comes within 2% of its rail (3.912 tau)
    limit = -math.log(0.02) * TAU
    time, vin, vout = step_response(out_rising, 1.01 * limit)
    edge(time, vin, vout, VDD, not out_rising, out_rising, -TAU, 1.01 * limit, "just settled")
    with pytest.raises(FlowError, match="not settled"):
        edge(time, vin, vout, VDD, not out_rising, out_rising, -TAU, 0.99 * limit, "just short")
    print(f"measure: settle limit at {limit * 1e12:.1f} ps holds on both sides")


@pytest.mark.parametrize("out_rising", [True, False], ids=["rise", "fall"])
def test_settle_time_of_first_order_response(out_rising):
    # The step comes one tau after the start, and the output is within 2% after 3.912 tau
    time, vin, vout = step_response(out_rising, 12 * TAU)
    settle = settle_time(time, vout, VDD, out_rising, -TAU, 12 * TAU, "first order")
    print(f"measure: {'rise' if out_rising else 'fall'} settles {settle * 1e12:.3f} ps "
          f"after the start")
    assert settle == pytest.approx(TAU - math.log(SETTLED) * TAU, rel=1e-4, abs=0)
    with pytest.raises(FlowError, match="not settled"):
        settle_time(time, vout, VDD, out_rising, -TAU, 3 * TAU, "first order")


def test_settle_time_of_an_output_that_never_left_its_rail_fails():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(FlowError, match="has no settle time") as caught:
        settle_time(time, np.full_like(time, VDD), VDD, True, 0.0, 1e-9, "stuck high")
    print(caught.value)


def pulse(peak):
    """Return a triangular current pulse from 1 ns to 3 ns; its charge is peak times 1 ns."""
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    current = np.array([0.0, 0.0, peak, 0.0, 0.0])
    return time, current


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_pin_capacitance_is_charge_over_vdd(rising):
    charge = 2e-15
    # Draw the charge from the source on a rise, and return it on a fall
    time, current = pulse(-charge / 1e-9 if rising else charge / 1e-9)
    value = pin_capacitance(time, current, VDD, rising, 0.0, 4e-9, "A")
    print(f"measure: {'rise' if rising else 'fall'} pin capacitance {value * 1e15:.4f} fF")
    assert value == pytest.approx(charge / VDD, rel=1e-9, abs=0)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_pin_capacitance_wrong_sign_fails(rising):
    charge = 2e-15
    time, current = pulse(charge / 1e-9 if rising else -charge / 1e-9)
    with pytest.raises(FlowError) as caught:
        pin_capacitance(time, current, VDD, rising, 0.0, 4e-9, "A")
    print(f"measure: wrong sign -> {caught.value}")
    assert "wrong sign" in str(caught.value)
