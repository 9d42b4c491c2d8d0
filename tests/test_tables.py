"""NLDM table tests"""

import pytest

from farad_window import FlowError
from farad_window.timing.tables import (Miss, allowed_error, check_points, interpolate, judge,
                                        refine, worst)

SLEWS = [0.1, 0.2, 0.4]
LOADS = [0.01, 0.02, 0.05]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 7.0, 5.0],
          [6.0, 8.0, 13.0]]
PS = 1e-12


def bilinear(i, j, x, y):
    """Return the area-weighted mean of the four corners of cell (i, j)."""
    x0, x1 = SLEWS[i], SLEWS[i + 1]
    y0, y1 = LOADS[j], LOADS[j + 1]
    total = (VALUES[i][j] * (x1 - x) * (y1 - y) + VALUES[i + 1][j] * (x - x0) * (y1 - y)
             + VALUES[i][j + 1] * (x1 - x) * (y - y0) + VALUES[i + 1][j + 1] * (x - x0) * (y - y0))
    return total / ((x1 - x0) * (y1 - y0))


@pytest.mark.parametrize("x, y, i, j", [
    (0.13, 0.012, 0, 0),     # off the grid, first cell
    (0.33, 0.041, 1, 1),     # off the grid, last interval of both axes
    (0.15, 0.045, 0, 1),     # off the grid, last load interval only
])
def test_interpolate_off_grid(x, y, i, j):
    value = interpolate(SLEWS, LOADS, VALUES, x, y)
    print(f"tables: ({x}, {y}) -> {value:.6f}")
    assert value == pytest.approx(bilinear(i, j, x, y), rel=1e-12)


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(3))
def test_interpolate_at_grid_points(i, j):
    value = interpolate(SLEWS, LOADS, VALUES, SLEWS[i], LOADS[j])
    print(f"tables: grid point ({i}, {j}) -> {value:.6f}")
    assert value == pytest.approx(VALUES[i][j], rel=1e-12)


def test_interpolate_shape_mismatch_fails():
    with pytest.raises(FlowError) as caught:
        interpolate(SLEWS, LOADS, [row[:2] for row in VALUES], 0.15, 0.015)
    print(f"tables: short rows -> {caught.value}")
    assert "shape" in str(caught.value)


@pytest.mark.parametrize("simulated, bound", [(100 * PS, 5 * PS), (10 * PS, 2 * PS)],
                         ids=["percent", "floor"])
def test_allowed_error_edges(simulated, bound):
    print(f"tables: {simulated / PS:.0f} ps simulated allows {allowed_error(simulated) / PS:.3f} ps")
    assert allowed_error(simulated) == pytest.approx(bound, rel=1e-12, abs=0)

    # Check errors either side of the bound, with the simulated value held
    past = Miss("cell_rise", 0.1, 0.01, "slew", 0, 0, simulated + 1.01 * bound, simulated)
    inside = Miss("cell_rise", 0.1, 0.01, "slew", 0, 0, simulated - 0.99 * bound, simulated)
    assert past.ratio > 1.0
    assert inside.ratio < 1.0


def grid_and_checks(table_s):
    """Return a flat table of table_s and check points that all match it."""
    grid = {(slew, load): table_s for slew in SLEWS for load in LOADS}
    measured = {(slew, load): table_s for slew, load, *_ in check_points(SLEWS, LOADS)}
    return grid, measured


# The bound edge is the simulated value s at which |table - s| equals the bound for s
@pytest.mark.parametrize("table_s, edge", [(100 * PS, 100 * PS / 0.95), (10 * PS, 12 * PS)],
                         ids=["percent", "floor"])
def test_judge_flags_only_the_point_past_the_bound(table_s, edge):
    grid, measured = grid_and_checks(table_s)
    points = check_points(SLEWS, LOADS)
    past, inside = points[2][:2], points[-1][:2]

    # Place one check point either side of the bound edge
    measured[past] = edge + 0.01 * PS
    measured[inside] = edge - 0.01 * PS

    misses = judge("cell_rise", SLEWS, LOADS, grid, measured)
    print(f"tables: judge at {table_s / PS:.0f} ps -> {[miss.describe() for miss in misses]}")
    assert [(miss.slew, miss.load) for miss in misses] == [past]


def test_judge_missing_check_point_fails():
    grid, measured = grid_and_checks(100 * PS)
    slew, load, *_ = check_points(SLEWS, LOADS)[4]
    del measured[(slew, load)]
    with pytest.raises(FlowError) as caught:
        judge("cell_fall", SLEWS, LOADS, grid, measured)
    print(f"tables: missing point -> {caught.value}")
    assert "cell_fall" in str(caught.value)
    assert "not simulated" in str(caught.value)


def test_worst_picks_the_larger_miss_in_either_order():
    small = Miss("cell_rise", 0.15, 0.01, "slew", 0, 0, 107 * PS, 100 * PS)
    large = Miss("cell_rise", 0.1, 0.015, "load", 0, 0, 112 * PS, 100 * PS)
    print(f"tables: ratios {small.ratio:.2f} and {large.ratio:.2f}")
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    assert worst([]) is None


@pytest.mark.parametrize("kind, slews, loads", [
    ("slew", [0.1, 0.2, 0.3, 0.4], LOADS),
    ("load", SLEWS, [0.01, 0.02, 0.035, 0.05]),
    ("centre", [0.1, 0.2, 0.3, 0.4], [0.01, 0.02, 0.035, 0.05]),
])
def test_refine_adds_the_midpoints(kind, slews, loads):
    miss = Miss("cell_rise", 0.0, 0.0, kind, 1, 1, 110 * PS, 100 * PS)
    new_slews, new_loads = refine(SLEWS, LOADS, [miss])
    print(f"tables: {kind} miss -> slews {new_slews}, loads {new_loads}")
    assert new_slews == pytest.approx(slews, rel=1e-12)
    assert new_loads == pytest.approx(loads, rel=1e-12)


def test_check_points_count():
    points = check_points([0.1, 0.2, 0.4], [0.01, 0.02, 0.05, 0.1])
    kinds = [point[2] for point in points]
    print(f"tables: 3x4 grid -> {len(points)} check points")
    assert len(points) == 2 * 4 + 3 * 3 + 2 * 3
    assert (kinds.count("slew"), kinds.count("load"), kinds.count("centre")) == (8, 9, 6)
