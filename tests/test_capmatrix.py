"""Maxwell matrix bookkeeping"""

import numpy as np
import pytest

from farad_window import FlowError
from farad_window.extraction.capmatrix import CapMatrix

FF = 1e-15


def three():
    """Three conductors with unequal ground capacitances and couplings."""
    ground = {"wl": 4.0 * FF, "bl": 2.5 * FF, "gnd": 1.0 * FF}
    coupling = {("wl", "bl"): 0.7 * FF, ("gnd", "wl"): 1.9 * FF, ("bl", "gnd"): 0.2 * FF}
    return ground, coupling


def test_hand_made_matrix():
    ground, coupling = three()
    matrix = CapMatrix.from_parts(["wl", "bl", "gnd"], ground, coupling)
    expected = np.array([[6.6, -0.7, -1.9], [-0.7, 3.4, -0.2], [-1.9, -0.2, 3.1]]) * FF
    print(f"matrix (fF):\n{matrix.matrix / FF}")
    assert np.allclose(matrix.matrix, expected, rtol=0, atol=1e-9 * FF)


def test_ground_plus_couplings_is_total():
    ground, coupling = three()
    matrix = CapMatrix.from_parts(["wl", "bl", "gnd"], ground, coupling)
    for name in matrix.names:
        total = matrix.ground(name) + sum(matrix.couplings(name).values())
        print(f"{name}: ground {matrix.ground(name) / FF:.2f} fF, total {matrix.total(name) / FF:.2f} fF")
        assert total == pytest.approx(matrix.total(name), rel=1e-12, abs=0)
        assert matrix.ground(name) == pytest.approx(ground[name], rel=1e-12, abs=0)


def test_couplings_read_the_same_in_both_orders():
    ground, coupling = three()
    matrix = CapMatrix.from_parts(["gnd", "bl", "wl"], ground, coupling)
    print(f"wl-gnd {matrix.coupling('wl', 'gnd') / FF:.6f} fF, gnd-wl {matrix.coupling('gnd', 'wl') / FF:.6f} fF "
          f"against 1.9 fF; bl {({other: round(value / FF, 9) for other, value in matrix.couplings('bl').items()})} fF")
    assert matrix.coupling("wl", "gnd") == pytest.approx(1.9 * FF, rel=1e-6, abs=0)
    assert matrix.coupling("gnd", "wl") == pytest.approx(1.9 * FF, rel=1e-6, abs=0)
    assert matrix.coupling("bl", "wl") != matrix.coupling("bl", "gnd")
    assert matrix.couplings("bl") == pytest.approx({"wl": 0.7 * FF, "gnd": 0.2 * FF}, rel=1e-6, abs=0)


def test_pair_given_twice_adds_up():
    matrix = CapMatrix.from_parts(["a", "b"], {}, {("a", "b"): 1 * FF, ("b", "a"): 2 * FF})
    print(f"coupling {matrix.coupling('a', 'b') / FF:.6f} fF, total {matrix.total('a') / FF:.6f} fF against 3 fF")
    assert matrix.coupling("a", "b") == pytest.approx(3 * FF, rel=1e-6, abs=0)
    assert matrix.total("a") == pytest.approx(3 * FF, rel=1e-6, abs=0)


@pytest.mark.parametrize("ground, coupling, message", [
    ({"x": 1e-15}, {}, "unknown conductor x"),
    ({}, {("a", "x"): 1e-15}, "unknown conductor x"),
    ({}, {("a", "a"): 1e-15}, "itself"),
])
def test_bad_parts_fail(ground, coupling, message):
    with pytest.raises(FlowError, match=message):
        CapMatrix.from_parts(["a", "b"], ground, coupling)


def test_bad_matrix_fails():
    with pytest.raises(FlowError, match="expected 2 x 2"):
        CapMatrix(["a", "b"], np.zeros((3, 3)))
    with pytest.raises(FlowError, match="twice"):
        CapMatrix(["a", "a"], np.zeros((2, 2)))
    with pytest.raises(FlowError, match="not finite"):
        CapMatrix(["a", "b"], np.array([[1.0, np.nan], [np.nan, 1.0]]))


# Master columns

def columns(order):
    """Three masters of four conductors whose worst asymmetry is between b and c."""
    matrix = np.array([[4.0, -1.0, -0.5],
                       [-1.01, 5.0, -2.0],
                       [-0.5, -2.1, 6.0],
                       [-0.2, -0.3, -0.4]]) * FF
    names = ["a", "b", "c", "d"]
    masters = ["a", "b", "c"]
    permutation = [masters.index(name) for name in order]
    return CapMatrix(names, matrix[:, permutation], order)


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"]])
def test_asymmetry_picks_the_worst_pair_in_either_order(order):
    matrix = columns(order)
    # b-c differs by 0.1 fF against the smaller total of 5 fF; a-b by 0.01 fF against 4 fF
    print(f"masters {order}: asymmetry {matrix.asymmetry():.5f}")
    assert matrix.asymmetry() == pytest.approx(0.1 / 5.0)


def test_master_columns_read_ground_and_couplings():
    matrix = columns(["a", "b", "c"])
    print(f"b ground {matrix.ground('b') / FF:.6f} fF against 1.6 fF, d-c {matrix.coupling('d', 'c') / FF:.6f} fF "
          f"against 0.4 fF")
    assert matrix.ground("b") == pytest.approx((5.0 - 1.0 - 2.1 - 0.3) * FF, rel=1e-6, abs=0)
    assert matrix.coupling("d", "c") == pytest.approx(0.4 * FF, rel=1e-6, abs=0)
    with pytest.raises(FlowError, match="d is not a master"):
        matrix.total("d")
    with pytest.raises(FlowError, match="e is not a conductor"):
        matrix.ground("e")


def test_master_without_positive_total_fails():
    matrix = CapMatrix(["a", "b"], np.array([[0.0, -1.0], [-1.0, 2.0]]) * FF)
    with pytest.raises(FlowError, match="no positive total"):
        matrix.asymmetry()
