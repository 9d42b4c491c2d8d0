"""Elmore delays of the spread-weight comparison"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from nets_weights import elmore  # noqa: E402


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_elmore_of_a_two_segment_line(order):
    resistors = [("drv", "s1", 100.0), ("s1", "s2", 50.0)]
    if order == "reversed":
        resistors = [(second, first, ohms) for first, second, ohms in reversed(resistors)]
    delay = elmore(resistors, {"s1": 1e-15, "s2": 2e-15}, ["drv"])
    print(f"{order}: s1 {delay['s1'] * 1e15:.3f} fs, s2 {delay['s2'] * 1e15:.3f} fs, expected 300 and 400 fs")
    assert delay["s1"] == pytest.approx(300e-15, rel=1e-12, abs=0)
    assert delay["s2"] == pytest.approx(400e-15, rel=1e-12, abs=0)
    assert delay["drv"] == 0.0


def test_elmore_joins_the_driver_terminals():
    resistors = [("d1", "d2", 1000.0), ("d2", "s1", 100.0)]
    delay = elmore(resistors, {"s1": 1e-15, "d1": 5e-15}, ["d1", "d2"])
    print(f"s1 {delay['s1'] * 1e15:.3f} fs, expected 100 fs, the driver's own capacitance adding nothing")
    assert delay["s1"] == pytest.approx(100e-15, rel=1e-12, abs=0)
