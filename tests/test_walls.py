"""Open space round a window: the growing cells, the sub-domains' faces and the walls table"""

import numpy as np
import pytest

from farad_window import FlowError
from farad_window.extraction.grid import Prism, Problem, Walls, growing, halved, make_grid
from farad_window.extraction.label import RATIO, WALLS, check_walls, class_grid, read_walls, sub_problem
from farad_window.extraction.reference import COUPLING_LIMIT, QUARTER, TOTAL_LIMIT, walls_misses
from farad_window.extraction.stack import read_stack


@pytest.fixture(scope="module")
def stack():
    return read_stack()


def wire_window(stack, x0=0.4, x1=0.54, distance=5.0, ratio=2.0) -> Problem:
    """Return a 2 by 1 um window holding one met1 wire across it, in open space."""
    met1 = stack.layers["met1"]
    polygon = np.array([[x0, 0.0], [x1, 0.0], [x1, 1.0], [x0, 1.0]])
    walls = Walls(distance, ratio, (0.0, 2.0, 0.0, 1.0, met1.top))
    return Problem("w_open", ["wire"], [Prism("wire", "met1", met1.bottom, met1.top, polygon)], walls.domain(),
                   stack, 0.05, h_far=0.2, walls=walls)


# Growing cells

def test_growing_cells_double_out_to_the_wall_and_the_last_is_cut():
    lines = growing(1.0, 1, 0.2, 2.0, 5.0)
    cells = np.diff([1.0] + lines)
    print(f"lines {lines}, cells {cells}")
    assert lines[-1] == pytest.approx(6.0)
    assert cells[:-1] == pytest.approx([0.2, 0.4, 0.8, 1.6])
    assert 0 < cells[-1] <= 3.2 and cells[-1] == pytest.approx(5.0 - 3.0)


def test_growing_cells_of_a_window_on_g_and_their_halves_on_g2(stack):
    problem = wire_window(stack)
    grid = make_grid(problem, ["wire"])
    print(f"x lines of G: {np.round(grid.x, 4)}")

    # Take the cells beyond the window's high face, which no fine zone reaches
    beyond = grid.x[grid.x >= 2.0 - 1e-9]
    cells = np.diff(beyond)
    print(f"cells beyond x = 2 um: {np.round(cells, 4)}")
    assert len(cells) == 5 and beyond[-1] == pytest.approx(2.0 + 5.0)
    assert np.allclose(cells[1:-1] / cells[:-2], 2.0)
    assert cells[0] == pytest.approx(0.2) and cells[-1] == pytest.approx(5.0 - 3.0)

    # Check that G/2 bisects every growing cell
    fine = halved(grid)
    fine_beyond = fine.x[fine.x >= 2.0 - 1e-9]
    assert np.allclose(fine_beyond[0::2], beyond) and np.allclose(fine_beyond[1::2], (beyond[:-1] + beyond[1:]) / 2)

    # Check the top: every interface of the stack above met1 stays a line, up to the wall
    interfaces = [z for z in stack.interfaces(problem.domain[4]) if z > stack.layers["met1"].top]
    print(f"z lines above met1: {np.round(grid.z[grid.z > stack.layers['met1'].top], 4)}")
    assert all(np.min(np.abs(grid.z - z)) < 1e-7 for z in interfaces)
    assert grid.z[-1] == pytest.approx(stack.layers["met1"].top + 5.0)


def test_fine_zone_past_a_face_keeps_its_cells_of_h(stack):
    problem = wire_window(stack, x0=0.0, x1=0.14)
    grid = make_grid(problem, ["wire"])
    zone = grid.x[(grid.x >= -0.5 - 1e-9) & (grid.x <= 0.0 + 1e-9)]
    print(f"lines within 0.5 um beyond the low face: {np.round(zone, 4)}")
    assert zone[0] == pytest.approx(-0.5) and np.max(np.diff(zone)) <= 0.05 + 1e-9
    outside = np.diff(grid.x[grid.x <= -0.5 + 1e-9])
    assert outside[-1] == pytest.approx(0.2)


# Sub-domains

def test_sub_domain_grows_only_where_it_reaches_the_window(stack):
    problem = wire_window(stack, x0=0.1, x1=0.24)
    near = sub_problem(problem, "wire", 0.3)
    print(f"sub-domain sides {near.walls.sides}, core {near.walls.core}, domain {near.domain}")
    assert near.walls.sides == (True, False, True, True)
    assert near.domain[0] == pytest.approx(-5.0) and near.domain[1] == pytest.approx(0.54)
    assert near.domain[2] == pytest.approx(-5.0) and near.domain[3] == pytest.approx(6.0)
    assert near.domain[4] == pytest.approx(problem.domain[4])


# Walls table

def table_text(size="small", walls=WALLS, ratio=RATIO, total=0.0002, coupling=0.003):
    return f"[{size}]\nwalls = {walls}\nratio = {ratio}\ntotal = {total}\ncoupling = {coupling}\n"


@pytest.mark.parametrize("kind, limit", [("total", TOTAL_LIMIT), ("coupling", COUPLING_LIMIT)])
def test_walls_term_just_past_its_quarter_misses_and_just_inside_holds(kind, limit):
    quarter = QUARTER * limit
    entry = {"total": 0.0, "coupling": 0.0}
    for share, misses in ((1.001, [kind]), (0.999, [])):
        entry[kind] = quarter * share
        print(f"{kind} {entry[kind]:.6f} against {quarter:.6f}: {walls_misses(entry)}")
        assert walls_misses(entry) == misses


def test_walls_table_without_the_class_refuses_naming_it(tmp_path):
    path = tmp_path / "walls.toml"
    path.write_text(table_text("medium"))
    check_walls(read_walls(path), path, {"id": "t01_01_m1", "size": "medium"}, class_grid("medium", 0.07, "array"))
    with pytest.raises(FlowError, match="the small class has no measured walls term") as caught:
        check_walls(read_walls(path), path, {"id": "t01_01_s1", "size": "small"}, class_grid("small", 0.07, "array"))
    print(caught.value)


@pytest.mark.parametrize("key, value", [("walls", WALLS / 2), ("ratio", 1.5)])
def test_walls_table_measured_with_other_walls_refuses_naming_them(tmp_path, key, value):
    path = tmp_path / "walls.toml"
    path.write_text(table_text(**{key: value}))
    with pytest.raises(FlowError, match=f"measured with {key} {value}") as caught:
        check_walls(read_walls(path), path, {"id": "t01_01_s1", "size": "small"}, class_grid("small", 0.07, "array"))
    print(caught.value)


@pytest.mark.parametrize("key, value", [("walls", '"far"'), ("ratio", "-2.0"), ("total", "nan"), ("coupling", "true")])
def test_garbled_walls_table_fails_naming_the_key(tmp_path, key, value):
    path = tmp_path / "walls.toml"
    text = table_text().replace(f"{key} = ", f"{key} = {value}\n# was ")
    path.write_text(text)
    with pytest.raises(FlowError, match=rf"\[small\] {key} must be a number of at least 0") as caught:
        read_walls(path)
    print(caught.value)


def test_missing_walls_table_fails_naming_the_script(tmp_path):
    with pytest.raises(FlowError, match="no measured walls term; run scripts/walls.py first"):
        read_walls(tmp_path / "walls.toml")
