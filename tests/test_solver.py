"""Field solver against closed forms"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from farad_window import FlowError
from farad_window.extraction import solver
from farad_window.extraction.capmatrix import CapMatrix
from farad_window.extraction.grid import Prism, Problem, axis_lines, grown, make_grid, node_owners
from farad_window.extraction.label import RATIO, WALLS, read_case, read_label, write_label
from farad_window.extraction.solver import mix, permittivity, solve, wrap_shares
from farad_window.extraction.stack import EPSILON0, read_stack

CASES = Path(__file__).parent / "cases/plates"
LIMIT = 0.005
PLATE_SPACING = 0.1     # um; a plate that spans the domain has a one-dimensional field


@pytest.fixture(scope="module")
def stack():
    return read_stack()


def series(stack, bottom, top):
    """Return the closed-form plate capacitance per area between two heights, F/um2."""
    resistance = 0.0
    for layer in stack.dielectrics:
        low, high = max(layer.bottom, bottom), min(layer.top, top)
        if high > low:
            resistance += (high - low) / layer.k
    return EPSILON0 / resistance


def check(name, value, expected):
    error = value / expected - 1
    print(f"  {name}: {value * 1e15:.6f} fF against {expected * 1e15:.6f} fF, {100 * error:+.4f}%")
    assert abs(error) <= LIMIT, name


# Closed-form cases

def test_plate_over_substrate(stack):
    problem = read_case(CASES / "plate_over_substrate.toml", stack, PLATE_SPACING)
    area = 2.0 * 2.0
    result = solve(problem, ["plate"])
    per_area = series(stack, 0.0, stack.conductors["met1"].bottom)
    print(f"closed form {per_area * 1e18:.3f} aF/um2 (the stack's 26.01)")
    assert per_area * 1e18 == pytest.approx(26.01, abs=0.01)
    check("total", result.matrix.total("plate"), per_area * area)
    check("ground", result.matrix.ground("plate"), per_area * area)


def test_solve_records_the_versions_of_petsc_and_of_the_hypre_library_it_loaded(stack):
    from petsc4py import PETSc

    result = solve(one_plate(stack), ["plate"])
    print(f"versions {result.versions}")
    assert result.versions["petsc"] == ".".join(map(str, PETSc.Sys.getVersion()))
    assert re.fullmatch(r"\d+\.\d+\.\d+", result.versions["hypre"])


@pytest.mark.parametrize("maps, match", [
    ("7f00-7f01 r-xp 0 08:01 1 /usr/lib/libpetsc_real.so.3.22\n", "no hypre library is loaded"),
    ("7f00-7f01 r-xp 0 08:01 1 /usr/lib/libHYPRE-2.32.0.so\n7f02-7f03 r-xp 0 08:01 2 /opt/libHYPRE-2.31.0.so\n",
     "several hypre libraries are loaded"),
])
def test_hypre_version_missing_or_twice_in_the_maps_fails(maps, match):
    with pytest.raises(FlowError, match=match) as caught:
        solver.engine_versions(maps)
    print(caught.value)


def test_hypre_version_read_from_the_library_name():
    maps = "7f00-7f01 r-xp 0 08:01 1 /usr/lib/x86_64-linux-gnu/libHYPRE-2.32.0.so\n" * 2
    print(solver.engine_versions(maps))
    assert solver.engine_versions(maps)["hypre"] == "2.32.0"


def test_two_plates(stack):
    problem = read_case(CASES / "two_plates.toml", stack, PLATE_SPACING)
    area = 2.0 * 2.0
    met1, met3 = stack.conductors["met1"], stack.conductors["met3"]
    result = solve(problem, ["lower", "upper"])
    matrix = result.matrix
    ground = series(stack, 0.0, met1.bottom) * area
    coupling = series(stack, met1.top, met3.bottom) * area
    print(f"two plates: {result.unknowns} unknowns, iterations {result.iterations}, "
          f"asymmetry {result.asymmetry:.1e}")
    check("met1 ground", matrix.ground("lower"), ground)
    check("met1 to met3", matrix.coupling("lower", "upper"), coupling)
    check("met3 to met1", matrix.coupling("upper", "lower"), coupling)
    check("met1 total", matrix.total("lower"), ground + coupling)
    check("met3 total", matrix.total("upper"), coupling)
    print(f"  met3 ground: {matrix.ground('upper') * 1e15:.2e} fF, shielded by met1")
    assert abs(matrix.ground("upper")) <= 1e-6 * coupling
    assert result.asymmetry <= 1e-6


@pytest.mark.xfail(strict=True, reason="the turned pair gives a left total of 1.901780 aF against 1.905717 aF "
                                       "along y (-0.21%) and a coupling of 1.454108 aF against 1.452247 aF "
                                       "(+0.13%), past rel 1e-6")
def test_wire_pair_turned_by_90_degrees_gives_the_same_capacitance(stack):
    along_y = read_case(CASES / "wire_pair.toml", stack, 0.035)
    x0, x1, y0, y1, top = along_y.domain
    turned = [Prism(prism.conductor, prism.layer, prism.bottom, prism.top, prism.polygon[:, ::-1])
              for prism in along_y.prisms]
    along_x = Problem("turned", along_y.conductors, turned, (y0, y1, x0, x1, top), stack, 0.035)
    first = solve(along_y, ["left"]).matrix
    second = solve(along_x, ["left"]).matrix
    print(f"along y {first.total('left') * 1e18:.6f} aF, along x {second.total('left') * 1e18:.6f} aF; coupling "
          f"{first.coupling('left', 'right') * 1e18:.6f} and {second.coupling('left', 'right') * 1e18:.6f} aF")
    assert second.total("left") == pytest.approx(first.total("left"), rel=1e-6, abs=0)
    assert second.coupling("left", "right") == pytest.approx(first.coupling("left", "right"), rel=1e-6, abs=0)


# Limits and bad geometry

def one_plate(stack, bottom=None, top=None, extra=()):
    met1 = stack.conductors["met1"]
    square = np.array([[0.0, 0.0], [1.0, 0.0], [1.0, 1.0], [0.0, 1.0]])
    prisms = [Prism("plate", "met1", met1.bottom if bottom is None else bottom,
                    met1.top if top is None else top, square)] + list(extra)
    names = sorted({prism.conductor for prism in prisms}, key=lambda name: name != "plate")
    return Problem("w_test", names, prisms, (-0.5, 1.5, -0.5, 1.5, 2.5), stack, 0.1)


def test_unknown_count_from_the_grid_lines(stack):
    """Count the grid of one met1 plate from its lines: 21 x 21 x nz nodes less the fixed ones."""
    problem = one_plate(stack)
    grid = make_grid(problem)
    # x and y: 20 cells of 0.1 um; z: every interface, with cells of at most 0.1 um between
    cells = np.diff(grid.z)
    print(f"z cells from {cells.min():.4f} to {cells.max():.4f} um, {len(grid.z)} lines")
    assert grid.shape[:2] == (21, 21)
    assert cells.max() <= 0.1 + 1e-12
    plate_layers = int(np.count_nonzero((grid.z >= 1.3761 - 1e-9) & (grid.z <= 1.7361 + 1e-9)))
    substrate, plate = 21 * 21, 11 * 11 * plate_layers
    count = int(np.count_nonzero(node_owners(problem, grid) < 0))
    print(f"grid {grid.shape}, {count} unknowns, {math.prod(grid.shape) - substrate - plate} counted from the lines")
    assert count == math.prod(grid.shape) - substrate - plate


def test_unknown_limit_refuses_one_past(stack):
    problem = one_plate(stack)
    grid = make_grid(problem)
    count = int(np.count_nonzero(node_owners(problem, grid) < 0))
    print(f"domain of {count} unknowns")
    result = solve(problem, ["plate"], limit=count)
    assert result.unknowns == count
    with pytest.raises(FlowError, match=f"w_test: (at least )?{count} unknowns .* over the limit of {count - 1}"):
        solve(problem, ["plate"], limit=count - 1)


def test_exact_count_refuses_where_the_bound_does_not(stack):
    """Two overlapping shapes of one conductor: the box bound counts the overlap twice."""
    met1 = stack.conductors["met1"]
    square = np.array([[0.5, 0.0], [1.0, 0.0], [1.0, 1.0], [0.5, 1.0]])
    problem = one_plate(stack, extra=[Prism("plate", "met1", met1.bottom, met1.top, square)])
    count = int(np.count_nonzero(node_owners(problem, make_grid(problem)) < 0))
    print(f"domain of {count} unknowns")
    with pytest.raises(FlowError, match=f"w_test: {count} unknowns .* over the limit of {count - 1}"):
        solve(problem, ["plate"], limit=count - 1)


def test_huge_grid_is_refused_before_its_nodes_are_marked(stack, monkeypatch):
    import farad_window.extraction.solver as solver

    problem = one_plate(stack)
    problem.h_max = 0.001
    # Fail the test if the node array were made for this grid
    monkeypatch.setattr(solver, "node_owners", lambda *args: pytest.fail("nodes marked"))
    with pytest.raises(FlowError, match=r"w_test: at least \d+ unknowns on a 2001 x 2001 x \d+ grid"):
        solver.solve(problem, ["plate"], limit=15_000_000)


def test_conductor_on_the_substrate_fails(stack):
    with pytest.raises(FlowError, match="plate is shorted to the substrate"):
        solve(one_plate(stack, bottom=0.0), ["plate"])


def test_floating_conductor_fails(stack):
    square = np.array([[0.2, 0.2], [0.4, 0.2], [0.4, 0.4], [0.2, 0.4]])
    # Put a conductor above the domain's top, where no grid node reaches it
    stray = Prism("stray", "met3", 3.0, 3.5, square)
    with pytest.raises(FlowError, match="conductor stray is floating"):
        solve(one_plate(stack, extra=[stray]), ["plate"])


def test_touching_conductors_fail(stack):
    met1 = stack.conductors["met1"]
    square = np.array([[1.0, 0.0], [1.4, 0.0], [1.4, 1.0], [1.0, 1.0]])
    neighbour = Prism("neighbour", "met1", met1.bottom, met1.top, square)
    with pytest.raises(FlowError, match="plate and neighbour touch|neighbour and plate touch"):
        solve(one_plate(stack, extra=[neighbour]), ["plate"])


def test_without_a_substrate_every_flux_ends_on_a_conductor(stack):
    """Two plates at the x ends of a domain with no substrate plane couple only to each other."""
    side = np.array([[0.0, 0.0], [0.2, 0.0], [0.2, 1.0], [0.0, 1.0]])
    other = side + np.array([1.8, 0.0])
    prisms = [Prism("left", "met1", 0.0, 3.0, side), Prism("right", "met1", 0.0, 3.0, other)]
    problem = Problem("lateral", ["left", "right"], prisms, (0.0, 2.0, 0.0, 1.0, 3.0), stack, 0.1,
                      substrate=False)
    result = solve(problem, ["left"])
    total, coupling = result.matrix.total("left"), result.matrix.coupling("left", "right")
    print(f"total {total * 1e15:.6f} fF, coupling {coupling * 1e15:.6f} fF, "
          f"substrate charge {result.substrate[0]:.1e} C")
    assert result.substrate[0] == 0.0
    assert coupling == pytest.approx(total, rel=1e-6, abs=0)


def test_shapes_on_a_layer_outside_the_window_stack_fail(tmp_path):
    from farad_window.extraction.label import label_run

    run = tiny_run(tmp_path)
    path = run / "win" / "t00_00_s1.json"
    manifest = json.loads(path.read_text())
    manifest["conductors"][0]["polygons"]["poly"] = [[[0.2, 0.0], [0.2, 1.0], [0.3, 1.0], [0.3, 0.0]]]
    path.write_text(json.dumps(manifest))
    with pytest.raises(FlowError, match="t00_00_s1: conductor bl_0_1 has shapes on poly"):
        label_run(run, jobs=1, log=print)


def test_unknown_master_fails(stack):
    with pytest.raises(FlowError, match="master wl_0 is not a conductor"):
        solve(one_plate(stack), ["wl_0"])


def test_bad_case_file_fails(tmp_path, stack):
    path = tmp_path / "bad.toml"
    path.write_text('domain = [0, 1, 0, 1]\n[[conductor]]\nname = "a"\nlayer = "met1"\nbox = [0, 0, 1, 1]\n')
    with pytest.raises(FlowError, match="domain needs"):
        read_case(path, stack)
    path.write_text('domain = [0, 1, 0, 1, 3]\n[[conductor]]\nname = "a"\nlayer = "met9"\nbox = [0, 0, 1, 1]\n')
    with pytest.raises(FlowError, match="layer met9"):
        read_case(path, stack)
    with pytest.raises(FlowError, match="cannot read case"):
        read_case(tmp_path / "missing.toml", stack)


# Grid and permittivity

def test_axis_lines_keep_required_and_spacing():
    lines = axis_lines([0.0, 0.3, 0.31, 1.0, 0.3 + 1e-9], 0.1)
    print(f"lines {np.round(lines, 4).tolist()}")
    for required in (0.0, 0.3, 0.31, 1.0):
        assert np.min(np.abs(lines - required)) < 1e-12
    assert np.max(np.diff(lines)) <= 0.1 + 1e-12
    assert np.min(np.diff(lines)) > 1e-6


def test_wrap_shares_of_one_box_with_its_corners():
    """A 0.3 um box on a 0.1 um grid, wrapped 0.03 um: strips of 30% and corners of 9%."""
    lines = np.arange(0, 11) * 0.1
    box = np.array([[0.3, 0.3], [0.6, 0.3], [0.6, 0.6], [0.3, 0.6]])
    shares = wrap_shares([box], 0.03, lines, lines)
    print(f"x wall {shares.along_x[2, 4]:.3f}, y wall {shares.along_y[4, 6]:.3f}, "
          f"corner {shares.corner[2, 2]:.4f}, inside {shares.inner[4, 4]:.3f}")
    assert shares.inner[4, 4] == pytest.approx(1.0)
    assert shares.along_x[2, 4] == pytest.approx(0.3) and shares.along_x[6, 4] == pytest.approx(0.3)
    assert shares.along_y[4, 2] == pytest.approx(0.3) and shares.along_y[4, 6] == pytest.approx(0.3)
    for corner in ((2, 2), (2, 6), (6, 2), (6, 6)):
        assert shares.corner[corner] == pytest.approx(0.09)
    assert shares.ring[1, 4] == 0 and shares.ring[4, 4] == 0


def test_wrap_shares_of_a_narrow_gap_are_the_union():
    """Two boxes 0.05 um apart, wrapped 0.03 um from both sides, fill the gap."""
    lines = np.array([0.0, 0.2, 0.25, 0.45])
    left = np.array([[0.0, 0.0], [0.2, 0.0], [0.2, 0.45], [0.0, 0.45]])
    right = np.array([[0.25, 0.0], [0.45, 0.0], [0.45, 0.45], [0.25, 0.45]])
    shares = wrap_shares([left, right], 0.03, lines, lines)
    print(f"gap share {shares.ring[1, 0]:.3f}")
    assert shares.ring[1, 0] == pytest.approx(1.0)
    # A wider gap of one 0.1 um cell is filled to 60%
    lines = np.array([0.0, 0.2, 0.3, 0.5])
    right = np.array([[0.3, 0.0], [0.5, 0.0], [0.5, 0.5], [0.3, 0.5]])
    shares = wrap_shares([left, right], 0.03, lines, np.array([0.0, 0.45]))
    assert shares.ring[1, 0] == pytest.approx(0.6)


def test_grown_polygon_of_a_45_degree_piece():
    triangle = np.array([[0.0, 0.0], [1.0, 0.0], [0.0, 1.0]])
    hull = grown(triangle, 0.1)
    print(f"hull {hull.round(3).tolist()}")
    # The square's corners at the right angle, and the 45 degree edge moved out by 0.1 along x and y
    assert {tuple(point) for point in hull.round(6)} == {(-0.1, -0.1), (1.1, -0.1), (1.1, 0.1),
                                                         (0.1, 1.1), (-0.1, 1.1)}


def test_lint_fills_the_corner_above_an_li1_edge(stack):
    """The cell beside an li1 top edge and above it is part LINT, as capiche grows li1."""
    li1 = stack.conductors["li1"]
    box = np.array([[0.0, 0.0], [1.0, 0.0], [1.0, 1.0], [0.0, 1.0]])
    problem = Problem("corner", ["wire"], [Prism("wire", "li1", li1.bottom, li1.top, box)],
                      (-0.5, 1.5, -0.5, 1.5, 2.0), stack, 0.075)
    grid = make_grid(problem)
    eps = permittivity(problem, grid)
    i = int(np.searchsorted(grid.x, 1.0))        # first cell right of the wire
    j = int(np.searchsorted(grid.y, 0.5)) - 1
    k = int(np.searchsorted(grid.z, li1.top))      # first cell above the li1 top
    print(f"cell x {grid.x[i]:.3f}-{grid.x[i + 1]:.3f}, z {grid.z[k]:.4f}-{grid.z[k + 1]:.4f}: "
          f"eps z {eps[2][i, j, k]:.3f} against NILD2 4.05")
    assert eps[2][i, j, k] > 4.05 + 0.5


def test_mix_is_series_across_and_parallel_along():
    series_value, parallel_value = mix(np.array([4.0]), 8.0, np.array([0.5]))
    print(f"series {series_value[0]:.4f}, parallel {parallel_value[0]:.4f}")
    assert series_value[0] == pytest.approx(1 / (0.5 / 8 + 0.5 / 4))
    assert parallel_value[0] == pytest.approx(6.0)


def test_liner_raises_sidewall_coupling_less_than_a_full_fill(stack):
    """A 0.03 um liner of k 3.5 beside met1 lowers the coupling of two wires against no liner."""
    problem = read_case(CASES / "wire_pair.toml", stack, 0.035)
    bare = read_stack()
    bare.conductors["met1"] = type(bare.conductors["met1"])("met1", "allm1", 1.3761, 0.36, None)
    bare.layers["met1"] = bare.conductors["met1"]
    with_liner = solve(problem, ["left"]).matrix.coupling("left", "right")
    problem.stack = bare
    without = solve(problem, ["left"]).matrix.coupling("left", "right")
    print(f"coupling with liner {with_liner * 1e18 / 0.01:.2f} aF/um, without {without * 1e18 / 0.01:.2f}")
    # The liner (k 3.5) replaces NILD3 (k 4.5) next to the walls
    assert with_liner < without
    assert with_liner > without * 3.5 / 4.5


# Label files

def test_label_file_round_trip(tmp_path):
    matrix = CapMatrix(["a", "b", "c"], np.array([[2.0e-15], [-0.5e-15], [-0.25e-15]]), ["a"])
    path = tmp_path / "w.npz"
    write_label(path, matrix, {"unknowns": 12, "window": "w"})
    again, meta = read_label(path)
    print(f"ground {again.ground('a') * 1e15:.6f} fF read back against 1.25 fF")
    assert again.names == ["a", "b", "c"] and again.masters == ["a"]
    assert again.ground("a") == pytest.approx(1.25e-15, rel=1e-6, abs=0)
    assert meta["unknowns"] == 12


def test_damaged_label_fails(tmp_path):
    path = tmp_path / "w.npz"
    path.write_bytes(b"PK\x03\x04 not a zip")
    with pytest.raises(FlowError, match="cannot read label"):
        read_label(path)


# Label step

def tiny_run(tmp_path, spacing=0.2, unknowns=15_000_000):
    """Write a run folder with one small window of two met1 wires and one li1 stub."""
    run = tmp_path / "run"
    (run / "win").mkdir(parents=True)
    window = {"id": "t00_00_s1", "size": "small", "side": 1.0, "region": "array", "masters": 2}
    (run / "windows.json").write_text(json.dumps({"study": "tiny", "seed": 3, "unknowns": unknowns,
                                                  "spacing": spacing, "windows": [window]}))
    def wire(name, layer, x0, x1):
        return {"name": name, "net": name, "layers": [layer], "main_layer": layer,
                "bbox": [x0, 0.0, x1, 1.0],
                "polygons": {layer: [[[x0, 0.0], [x0, 1.0], [x1, 1.0], [x1, 0.0]]]}}
    manifest = {"id": window["id"], "window": window, "conductor_layers": ["li1", "met1", "met2", "met3", "met4"],
                "cut_layers": ["mcon", "via", "via2", "via3"],
                "conductors": [wire("bl_0_1", "met1", 0.2, 0.34), wire("br_0_1", "met1", 0.48, 0.62),
                               wire("n1_2", "li1", 0.7, 0.87)]}
    (run / "win" / "t00_00_s1.json").write_text(json.dumps(manifest))
    return run


def test_label_run_writes_and_resumes(tmp_path):
    from farad_window.extraction.label import label_run

    run = tiny_run(tmp_path)
    lines = []
    first = label_run(run, jobs=1, log=lines.append)
    print("\n".join(lines))
    path = run / "label" / "t00_00_s1.npz"
    matrix, meta = read_label(path)
    print(f"masters {matrix.masters}, unknowns {meta['unknowns']}, iterations {meta['iterations']}")
    assert matrix.masters == ["bl_0_1", "br_0_1"]
    assert meta["unknowns"] == first[0]["unknowns"] > 0
    assert matrix.coupling("bl_0_1", "br_0_1") > 0
    data = path.read_bytes()

    # Run again: the window is skipped and its file left alone
    lines.clear()
    again = label_run(run, jobs=1, log=lines.append)
    print("\n".join(lines))
    assert again[0]["skipped"] and path.read_bytes() == data
    assert any("done before, skipped" in line for line in lines)


def test_label_run_refuses_a_window_over_the_limit(tmp_path):
    from farad_window.extraction.label import label_run

    run = tiny_run(tmp_path, unknowns=1000)
    with pytest.raises(FlowError, match=r"t00_00_s1, master bl_0_1 on G/2: (at least )?\d+ unknowns .* over the "
                                        r"limit of 1000"):
        label_run(run, jobs=1, log=print)
    assert not (run / "label" / "t00_00_s1.npz").exists()


def test_label_run_takes_the_limit_of_the_window_class(tmp_path):
    from farad_window.extraction.label import label_run

    run = tiny_run(tmp_path, unknowns={"small": 1000, "large": 20_000_000})
    lines = []
    with pytest.raises(FlowError, match=r"t00_00_s1, master bl_0_1 on G/2: (at least )?\d+ unknowns .* over the "
                                        r"limit of 1000"):
        label_run(run, jobs=1, log=lines.append)
    print("\n".join(lines))
    assert "unknown limit on G/2 small 1000, medium 15000000, large 20000000" in lines[0]


def test_solve_short_of_the_residual_fails(stack, monkeypatch):
    import farad_window.extraction.solver as solver

    # Allow one CG iteration, which cannot reach a relative residual of 1e-8
    monkeypatch.setattr(solver, "MAX_ITERATIONS", 1)
    with pytest.raises(FlowError, match=r"w_test: the solve for plate stopped at a relative residual of"):
        solver.solve(one_plate(stack), ["plate"])


def sized_run(tmp_path, size):
    """Return the tiny run with its window put in another size class."""
    run = tiny_run(tmp_path)
    plan = json.loads((run / "windows.json").read_text())
    plan["windows"][0]["size"] = size
    (run / "windows.json").write_text(json.dumps(plan))
    return run


def measured(tmp_path, monkeypatch, text):
    """Return the label module reading a truncation table of the given text, with h_far 0.2 um."""
    import farad_window.extraction.label as label

    table = tmp_path / "truncation.toml"
    table.write_text(text)
    monkeypatch.setattr(label, "truncation_path", lambda stack_file: table)
    monkeypatch.setattr(label, "FAR_SPACINGS", dict.fromkeys(label.FAR_SPACINGS, 0.2))
    return label


MEDIUM = ("[medium]\nmargin = 3.0\nh_max = {h_max}\nh_far = 0.2\nsnap_distance = 0.5\nsnap_pitch = 0.1\n"
          "walls = {walls}\nratio = {ratio}\ntotal = 0.001\ncoupling = 0.002\n")


def test_label_of_a_class_without_measured_truncation_fails(tmp_path, monkeypatch):
    label = measured(tmp_path, monkeypatch, MEDIUM.format(h_max=0.2, walls=WALLS, ratio=RATIO))
    with pytest.raises(FlowError, match="t00_00_s1: the large class has no measured truncation error"):
        label.label_run(sized_run(tmp_path, "large"), jobs=1, log=print)


def test_label_with_truncation_measured_on_another_grid_fails(tmp_path, monkeypatch):
    label = measured(tmp_path, monkeypatch, MEDIUM.format(h_max=0.07, walls=WALLS, ratio=RATIO))
    with pytest.raises(FlowError, match=r"medium class .* was measured with h_max 0.07 \(the run's is 0.2\)$"):
        label.label_run(sized_run(tmp_path, "medium"), jobs=1, log=print)


def test_medium_window_labels_each_master_on_its_sub_domain(tmp_path, monkeypatch):
    label = measured(tmp_path, monkeypatch, MEDIUM.format(h_max=0.2, walls=WALLS, ratio=RATIO))
    run = sized_run(tmp_path, "medium")
    records = label.label_run(run, jobs=1, log=print)
    matrix, meta = read_label(run / "label" / "t00_00_s1.npz")
    print(f"domains {[domain['name'] for domain in meta['domains']]}, peak {meta['peak_mb']} MB")
    assert [domain["masters"] for domain in meta["domains"]] == [["bl_0_1"], ["br_0_1"]]
    assert meta["margin"] == 3.0 and records[0]["unknowns"] == max(d["unknowns"] for d in meta["domains"])
    assert matrix.coupling("bl_0_1", "br_0_1") > 0 and meta["peak_mb"] > 0


def test_label_with_truncation_measured_between_closer_walls_fails(tmp_path, monkeypatch):
    label = measured(tmp_path, monkeypatch, MEDIUM.format(h_max=0.2, walls=WALLS / 2, ratio=RATIO))
    with pytest.raises(FlowError, match=rf"measured with walls {WALLS / 2} \(the run's is {WALLS}\)"):
        label.label_run(sized_run(tmp_path, "medium"), jobs=1, log=print)


def test_damaged_truncation_table_fails(tmp_path, monkeypatch):
    label = measured(tmp_path, monkeypatch, "[medium]\nmargin = 3.0\nh_max = 0.1\n")
    with pytest.raises(FlowError, match=r"\[medium\] has no"):
        label.label_run(sized_run(tmp_path, "medium"), jobs=1, log=print)
    (tmp_path / "truncation.toml").write_text("[medium\n")
    with pytest.raises(FlowError, match="truncation table"):
        label.label_run(tmp_path / "run", jobs=1, log=print)


def test_label_run_takes_only_the_classes_asked_for(tmp_path):
    from farad_window.extraction.label import label_run

    run = tiny_run(tmp_path)
    lines = []
    assert label_run(run, jobs=1, log=lines.append, sizes=("medium", "large")) == []
    print("\n".join(lines))
    assert not (run / "label" / "t00_00_s1.npz").exists()
    assert lines[0].startswith("label: 0 windows") and "1 windows of other size classes left out" in lines[0]
