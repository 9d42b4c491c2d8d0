"""Moments and pi models of RC networks"""

import math

import pytest

from farad_window import FlowError
from farad_window.timing.rc import ROUND_OFF, Network, pi_model, reduce_network

FF = 1e-15


def uniform_line(resistance: float, capacitance: float, segments: int) -> Network:
    """Cut a uniform line into segments, each with its capacitance split between its two ends."""
    piece_r, piece_c = resistance / segments, capacitance / segments
    nodes = ["drv"] + [f"n{k}" for k in range(1, segments + 1)]
    caps = {node: 0.0 for node in nodes}
    resistors = []
    for first, second in zip(nodes, nodes[1:]):
        resistors.append((first, second, piece_r))
        caps[first] += piece_c / 2
        caps[second] += piece_c / 2
    return Network("line", resistors, caps, ["drv"], {"far": nodes[-1]})


def test_uniform_line_against_the_distributed_closed_form():
    resistance, capacitance = 1000.0, 100 * FF
    reduced = reduce_network(uniform_line(resistance, capacitance, 100), {"far": 0.0})
    expected = {"y1": capacitance, "y2": -resistance * capacitance ** 2 / 3,
                "y3": 2 * resistance ** 2 * capacitance ** 3 / 15, "c_near": capacitance / 6,
                "resistance": 12 * resistance / 25, "c_far": 5 * capacitance / 6,
                "elmore": resistance * capacitance / 2}
    found = {"y1": reduced.y1, "y2": reduced.y2, "y3": reduced.y3, "c_near": reduced.c_near,
             "resistance": reduced.resistance, "c_far": reduced.c_far, "elmore": reduced.elmore["far"]}
    for key, value in expected.items():
        error = found[key] / value - 1
        print(f"uniform line, 100 segments: {key} {found[key]:.6g} against {value:.6g} ({error:+.3%})")
        assert abs(error) < 0.01, key


def test_single_rc_has_no_near_capacitance():
    reduced = reduce_network(Network("one", [("drv", "a", 200.0)], {"a": 5 * FF}, ["drv"], {"a": "a"}), {"a": 0.0})
    print(f"single RC: c_near {reduced.c_near!r}, R {reduced.resistance:.6g}, c_far {reduced.c_far:.6g}")
    assert reduced.c_near == 0.0
    assert reduced.resistance == pytest.approx(200.0, rel=1e-9, abs=0)
    assert reduced.c_far == pytest.approx(5 * FF, rel=1e-9, abs=0)
    assert reduced.elmore["a"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert reduced.d2m["a"] == pytest.approx(math.log(2) * 1e-12, rel=1e-9, abs=0)


def chain(order: str) -> Network:
    resistors = [("drv", "a", 100.0), ("a", "b", 300.0)]
    if order == "reversed":
        resistors = [(second, first, ohms) for first, second, ohms in reversed(resistors)]
    caps = {"a": 10 * FF, "b": 30 * FF}
    loads = {"pin_a": "a", "pin_b": "b"} if order == "forward" else {"pin_b": "b", "pin_a": "a"}
    return Network("chain", resistors, caps if order == "forward" else dict(reversed(list(caps.items()))),
                   ["drv"], loads)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_two_sinks_of_an_asymmetric_chain(order):
    pins = {"pin_a": 1 * FF, "pin_b": 2 * FF}
    reduced = reduce_network(chain(order), pins)

    # Work out the chain's moments from its resistance matrix [[R1, R1], [R1, R1 + R2]]
    r1, r2 = 100.0, 300.0
    ca, cb = 11 * FF, 32 * FF
    elmore_a, elmore_b = r1 * (ca + cb), r1 * ca + (r1 + r2) * cb
    second_a = r1 * (ca * elmore_a + cb * elmore_b)
    second_b = r1 * ca * elmore_a + (r1 + r2) * cb * elmore_b
    y1, y2, y3 = ca + cb, -(ca * elmore_a + cb * elmore_b), ca * second_a + cb * second_b
    c_far = y2 * y2 / y3
    print(f"chain ({order}): Elmore a {reduced.elmore['pin_a'] * 1e12:.4f} ps, b {reduced.elmore['pin_b'] * 1e12:.4f} "
          f"ps, expected {elmore_a * 1e12:.4f} and {elmore_b * 1e12:.4f} ps; c_near {reduced.c_near / FF:.4f} fF, "
          f"c_far {reduced.c_far / FF:.4f} fF, expected {(y1 - c_far) / FF:.4f} and {c_far / FF:.4f} fF")
    assert reduced.elmore["pin_a"] == pytest.approx(elmore_a, rel=1e-9, abs=0)
    assert reduced.elmore["pin_b"] == pytest.approx(elmore_b, rel=1e-9, abs=0)
    assert reduced.y3 == pytest.approx(y3, rel=1e-9, abs=0)
    assert reduced.c_far == pytest.approx(c_far, rel=1e-9, abs=0)
    assert reduced.c_near == pytest.approx(y1 - c_far, rel=1e-9, abs=0)
    assert reduced.resistance == pytest.approx(-y3 * y3 / y2 ** 3, rel=1e-9, abs=0)
    assert reduced.c_near < reduced.c_far


def test_floating_fragment_fails():
    network = Network("float", [("drv", "a", 100.0), ("x", "y", 50.0)], {"a": FF, "y": FF}, ["drv"], {})
    with pytest.raises(FlowError, match="not connected to the driver") as caught:
        reduce_network(network)
    print(f"floating fragment: {caught.value}")
    assert "float" in str(caught.value)


def test_empty_net_fails():
    with pytest.raises(FlowError, match="empty") as caught:
        reduce_network(Network("void", [], {}, ["drv"], {}))
    print(f"empty net: {caught.value}")


def test_missing_pin_capacitance_fails():
    with pytest.raises(FlowError, match="no pin capacitance for load pin_a"):
        reduce_network(Network("chain", [("drv", "a", 1.0)], {"a": FF}, ["drv"], {"pin_a": "a"}), {})


@pytest.mark.parametrize("offset, passes", [(-0.5 * ROUND_OFF, True), (-2 * ROUND_OFF, False)])
def test_near_capacitance_round_off(offset, passes):
    # Choose y2 and y3 so that c_far lies the offset above y1
    y1 = 10 * FF
    c_far = y1 * (1 - offset)
    y2 = -1e-25
    y3 = y2 * y2 / c_far
    print(f"c_near {offset:+.1e} of y1 below zero: {'set to zero' if passes else 'fails'}")
    if passes:
        assert pi_model(y1, y2, y3, "net")[0] == 0.0
    else:
        with pytest.raises(FlowError, match="below zero"):
            pi_model(y1, y2, y3, "net")


@pytest.mark.parametrize("moments", [(float("nan"), -1.0, 1.0), (1.0, 1.0, 1.0), (1.0, -1.0, -1.0)])
def test_broken_moments_fail(moments):
    with pytest.raises(FlowError) as caught:
        pi_model(*moments, "net")
    print(f"moments {moments}: {caught.value}")
