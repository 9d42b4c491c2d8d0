"""Tensor grid, nested levels and sub-domains"""

import numpy as np
import pytest

from farad_window import FlowError
from farad_window.extraction.grid import (ZONE_END, Grid, Prism, Problem, axis_lines, bisected, count_unknowns,
                                          footprint, halved, make_grid, node_owners, refined)
from farad_window.extraction.label import clip_polygon, solve_domains, sub_box, sub_problem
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


def problem_of(stack, prisms, domain=(-1.0, 5.0, -1.0, 4.0, 3.0), h_far=H_FAR, h_max=H_MAX):
    names = list(dict.fromkeys(prism.conductor for prism in prisms))
    return Problem("g_test", names, prisms, domain, stack, h_max, h_far=h_far)


def on_line(value, lines):
    return np.min(np.abs(np.asarray(lines) - value)) < 1e-12


# Lines

def test_required_lines_are_never_moved():
    # Required lines 5 nm apart inside a zone and far from it, with a far spacing four times h_max
    required = [0.0, 1.0, 1.005, 1.3, 2.0, 3.5, 3.505, 6.0]
    lines = axis_lines(required, H_MAX, zones=[(0.8, 1.6)], far=H_FAR)
    cells = np.diff(lines)
    print(f"{len(lines)} lines, cells {cells.min():.4f} to {cells.max():.4f} um")
    for value in required:
        assert on_line(value, lines), value
    middles = (lines[:-1] + lines[1:]) / 2
    assert cells[(middles > 0.8) & (middles < 1.6)].max() <= H_MAX + 1e-12
    assert cells.max() <= H_FAR + 1e-12
    assert cells.max() > 3 * H_MAX, "the far cells never grew"


def test_gap_takes_the_fewest_equal_cells():
    # A 1 um gap at 0.3 um takes 4 cells of 0.25; at exactly 0.25 um still 4
    for cap, count in ((0.3, 4), (0.25, 4), (0.2499, 5)):
        lines = axis_lines([0.0, 1.0], cap)
        print(f"cap {cap}: {np.round(np.diff(lines), 5).tolist()}")
        assert len(lines) == count + 1 and np.allclose(np.diff(lines), 1.0 / count)


def test_zone_end_near_a_line_adds_no_narrow_cell():
    lines = axis_lines([0.0, 1.0, 3.0], H_MAX, zones=[(0.0, 1.0 + ZONE_END / 2)], far=H_FAR)
    assert np.diff(lines).min() >= ZONE_END
    lines = axis_lines([0.0, 1.0, 3.0], H_MAX, zones=[(0.0, 1.0 + 2 * ZONE_END)], far=H_FAR)
    assert on_line(1.0 + 2 * ZONE_END, lines)


def test_every_edge_of_every_shape_is_a_line(stack):
    # One wire within NEAR of the master and one far from it, at odd coordinates
    prisms = [wire(stack, "master", 1.0, 1.14), wire(stack, "near", 1.283, 1.427),
              wire(stack, "far", 3.013, 3.157, 0.333, 2.777)]
    grid = make_grid(problem_of(stack, prisms), ["master"])
    for value in (1.0, 1.14, 1.283, 1.427, 3.013, 3.157):
        assert on_line(value, grid.x), value
    for value in (0.0, 3.0, 0.333, 2.777):
        assert on_line(value, grid.y), value
    cells = np.diff(grid.x)
    print(f"x: {len(grid.x)} lines, cells {cells.min():.4f} to {cells.max():.4f} um")
    assert cells.max() <= H_FAR + 1e-12 and cells.max() > H_MAX


def test_without_h_far_h_max_holds_everywhere(stack):
    prisms = [wire(stack, "master", 1.0, 1.14), wire(stack, "far", 3.013, 3.157)]
    grid = make_grid(problem_of(stack, prisms, h_far=None), ["master"])
    for value in (1.0, 1.14, 3.013, 3.157):
        assert on_line(value, grid.x)
    assert np.diff(grid.x).max() <= H_MAX + 1e-12


