"""Sub-domains of medium and large windows: far-shape snapping, nested pairs and the truncation table"""

import numpy as np
import pytest

from farad_window import FlowError
from farad_window.extraction.grid import (Prism, Problem, box_of, count_unknowns, halved, make_grid, node_owners,
                                          snap_far)
from farad_window.extraction.label import (RATIO, SNAP_DISTANCE, SNAP_PITCH, WALLS, check_truncation, class_grid,
                                           read_truncation, solve_domains, sub_problem)
from farad_window.extraction.stack import read_stack


@pytest.fixture(scope="module")
def stack():
    return read_stack()


def wire(stack, name, x0, x1, y0, y1, layer="met1"):
    height = stack.conductors[layer]
    polygon = np.array([[x0, y0], [x1, y0], [x1, y1], [x0, y1]], dtype=float)
    return Prism(name, layer, height.bottom, height.top, polygon)


def array_problem(stack, domain=(-1.0, 5.0, -1.0, 2.5, 3.0)):
    # Lay a master line beside odd-placed far wires, one far wire 0.035 um wide
    prisms = [wire(stack, "m", 0.0, 0.14, 0.0, 1.5), wire(stack, "n", 0.31, 0.45, 0.0, 1.5),
              wire(stack, "f1", 1.237, 1.383, 0.0, 1.5), wire(stack, "f2", 2.613, 2.777, 0.0, 1.5),
              wire(stack, "thin", 3.51, 3.545, 0.0, 1.5), wire(stack, "f3", 4.161, 4.309, 0.0, 1.5)]
    names = list(dict.fromkeys(prism.conductor for prism in prisms))
    return Problem("t09_09_m1", names, prisms, domain, stack, 0.07, h_far=0.4)


def edges(problem, name):
    return [box_of(prism) for prism in problem.prisms if prism.conductor == name]


# Snapping

def test_far_shapes_move_onto_the_lattice_and_near_ones_stay(stack):
    problem = array_problem(stack)
    moved, count = snap_far(problem, ["m"], 0.5, 0.1)
    print(f"{count} shapes snapped: " + ", ".join(f"{prism.conductor} {np.round(box_of(prism)[[0, 3]], 4).tolist()}"
                                                 for prism in moved.prisms))
    assert count == 3
    for name in ("m", "n", "thin"):
        assert np.array_equal(edges(moved, name)[0], edges(problem, name)[0]), name
    for name, low, high in (("f1", 1.2, 1.4), ("f2", 2.6, 2.8), ("f3", 4.2, 4.3)):
        box = edges(moved, name)[0]
        assert box[0] == pytest.approx(low) and box[3] == pytest.approx(high), name
    grid, drawn = make_grid(moved, ["m"]), make_grid(problem, ["m"])
    print(f"G lines along x: {len(grid.x)} snapped, {len(drawn.x)} drawn")
    assert len(grid.x) < len(drawn.x)


def test_far_shape_that_would_vanish_keeps_its_edges(stack):
    moved, _ = snap_far(array_problem(stack), ["m"], 0.5, 0.1)
    # Keep the 0.035 um wire whole: both its edges round to 3.5
    assert np.array_equal(edges(moved, "thin")[0], edges(array_problem(stack), "thin")[0])


def test_far_shape_that_would_touch_another_conductor_keeps_its_edges(stack):
    # Put two far wires 0.06 um apart; snapped to 0.1 they would meet on the line at 2.5
    prisms = [wire(stack, "m", 0.0, 0.14, 0.0, 4.0), wire(stack, "left", 2.3, 2.46, 0.0, 4.0),
              wire(stack, "right", 2.52, 2.7, 0.0, 4.0)]
    problem = Problem("t09_09_m2", ["m", "left", "right"], prisms, (-2.0, 5.0, -2.0, 6.0, 4.0), stack, 0.07,
                      h_far=0.4)
    moved, count = snap_far(problem, ["m"], 0.5, 0.1)
    boxes = {name: edges(moved, name)[0] for name in ("left", "right")}
    assert count == 0
    print(f"{count} snapped; left {boxes['left'][[0, 3]]}, right {boxes['right'][[0, 3]]}")
    assert boxes["left"][3] < boxes["right"][0]
    node_owners(moved, halved(make_grid(moved, ["m"])))


def test_snapping_needs_a_master_with_a_shape(stack):
    with pytest.raises(FlowError, match="no master among"):
        snap_far(array_problem(stack), ["nothing"], 0.5, 0.1)


def test_snapping_moves_a_capacitance_little(stack):
    problem = array_problem(stack)
    drawn = solve_domains(problem, ["m"], None).matrix
    snapped = solve_domains(problem, ["m"], None, snap=(0.5, 0.1)).matrix
    change = abs(snapped.total("m") / drawn.total("m") - 1)
    print(f"total {drawn.total('m') * 1e15:.5f} drawn, {snapped.total('m') * 1e15:.5f} fF snapped, "
          f"change {100 * change:.4f}%; coupling {drawn.coupling('m', 'n') * 1e15:.5f} drawn, "
          f"{snapped.coupling('m', 'n') * 1e15:.5f} fF snapped")
    assert 0 < change < 0.00125
    assert snapped.coupling("m", "n") == pytest.approx(drawn.coupling("m", "n"), rel=0.005, abs=0)


