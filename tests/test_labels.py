"""Nested pairs, extrapolation and label references"""

import json

import numpy as np
import pytest

from farad_window import FlowError
from farad_window.extraction.capmatrix import CapMatrix
from farad_window.extraction.grid import Prism, Problem, count_unknowns, halved, make_grid, node_owners
from farad_window.extraction.label import (ORDER, ROUND_OFF, check_signs, extrapolate, read_label,
                                           solve_domains, write_label)
from farad_window.extraction.reference import (Errors, read_reference, reference_path, three_level,
                                               worst_errors, write_reference)
from farad_window.extraction.stack import read_stack

FF = 1e-15


@pytest.fixture(scope="module")
def stack():
    return read_stack()


# Extrapolation

def test_extrapolation_against_a_hand_calculation():
    # 0.9 + (0.9 - 1.0) / (2^(4/3) - 1) = 0.9 - 0.1 / 1.519842
    value = extrapolate(1.0, 0.9)
    print(f"1.0 at G and 0.9 at G/2 give {value:.6f}")
    assert value == pytest.approx(0.83420, abs=5e-6)
    assert ORDER == pytest.approx(4 / 3)
    assert np.allclose(extrapolate(np.array([1.0, 2.0]), np.array([0.9, 2.0])), [0.834203, 2.0], atol=1e-6)


def columns(coupling_coarse, coupling_fine, ground=5.0):
    """Return the G and G/2 matrices of master a over a and b, with a's coupling to b on each level, in fF."""
    coarse = CapMatrix(["a", "b"], np.array([[ground + coupling_coarse], [-coupling_coarse]]) * FF, ["a"])
    fine = CapMatrix(["a", "b"], np.array([[ground + coupling_fine], [-coupling_fine]]) * FF, ["a"])
    label = CapMatrix(["a", "b"], extrapolate(coarse.matrix, fine.matrix), ["a"])
    return label, coarse, fine


def test_coupling_below_zero_past_round_off_fails_with_its_name():
    # 0.1 + (0.1 - 0.3) / 1.52 = -0.0316 fF on a total near 5 fF
    label, coarse, fine = columns(0.3, 0.1)
    print(f"extrapolated coupling {label.coupling('a', 'b') / FF:.4f} fF")
    with pytest.raises(FlowError, match=r"w: the extrapolated coupling to b of a is -0\.0315.* fF, below zero "
                                        r"\(G 0\.3 fF, G/2 0\.1 fF\)"):
        check_signs(label, coarse, fine, "w")


def test_coupling_below_zero_at_round_off_passes():
    # Choose the levels so that the extrapolated coupling is half the round-off below zero
    total = 5.0
    target = -0.5 * ROUND_OFF * total
    fine_value = 0.01
    coarse_value = fine_value - (target - fine_value) * (2 ** ORDER - 1)
    label, coarse, fine = columns(coarse_value, fine_value, ground=total - target)
    print(f"extrapolated coupling {label.coupling('a', 'b') / FF:.3e} fF, floor "
          f"{-ROUND_OFF * label.total('a') / FF:.3e} fF")
    assert -ROUND_OFF * label.total("a") < label.coupling("a", "b") < 0
    check_signs(label, coarse, fine, "w")


def test_ground_below_zero_past_round_off_fails():
    coarse = CapMatrix(["a", "b"], np.array([[3.0], [-2.0]]) * FF, ["a"])
    fine = CapMatrix(["a", "b"], np.array([[2.5], [-2.45]]) * FF, ["a"])
    label = CapMatrix(["a", "b"], extrapolate(coarse.matrix, fine.matrix), ["a"])
    print(f"extrapolated ground {label.ground('a') / FF:.4f} fF")
    # 0.05 + (0.05 - 1) / 1.52 = -0.575 fF
    with pytest.raises(FlowError, match=r"extrapolated ground capacitance of a is -0\.5750.* fF, below zero "
                                        r"\(G 1 fF, G/2 0\.05 fF\)"):
        check_signs(label, coarse, fine, "w")


# Shared grid and the unknown limit

def two_far_masters(stack):
    """Return a domain with two met1 wires 4 um apart, so each alone has fewer unknowns than both."""
    met1 = stack.conductors["met1"]
    square = lambda x0: np.array([[x0, 0.0], [x0 + 0.14, 0.0], [x0 + 0.14, 1.0], [x0, 1.0]])
    prisms = [Prism("a", "met1", met1.bottom, met1.top, square(0.0)),
              Prism("b", "met1", met1.bottom, met1.top, square(4.0))]
    return Problem("t09_09_s1", ["a", "b"], prisms, (-1.0, 5.14, -1.0, 2.0, 2.5), stack, 0.2, h_far=0.5)


def fine_count(problem, masters):
    return count_unknowns(node_owners(problem, halved(make_grid(problem, masters))))