def test_near_conductors_that_touch_fail(stack):
    prisms = [wire(stack, "master", 1.0, 1.14), wire(stack, "touch", 1.14, 1.3)]
    with pytest.raises(FlowError, match="touch; they would be one node"):
        node_owners(problem_of(stack, prisms), make_grid(problem_of(stack, prisms), ["master"]))


# Nested levels

def test_bisected_axis_holds_every_line_of_its_parent():
    lines = np.array([0.0, 0.1, 0.35, 0.355, 1.0])
    fine = bisected(lines)
    print(f"{np.round(fine, 4).tolist()}")
    assert len(fine) == 2 * len(lines) - 1
    assert np.array_equal(fine[0::2], lines)
    assert np.allclose(fine[1::2], (lines[:-1] + lines[1:]) / 2)
    assert np.all(np.diff(fine) > 0)


def test_halved_grid_bisects_the_axes_asked_for(stack):
    grid = make_grid(problem_of(stack, [wire(stack, "master", 1.0, 1.14)]), ["master"])
    fine = halved(grid)
    assert fine.shape == tuple(2 * n - 1 for n in grid.shape) and fine.parent is grid
    flat = halved(grid, axes=(0, 2))
    assert flat.shape == (2 * grid.shape[0] - 1, grid.shape[1], 2 * grid.shape[2] - 1)
    assert np.array_equal(flat.y, grid.y)


def multilinear(x, y, z):
    return 1.0 + 2.0 * x + 3.0 * y - 5.0 * z + 0.7 * x * y * z


def test_refined_values_are_exact_for_a_multilinear_function():
    # Uneven cells, so that every corner of the table differs and each midpoint is off the coarse grid
    coarse = Grid(np.array([0.0, 0.1, 0.35, 1.0]), np.array([-1.0, 0.2, 0.25]), np.array([0.0, 0.5, 0.7, 2.0]))
    fine = halved(coarse)
    values = multilinear(*np.meshgrid(coarse.x, coarse.y, coarse.z, indexing="ij"))
    expected = multilinear(*np.meshgrid(fine.x, fine.y, fine.z, indexing="ij"))
    got = refined(values, fine)
    print(f"largest error {np.abs(got - expected).max():.2e} over {got.size} nodes; last cell's middle "
          f"{got[-2, -2, -2]:.6f} against {expected[-2, -2, -2]:.6f}")
    assert got.shape == fine.shape and np.allclose(got, expected, rtol=0, atol=1e-12)

    # A value off the multilinear form takes the mean of the cell's ends: x^2 at x = 0.675 from 0.35 and 1.0
    square = np.broadcast_to((coarse.x ** 2)[:, None, None], coarse.shape)
    assert refined(square, fine)[5, 0, 0] == pytest.approx((0.35 ** 2 + 1.0) / 2)


def test_refined_copies_an_axis_that_was_not_bisected_and_keeps_a_trailing_axis():
    coarse = Grid(np.array([0.0, 0.1, 0.35]), np.array([0.0, 1.0]), np.array([0.0, 0.5, 2.0]))
    fine = halved(coarse, axes=(0, 2))
    values = np.stack([multilinear(*np.meshgrid(coarse.x, coarse.y, coarse.z, indexing="ij")) * scale
                       for scale in (1.0, -2.0)], axis=-1)
    got = refined(values, fine)
    expected = multilinear(*np.meshgrid(fine.x, fine.y, fine.z, indexing="ij"))
    assert got.shape == fine.shape + (2,)
    assert np.allclose(got[..., 0], expected) and np.allclose(got[..., 1], -2.0 * expected)


