"""Graded grid, snapped far shapes and sub-domains"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

from farad_window import FlowError
from farad_window.extraction.capmatrix import CapMatrix
from farad_window.extraction.grid import (GROWTH, NEAR, Prism, Problem, axis_lines, check_grading, count_unknowns,
                                          gap_cells, grading, make_grid, node_owners)
from farad_window.extraction.label import clip_polygon, solve_domains, sub_box, sub_problem
from farad_window.extraction.solver import solve
from farad_window.extraction.stack import read_stack

H_MAX, H_FAR = 0.05, 0.2


@pytest.fixture(scope="module")
def stack():
    return read_stack()


def box(x0, y0, x1, y1):
    return np.array([[x0, y0], [x1, y0], [x1, y1], [x0, y1]], dtype=float)


def wire(stack, name, x0, x1, y0=0.0, y1=3.0, layer="met1"):
    height = stack.conductors[layer]
    return Prism(name, layer, height.bottom, height.top, box(x0, y0, x1, y1))


def problem_of(stack, prisms, domain=(-1.0, 5.0, -1.0, 4.0, 3.0), h_far=H_FAR):
    names = list(dict.fromkeys(prism.conductor for prism in prisms))
    return Problem("g_test", names, prisms, domain, stack, H_MAX, h_far=h_far)


def on_line(value, lines):
    return np.min(np.abs(np.asarray(lines) - value)) < 1e-9


# Grading

def test_grading_stays_within_growth_round_short_gaps_and_zones():
    # Required lines 5 nm apart inside a zone and far from it, with a far spacing four times h_max
    required = [0.0, 1.0, 1.005, 1.3, 2.0, 3.5, 3.505, 6.0]
    lines = axis_lines(required, H_MAX, zones=[(0.8, 1.6)], far=H_FAR)
    cells = np.diff(lines)
    ratio, _ = grading(lines)
    print(f"{len(lines)} lines, cells {cells.min():.4f} to {cells.max():.4f} um, largest ratio {ratio:.4f}")
    assert ratio <= GROWTH * (1 + 1e-9)
    for value in required:
        assert on_line(value, lines)
    # Keep h_max over the zone and h_far everywhere
    middles = (lines[:-1] + lines[1:]) / 2
    assert cells[(middles > 0.8) & (middles < 1.6)].max() <= H_MAX + 1e-12
    assert cells.max() <= H_FAR + 1e-12
    assert cells.max() > 3 * H_MAX, "the far cells never grew"
    check_grading("x", lines)


def test_grid_one_step_past_the_growth_is_refused():
    check_grading("x", np.array([0.0, 1.0, 1.0 + GROWTH]))
    check_grading("x", np.array([0.0, GROWTH, GROWTH + 1.0]))
    for lines in (np.array([0.0, 1.0, 1.0 + GROWTH + 1e-6]), np.array([0.0, GROWTH + 1e-6, GROWTH + 1e-6 + 1.0])):
        with pytest.raises(FlowError, match=r"grid along x: .* grow by 1\.3000"):
            check_grading("x", lines)


def test_grading_reports_the_worst_pair_in_either_order():
    growing = np.array([0.0, 1.0, 2.2, 4.0])        # ratios 1.2 then 1.5
    shrinking = np.array([0.0, 1.8, 3.0, 4.0])      # ratios 1.5 then 1.2
    assert grading(growing) == (pytest.approx(1.5), 1)
    assert grading(shrinking) == (pytest.approx(1.5), 0)


def test_gap_cells_meet_both_ends_and_the_cap():
    cells = gap_cells(1.0, 0.01, 0.02, 0.1)
    print(f"cells {np.round(cells, 4).tolist()}")
    assert cells.sum() == pytest.approx(1.0)
    assert cells[0] <= 0.01 + 1e-12 and cells[-1] <= 0.02 + 1e-12 and cells.max() <= 0.1 + 1e-12
    assert max(np.max(cells[1:] / cells[:-1]), np.max(cells[:-1] / cells[1:])) <= GROWTH + 1e-9


def test_window_grid_is_graded(stack):
    prisms = [wire(stack, "master", 1.0, 1.14), wire(stack, "a", 1.28, 1.42), wire(stack, "b", 1.425, 1.6),
              wire(stack, "far", 3.0, 3.14)]
    grid = make_grid(problem_of(stack, prisms), ["master"])
    for axis, lines in zip("xyz", (grid.x, grid.y, grid.z)):
        ratio, _ = grading(lines)
        print(f"{axis}: {len(lines)} lines, largest ratio {ratio:.4f}")
        assert ratio <= GROWTH * (1 + 1e-9)


# Near and far shapes

@pytest.mark.parametrize("gap, near", [(NEAR - 0.01, True), (NEAR + 0.01, False)])
def test_edge_near_the_master_gets_its_line_and_a_far_one_is_snapped(stack, gap, near):
    master = wire(stack, "master", 1.0, 1.14)
    # Put the other wire's near edge gap um beyond the master's edge, on the same layer
    edge = 1.14 + gap
    other = wire(stack, "other", edge, edge + 0.17)
    grid = make_grid(problem_of(stack, [master, other]), ["master"])
    placed = grid.prisms[1].polygon[:, 0]
    print(f"gap {gap} um: edge {edge:.3f} placed at {placed.min():.4f}, far {bool(grid.far[1])}, "
          f"line there {on_line(edge, grid.x)}")
    if near:
        assert not grid.far[1] and on_line(edge, grid.x) and on_line(edge + 0.17, grid.x)
        assert placed.min() == pytest.approx(edge, abs=1e-12)
    else:
        assert grid.far[1]
        assert on_line(placed.min(), grid.x) and on_line(placed.max(), grid.x)
        assert abs(placed.min() - edge) <= H_FAR / 2 + 1e-12
        assert abs(placed.max() - (edge + 0.17)) <= H_FAR / 2 + 1e-12


def test_reference_grid_gives_every_edge_a_line(stack):
    prisms = [wire(stack, "master", 1.0, 1.14), wire(stack, "far", 3.013, 3.157)]
    grid = make_grid(problem_of(stack, prisms, h_far=None), ["master"])
    assert not grid.far.any()
    for value in (1.0, 1.14, 3.013, 3.157):
        assert on_line(value, grid.x)
    assert np.diff(grid.x).max() <= H_MAX + 1e-12


def snapped_pair(stack, left, right):
    """Place two far met1 wires beside a master and return the problem, owners, absorbed and placed x."""
    prisms = [wire(stack, "master", 0.0, 0.14), wire(stack, "left", *left), wire(stack, "right", *right)]
    problem = problem_of(stack, prisms)
    grid = make_grid(problem, ["master"])
    absorbed = []
    owner = node_owners(problem, grid, absorbed)
    placed = [prism.polygon[:, 0] for prism in grid.prisms[1:]]
    print(f"placed left {np.round(placed[0], 4).tolist()}, right {np.round(placed[1], 4).tolist()}, "
          f"absorbed {absorbed}")
    return problem, owner, absorbed, placed


def test_far_wires_snapped_together_share_without_error(stack):
    # Two far wires 0.02 um apart on one layer snap onto one line
    _, owner, absorbed, (left, right) = snapped_pair(stack, (3.0, 3.09), (3.11, 3.2))
    assert left.max() == right.min(), "the case no longer snaps the two wires onto one line"
    assert {1, 2} <= set(np.unique(owner).tolist()) and absorbed == []


def test_far_wire_with_every_node_taken_is_named(stack):
    # A far wire that snaps onto the line of the wire before it keeps no node of its own
    problem, owner, absorbed, (left, right) = snapped_pair(stack, (3.0, 3.03), (3.04, 3.06))
    assert np.ptp(right) == 0.0 and right.min() in left
    assert absorbed == ["right"] and 2 not in np.unique(owner)
    result = solve(problem, ["master"])
    assert result.absorbed == ["right"] and result.matrix.coupling("master", "right") == 0.0


def test_near_conductors_that_touch_still_fail(stack):
    prisms = [wire(stack, "master", 1.0, 1.14), wire(stack, "touch", 1.14, 1.3)]
    with pytest.raises(FlowError, match="touch; they would be one node"):
        solve(problem_of(stack, prisms), ["master"])


# Sub-domains

def test_clip_polygon_to_a_box():
    clipped = clip_polygon(box(-1.0, 0.0, 2.0, 1.0), (0.0, 1.5, -5.0, 0.5))
    assert sorted(map(tuple, np.round(clipped, 9).tolist())) == [(0.0, 0.0), (0.0, 0.5), (1.5, 0.0), (1.5, 0.5)]
    assert clip_polygon(box(3.0, 3.0, 4.0, 4.0), (0.0, 1.0, 0.0, 1.0)).shape == (0, 2)


def test_master_at_the_window_edge_gets_a_clipped_sub_domain(stack):
    domain = (-2.0, 12.0, -2.0, 12.0, 3.0)
    prisms = [wire(stack, "edge", -2.0, -1.86, 0.0, 10.0), wire(stack, "middle", 5.0, 5.14, 0.0, 10.0)]
    problem = problem_of(stack, prisms, domain)
    assert sub_box(problem, "edge", 3.0) == pytest.approx((-2.0, 1.14, -2.0, 12.0))
    assert sub_box(problem, "middle", 3.0) == pytest.approx((2.0, 8.14, -2.0, 12.0))
    sub = sub_problem(problem, "edge", 3.0)
    print(f"edge master's sub-domain {sub.domain}, conductors {sub.conductors}")
    assert sub.domain[:4] == pytest.approx((-2.0, 1.14, -2.0, 12.0))
    assert sub.conductors == ["edge"]
    for prism in sub.prisms:
        assert prism.polygon[:, 0].min() >= -2.0 and prism.polygon[:, 0].max() <= 1.14


def test_sub_domain_over_the_whole_domain_gives_the_shared_domain_columns(stack):
    # Make c wider than a, so that columns put in each other's place would show
    prisms = [wire(stack, "a", 0.0, 0.14, 0.0, 1.0), wire(stack, "b", 0.28, 0.42, 0.0, 1.0),
              wire(stack, "c", 0.56, 0.9, 0.0, 1.0)]
    problem = problem_of(stack, prisms, (-0.5, 1.2, -0.5, 1.5, 2.5))
    shared, _, _ = solve_domains(problem, ["a", "c"], None)
    apart, _, domains = solve_domains(problem, ["a", "c"], 10.0)
    print(f"a total {shared.total('a') * 1e15:.6f} and {apart.total('a') * 1e15:.6f} fF, "
          f"{len(domains)} domains")
    assert shared.total("c") > 1.03 * shared.total("a")
    # Each master's own grading differs from the shared one, so compare within the grid error
    for master in ("a", "c"):
        assert apart.total(master) == pytest.approx(shared.total(master), rel=0.005)
        assert apart.coupling(master, "b") == pytest.approx(shared.coupling(master, "b"), rel=0.005)
    assert len(domains) == 2 and [domain.masters for domain in domains] == [["a"], ["c"]]


def test_sub_domain_one_unknown_past_the_limit_is_refused(stack):
    domain = (-2.0, 12.0, -2.0, 4.0, 3.0)
    prisms = [wire(stack, "m", 5.0, 5.14, 0.0, 2.0), wire(stack, "n", 0.0, 0.14, 0.0, 2.0)]
    problem = problem_of(stack, prisms, domain)
    sub = sub_problem(problem, "m", 3.0)
    count = count_unknowns(node_owners(sub, make_grid(sub, ["m"])))
    print(f"sub-domain of {count} unknowns")
    matrix, _, domains = solve_domains(problem, ["m"], 3.0, limit=count)
    assert domains[0].unknowns == count
    with pytest.raises(FlowError, match=f"g_test/m: (at least )?{count} unknowns .* over the limit of {count - 1}"):
        solve_domains(problem, ["m"], 3.0, limit=count - 1)


# Comparison of two labels in scripts/grid_tasks.py

def grid_tasks():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import grid_tasks
    return grid_tasks


def two_master_matrix(scale_a=1.0, scale_b=1.0):
    """Return columns of masters a and b over a, b, c and d, with a's and b's couplings scaled."""
    columns = np.array([[10.0, -2.0], [-2.0, 8.0], [-0.05, -1.0], [-3.0, -0.02]]) * 1e-15
    columns[1:, 0] *= scale_a
    columns[[0, 2, 3], 1] *= scale_b
    return CapMatrix(["a", "b", "c", "d"], columns, ["a", "b"])


@pytest.mark.parametrize("first, second", [(1.01, 1.03), (1.03, 1.01)])
def test_label_differences_take_the_worst_master_in_either_order(first, second):
    differences = grid_tasks().differences
    reference = two_master_matrix()
    changed = two_master_matrix(first, second)
    total, coupling, totals, couplings = differences(changed, reference)
    print(f"scales {first}, {second}: worst total {total:.4f}, worst coupling {coupling:.4f}, "
          f"{totals} totals, {couplings} couplings")
    assert totals == 2
    # Count a's couplings to b and d and b's to a and c: 0.05 and 0.02 fall under 1% of the totals
    assert couplings == 4
    assert coupling == pytest.approx(max(first, second) - 1, rel=1e-9)
    assert total == 0.0


def test_label_differences_count_a_coupling_that_is_gone():
    differences = grid_tasks().differences
    reference = two_master_matrix()
    # Drop conductor d from the other label, as a sub-domain that does not reach it would
    changed = CapMatrix(["a", "b", "c"], reference.matrix[:3], ["a", "b"])
    _, coupling, _, _ = differences(changed, reference)
    assert coupling == pytest.approx(1.0)


def test_label_differences_of_a_label_without_a_master_fail():
    differences = grid_tasks().differences
    reference = two_master_matrix()
    changed = CapMatrix(["a", "b", "c", "d"], reference.matrix[:, :1], ["a"])
    with pytest.raises(FlowError):
        differences(changed, reference)


def test_case_with_a_bad_far_spacing_fails(tmp_path, stack):
    from farad_window.extraction.label import read_case

    path = tmp_path / "case.toml"
    body = '\n[[conductor]]\nname = "a"\nlayer = "met1"\nbox = [0, 0, 1, 1]\n'
    for far in ("0.01", '"wide"', "true"):
        path.write_text(f"domain = [0, 1, 0, 1, 3]\nh_far = {far}\n" + body)
        with pytest.raises(FlowError, match="h_far must be a length"):
            read_case(path, stack, 0.05)
    path.write_text("domain = [0, 1, 0, 1, 3]\nh_far = 0.2\n" + body)
    assert read_case(path, stack, 0.05).h_far == 0.2