def test_shared_grid_one_unknown_over_the_limit_is_solved_master_by_master(stack):
    problem = two_far_masters(stack)
    shared = fine_count(problem, ["a", "b"])
    alone = [fine_count(problem, [master]) for master in ("a", "b")]
    print(f"G/2 unknowns: {shared} shared, {alone} alone")
    assert max(alone) < shared
    lines = []
    at_limit = solve_domains(problem, ["a", "b"], None, limit=shared, log=lines.append)
    assert [domain.masters for domain in at_limit.domains] == [["a", "b"]]
    over = solve_domains(problem, ["a", "b"], None, limit=shared - 1, log=lines.append)
    print("\n".join(line for line in lines if "alone" in line))
    assert [domain.masters for domain in over.domains] == [["a"], ["b"]]
    assert any(f"{shared} unknowns on G/2, over the limit of {shared - 1}" in line for line in lines)
    print(f"a total {over.matrix.total('a') / FF:.5f} fF alone against {at_limit.matrix.total('a') / FF:.5f} fF shared")
    assert over.matrix.total("a") == pytest.approx(at_limit.matrix.total("a"), rel=0.005, abs=0)


def test_single_master_over_the_limit_is_refused_with_window_master_and_count(stack):
    problem = two_far_masters(stack)
    counts = {master: fine_count(problem, [master]) for master in ("a", "b")}
    worst = max(counts, key=counts.get)
    limit = counts[worst] - 1
    with pytest.raises(FlowError, match=rf"t09_09_s1, master {worst} on G/2: (at least )?{counts[worst]} unknowns .* "
                                        rf"over the limit of {limit}"):
        solve_domains(problem, ["a", "b"], None, limit=limit)


def test_label_file_keeps_the_g2_columns_and_the_step(tmp_path, stack):
    labels = solve_domains(two_far_masters(stack), ["a"], None)
    path = tmp_path / "w.npz"
    write_label(path, labels.matrix, {"window": "w"}, labels.fine, labels.step)
    label, _ = read_label(path)
    fine, _ = read_label(path, "fine")
    step, _ = read_label(path, "step")
    coarse_total = fine.total("a") - step.total("a")
    print(f"total G {coarse_total / FF:.5f}, G/2 {fine.total('a') / FF:.5f}, label {label.total('a') / FF:.5f} fF")
    assert label.total("a") == pytest.approx(extrapolate(coarse_total, fine.total("a")), rel=1e-12, abs=0)
    assert step.total("a") < 0 < label.total("a") < fine.total("a")
    with pytest.raises(FlowError, match="a label has no part coarse"):
        read_label(path, "coarse")


# References

def reference_case(tmp_path):
    case = tmp_path / "crop.json"
    case.write_text(json.dumps({"id": "crop", "masters": ["a"]}))
    matrix = CapMatrix(["a", "b"], np.array([[2.0], [-0.5]]) * FF, ["a"])
    return case, matrix


def test_reference_round_trip(tmp_path):
    case, matrix = reference_case(tmp_path)
    write_reference(case, matrix, {"written_by": "test"})
    again, record = read_reference(case)
    print(f"total {again.total('a') / FF:.6f} fF read back against 2 fF")
    assert again.total("a") == pytest.approx(2.0 * FF, rel=1e-6, abs=0) and record["written_by"] == "test"


def test_missing_reference_fails_naming_the_file(tmp_path):
    case, _ = reference_case(tmp_path)
    with pytest.raises(FlowError, match=f"{reference_path(case)}: no reference"):
        read_reference(case)


def test_reference_of_another_case_fails_naming_the_file(tmp_path):
    case, matrix = reference_case(tmp_path)
    write_reference(case, matrix, {})
    case.write_text(json.dumps({"id": "crop", "masters": ["a", "b"]}))
    with pytest.raises(FlowError, match=f"{reference_path(case)}: written for another crop.json"):
        read_reference(case)


def test_garbled_reference_fails_naming_the_file(tmp_path):
    case, matrix = reference_case(tmp_path)
    path = write_reference(case, matrix, {})
    path.write_text(path.read_text()[:40])
    with pytest.raises(FlowError, match=f"{path}: cannot read the reference"):
        read_reference(case)


def test_three_levels_recover_a_power_law_and_fall_back_where_it_fails():
    # C(h) = 2 + 0.3 h^1.3 on h = 4, 2, 1; the second value's levels change direction
    levels = [np.array([2 + 0.3 * h ** 1.3, 1.0 + (0.1 if h == 2 else 0.0)]) for h in (4, 2, 1)]
    estimate, orders, fitted = three_level(*levels, ORDER)
    print(f"estimates {estimate}, orders {orders}, fitted {fitted}")
    assert estimate[0] == pytest.approx(2.0, rel=1e-12) and orders[0] == pytest.approx(1.3)
    assert fitted.tolist() == [True, False] and orders[1] == pytest.approx(ORDER)
    assert estimate[1] == pytest.approx(extrapolate(levels[1][1], levels[2][1]))


# Label errors

def two_master_matrix(scale_a=1.0, scale_b=1.0, total_a=1.0):
    """Return columns of masters a and b over a, b, c and d, with a's and b's couplings scaled."""
    columns = np.array([[10.0, -2.0], [-2.0, 8.0], [-0.05, -1.0], [-3.0, -0.02]]) * FF
    columns[0, 0] *= total_a
    columns[1:, 0] *= scale_a
    columns[[0, 2, 3], 1] *= scale_b
    return CapMatrix(["a", "b", "c", "d"], columns, ["a", "b"])