def test_45_degree_conductor_owns_the_same_region_on_g_and_g2(stack):
    # A triangle whose hypotenuse runs at 45 degrees across the cells of G
    met1 = stack.conductors["met1"]
    triangle = np.array([[0.0, 0.0], [1.03, 0.0], [0.0, 1.03]])
    problem = Problem("tri", ["tri"], [Prism("tri", "met1", met1.bottom, met1.top, triangle)],
                      (-0.5, 1.5, -0.5, 1.5, 2.5), stack, 0.1)
    coarse = make_grid(problem)
    fine = halved(coarse)
    owner_coarse, owner_fine = node_owners(problem, coarse), node_owners(problem, fine)
    assert np.array_equal(owner_fine[0::2, 0::2, 0::2], owner_coarse)

    # Own a fine node exactly when every coarse node of the coarse element that holds it is owned
    k = int(np.searchsorted(fine.z, met1.bottom + 1e-9))
    plan = owner_coarse[:, :, k // 2] == 0
    low_x, low_y = np.arange(fine.shape[0]) // 2, np.arange(fine.shape[1]) // 2
    high_x = low_x + np.arange(fine.shape[0]) % 2
    high_y = low_y + np.arange(fine.shape[1]) % 2
    expected = (plan[np.ix_(low_x, low_y)] & plan[np.ix_(low_x, high_y)] & plan[np.ix_(high_x, low_y)]
                & plan[np.ix_(high_x, high_y)])
    assert np.array_equal(owner_fine[:, :, k] == 0, expected)

    # Marked by its outline instead, G/2 would own more: the rule is what keeps the pair nested
    rows, columns, outline = footprint(triangle, fine.x, fine.y)
    print(f"G/2 nodes on the conductor: {int(expected.sum())} from G's staircase, {int(outline.sum())} "
          f"inside the outline")
    assert outline.sum() > expected[rows, columns].sum()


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
    problem = problem_of(stack, prisms, (-0.5, 1.2, -0.5, 1.5, 2.5), h_far=0.4, h_max=0.1)
    shared = solve_domains(problem, ["a", "c"], None).matrix
    labels = solve_domains(problem, ["a", "c"], 10.0)
    apart, domains = labels.matrix, labels.domains
    print(f"a total {shared.total('a') * 1e15:.6f} and {apart.total('a') * 1e15:.6f} fF, "
          f"{len(domains)} domains")
    assert shared.total("c") > 1.03 * shared.total("a")
    # Each master's own fine zone differs from the shared one, so compare within the label error
    for master in ("a", "c"):
        print(f"{master} total {apart.total(master) * 1e15:.6f} apart, {shared.total(master) * 1e15:.6f} fF shared; "
              f"coupling to b {apart.coupling(master, 'b') * 1e15:.6f} apart, "
              f"{shared.coupling(master, 'b') * 1e15:.6f} fF shared")
        assert apart.total(master) == pytest.approx(shared.total(master), rel=0.005, abs=0)
        assert apart.coupling(master, "b") == pytest.approx(shared.coupling(master, "b"), rel=0.005, abs=0)
    assert len(domains) == 2 and [domain.masters for domain in domains] == [["a"], ["c"]]


def test_sub_domain_one_unknown_past_the_limit_is_refused(stack):
    domain = (-2.0, 12.0, -2.0, 4.0, 3.0)
    prisms = [wire(stack, "m", 5.0, 5.14, 0.0, 2.0), wire(stack, "n", 0.0, 0.14, 0.0, 2.0)]
    problem = problem_of(stack, prisms, domain, h_far=0.4, h_max=0.1)
    sub = sub_problem(problem, "m", 3.0)
    count = count_unknowns(node_owners(sub, halved(make_grid(sub, ["m"]))))
    print(f"sub-domain of {count} unknowns on G/2")
    labels = solve_domains(problem, ["m"], 3.0, limit=count)
    assert labels.domains[0].unknowns == count
    with pytest.raises(FlowError, match=f"g_test/m on G/2: (at least )?{count} unknowns .* over the limit "
                                        f"of {count - 1}"):
        solve_domains(problem, ["m"], 3.0, limit=count - 1)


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