# Sub-domains

def test_sub_domain_clipped_at_the_domain_edge_keeps_its_pair_nested(stack):
    problem = array_problem(stack)
    sub = sub_problem(problem, "m", 3.0)
    assert sub.domain[0] == problem.domain[0]
    snapped, _ = snap_far(sub, ["m"], SNAP_DISTANCE, SNAP_PITCH)
    coarse = make_grid(snapped, ["m"])
    fine = halved(coarse)
    print(f"sub-domain {sub.domain[:4]}, G {coarse.shape}, G/2 {fine.shape}")
    for lines, finer in ((coarse.x, fine.x), (coarse.y, fine.y), (coarse.z, fine.z)):
        assert np.array_equal(finer[0::2], lines)
    on_coarse = node_owners(snapped, coarse)
    on_fine = node_owners(snapped, fine)
    assert np.array_equal(on_fine[0::2, 0::2, 0::2], on_coarse)


def test_margin_one_step_past_the_limit_is_refused_with_the_count(stack):
    problem = array_problem(stack)
    counts = {}
    for margin in (1.0, 1.5):
        sub, _ = snap_far(sub_problem(problem, "m", margin), ["m"], SNAP_DISTANCE, SNAP_PITCH)
        counts[margin] = count_unknowns(node_owners(sub, halved(make_grid(sub, ["m"]))))
    print(f"G/2 unknowns by margin: {counts}")
    assert counts[1.0] < counts[1.5]
    labels = solve_domains(problem, ["m"], 1.0, limit=counts[1.0], snap=(SNAP_DISTANCE, SNAP_PITCH))
    assert labels.domains[0].unknowns == counts[1.0]
    with pytest.raises(FlowError, match=rf"t09_09_m1/m on G/2: (at least )?{counts[1.5]} unknowns .* over the "
                                        rf"limit of {counts[1.0]}"):
        solve_domains(problem, ["m"], 1.5, limit=counts[1.0], snap=(SNAP_DISTANCE, SNAP_PITCH))


# Truncation table

def table_text(size, h_max=0.07, **change):
    entry = {"margin": class_grid(size, h_max, "array")["margin"], "h_max": h_max, "h_far": class_grid(size, h_max, "array")["h_far"],
             "snap_distance": SNAP_DISTANCE, "snap_pitch": SNAP_PITCH, "walls": WALLS, "ratio": RATIO,
             "total": 0.0009, "coupling": 0.004, **change}
    return f"[{size}]\n" + "".join(f"{key} = {value}\n" for key, value in entry.items())


@pytest.mark.parametrize("size", ["medium", "large"])
def test_table_with_the_class_passes_and_without_it_refuses_naming_the_class(tmp_path, size):
    window = {"id": "t01_01_x1", "size": size}
    settings = class_grid(size, 0.07, "array")
    path = tmp_path / "truncation.toml"
    path.write_text(table_text(size))
    check_truncation(read_truncation(path), path, window, 0.07, settings)
    other = "large" if size == "medium" else "medium"
    path.write_text(table_text(other))
    with pytest.raises(FlowError, match=f"the {size} class has no measured truncation error"):
        check_truncation(read_truncation(path), path, window, 0.07, settings)


@pytest.mark.parametrize("key, value", [("h_max", 0.035), ("h_far", 0.8), ("margin", 6.0), ("snap_distance", 1.0),
                                        ("snap_pitch", 0.05), ("walls", WALLS / 2), ("ratio", 1.5)])
def test_table_measured_with_other_settings_refuses_naming_them(tmp_path, key, value):
    path = tmp_path / "truncation.toml"
    path.write_text(table_text("medium", **{key: value}))
    with pytest.raises(FlowError, match=f"medium class .* measured with {key} {value}"):
        check_truncation(read_truncation(path), path, {"id": "t01_01_m1", "size": "medium"}, 0.07,
                         class_grid("medium", 0.07, "array"))


def test_garbled_table_fails_naming_the_key(tmp_path):
    path = tmp_path / "truncation.toml"
    path.write_text(table_text("large").replace("total = 0.0009\n", ""))
    with pytest.raises(FlowError, match=r"\[large\] has no total"):
        read_truncation(path)
    path.write_text(table_text("large").replace("coupling = 0.004", 'coupling = "small"'))
    with pytest.raises(FlowError, match=r"\[large\] coupling must be a number"):
        read_truncation(path)
    path.write_text("[large\nmargin = 3")
    with pytest.raises(FlowError):
        read_truncation(path)


def test_unknown_size_class_has_no_grid_settings():
    with pytest.raises(FlowError, match="no grid settings for the size class huge"):
        class_grid("huge", 0.07, "array")


def test_only_array_windows_snap():
    for region, snapped in (("array", True), ("decoder", False), ("column", False), ("control", False)):
        settings = class_grid("medium", 0.07, region)
        print(f"medium {region}: {settings}")
        assert (settings["snap"] == (SNAP_DISTANCE, SNAP_PITCH)) == snapped and settings["margin"] == 3.0
    assert class_grid("small", 0.07, "array")["snap"] is None