@pytest.mark.parametrize("first, second", [(1.01, 1.03), (1.03, 1.01)])
def test_worst_errors_take_the_worst_master_in_either_order(first, second):
    errors = worst_errors(two_master_matrix(first, second), two_master_matrix())
    print(errors.line())
    # Count a's couplings to b and d and b's to a and c: 0.05 and 0.02 fall under 1% of the totals
    assert (errors.totals, errors.couplings) == (2, 4)
    assert errors.coupling == pytest.approx(max(first, second) - 1, rel=1e-9)
    assert errors.coupling_at.startswith("a to" if first > second else "b to")
    assert errors.total == 0.0


@pytest.mark.parametrize("first, second", [(1.002, 1.004), (1.004, 1.002)])
def test_worst_errors_gather_labels_in_either_order(first, second):
    errors = Errors()
    for scale in (first, second):
        worst_errors(two_master_matrix(total_a=scale), two_master_matrix(), errors=errors)
    print(errors.line())
    assert errors.total == pytest.approx(0.004, rel=1e-6) and errors.totals == 4
    assert errors.holds(0.0041, 0.02) and not errors.holds(0.0039, 0.02)


@pytest.mark.parametrize("limit, listed", [(0.0099, True), (0.0101, False)])
def test_misses_list_a_coupling_just_past_its_limit(limit, listed):
    # Scale a's couplings by 1.01: a to b and a to d move by 1%, and a's total is unchanged
    errors = worst_errors(two_master_matrix(scale_a=1.01), two_master_matrix())
    misses = errors.misses(0.001, limit)
    print(misses)
    assert sorted((master, other) for master, other, _, _ in misses) == ([("a", "b"), ("a", "d")] if listed else [])
    for _, other, share, change in misses:
        assert change == pytest.approx(0.01, rel=1e-9)
        assert share == pytest.approx({"b": 2.0, "d": 3.0}[other] / 10.0)


@pytest.mark.parametrize("limit, listed", [(0.0049, True), (0.0051, False)])
def test_misses_list_a_total_just_past_its_limit_with_its_sign(limit, listed):
    errors = worst_errors(two_master_matrix(total_a=0.995), two_master_matrix())
    misses = errors.misses(limit, 1.0)
    print(misses)
    assert misses == ([("a", "total", 1.0, pytest.approx(-0.005, rel=1e-9))] if listed else [])


def test_worst_errors_count_a_coupling_that_is_gone():
    reference = two_master_matrix()
    # Drop conductor d from the label, as a sub-domain that does not reach it would
    changed = CapMatrix(["a", "b", "c"], reference.matrix[:3], ["a", "b"])
    assert worst_errors(changed, reference).coupling == pytest.approx(1.0)


def test_worst_errors_of_a_label_without_a_master_fail():
    reference = two_master_matrix()
    with pytest.raises(FlowError, match="the label has no master b"):
        worst_errors(CapMatrix(["a", "b", "c", "d"], reference.matrix[:, :1], ["a"]), reference)


def test_worst_errors_of_a_reference_with_no_total_fail():
    reference = two_master_matrix(total_a=0.0)
    with pytest.raises(FlowError, match="reference total of a is"):
        worst_errors(two_master_matrix(), reference)


def test_label_repeats_bit_for_bit_and_leaves_the_caller_generator_alone(stack):
    problem = two_far_masters(stack)
    first = solve_domains(problem, ["a"], None).matrix.matrix
    np.random.seed(5)
    state = np.random.get_state()
    second = solve_domains(problem, ["a"], None).matrix.matrix
    after = np.random.get_state()
    assert np.array_equal(first, second)
    assert np.array_equal(state[1], after[1]) and state[2] == after[2]


def test_warm_start_gives_the_same_label_in_fewer_iterations(stack):
    from farad_window.extraction.solver import solve

    problem = two_far_masters(stack)
    coarse = make_grid(problem, ["a"])
    fine = halved(coarse)
    lower = solve(problem, ["a"], grid=coarse, keep=True)
    cold = solve(problem, ["a"], grid=fine)
    warm = solve(problem, ["a"], grid=fine, start=lower.potentials)
    print(f"G/2 iterations: {cold.iterations} cold, {warm.iterations} from G; total {warm.matrix.total('a') / FF:.6f} "
          f"and {cold.matrix.total('a') / FF:.6f} fF, coupling {warm.matrix.coupling('a', 'b') / FF:.6f} "
          f"and {cold.matrix.coupling('a', 'b') / FF:.6f} fF")
    assert warm.iterations[0] < cold.iterations[0]
    assert warm.matrix.total("a") == pytest.approx(cold.matrix.total("a"), rel=1e-6, abs=0)
    assert warm.matrix.coupling("a", "b") == pytest.approx(cold.matrix.coupling("a", "b"), rel=1e-5, abs=0)
