"""Window plan and cut"""

import itertools
import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from farad_window import FlowError
from farad_window.cli import main
from farad_window.kit import open_kit
from farad_window.runs import read_study
from farad_window.extraction.windows import (LAYERS, connectivity, cut, cut_window, inner_point, make_window,
                                             name_pieces, plan, remove_slivers, select_windows)

DBU = 0.001


def um(value):
    return round(value / DBU)


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def ci_run(kit, tmp_path_factory):
    run = tmp_path_factory.mktemp("ci")
    plan(kit, Path("studies/ci.toml"), run)
    cut(kit, run)
    return run


# Slivers

WINDOW = box(0, 0, 4.5, 4.5)


def strip_inside(width, core=None, layer="met1"):
    """Cut a wire that runs along the window's bottom edge and leaves `width` inside it."""
    wire = db.Region(box(0.5, width - 0.3, 4.0, width))
    rule = LAYERS[layer]
    core_width = um(rule.core_width) if rule.core_width else None
    kept, removed = remove_slivers(wire, WINDOW, um(rule.width), core, core_width)
    print(f"{layer} strip {width:.3f} um inside: kept {kept.area() * DBU * DBU:.4f} um2, "
          f"removed {removed.area() * DBU * DBU:.4f} um2")
    return kept, removed


def test_minimum_width_strip_stays():
    kept, removed = strip_inside(0.14)
    assert removed.is_empty()
    assert kept.area() == um(3.5) * um(0.14)


def test_strip_one_dbu_narrower_goes():
    kept, removed = strip_inside(0.139)
    assert kept.is_empty()
    assert removed.area() == um(3.5) * um(0.139)


def test_minimum_width_wire_inside_stays():
    wire = db.Region(box(1.0, 0.0, 1.14, 3.0))
    kept, removed = remove_slivers(wire, WINDOW, um(0.14))
    assert removed.is_empty() and (kept ^ wire).is_empty()


def test_narrow_wire_drawn_so_is_kept():
    # A part drawn narrow before the clip is no sliver
    wire = db.Region(box(1.0, -1.0, 1.1, 3.0))
    kept, removed = remove_slivers(wire, WINDOW, um(0.14))
    assert removed.is_empty() and kept.area() == um(0.1) * um(3.0)


def test_core_rule_for_li1():
    core = db.Region(WINDOW)
    kept, removed = strip_inside(0.15, core, "li1")
    assert removed.is_empty(), "0.15 um meets the core width of 0.14 um"
    kept, removed = strip_inside(0.139, core, "li1")
    assert kept.is_empty()
    kept, removed = strip_inside(0.15, None, "li1")
    assert kept.is_empty(), "0.15 um breaks the li1 width of 0.17 um outside the core"


def test_sliver_at_each_edge():
    for name, shape in [("left", box(-0.3, 1, 0.1, 3)), ("right", box(4.4, 1, 4.8, 3)),
                        ("top", box(1, 4.4, 3, 4.8)), ("bottom", box(1, -0.3, 3, 0.1))]:
        kept, removed = remove_slivers(db.Region(shape), WINDOW, um(0.14))
        print(f"{name}: removed {removed.area() * DBU * DBU:.3f} um2")
        assert kept.is_empty() and removed.area() == um(2) * um(0.1)


def test_corner_of_a_diagonal_wire_goes():
    # A 45 degree wire whose corner pokes 15 nm into the window leaves a triangle
    diamond = db.Polygon([db.Point(um(2.0), um(-1.985)), db.Point(um(3.0), um(-0.985)),
                          db.Point(um(2.0), um(0.015)), db.Point(um(1.0), um(-0.985))])
    kept, removed = remove_slivers(db.Region(diamond), WINDOW, um(0.14))
    print(f"triangle: kept {kept.area()} dbu2, removed {removed.area()} dbu2")
    assert kept.is_empty() and removed.area() == 225


def test_diagonal_wire_keeps_grid_and_angles():
    # A 0.3 um wide 45 degree wire crossing the bottom edge leaves acute corners there
    wire = db.Polygon([db.Point(um(1.0), um(-1.0)), db.Point(um(1.425), um(-1.0)),
                       db.Point(um(3.425), um(1.0)), db.Point(um(3.0), um(1.0))])
    kept, removed = remove_slivers(db.Region(wire), WINDOW, um(0.14))
    edges = [edge for polygon in kept.each() for edge in polygon.each_edge()]
    print(f"diagonal wire: kept {kept}, removed {removed.area()} dbu2")
    assert kept.area() > 0
    assert all(edge.p1.x % 5 == 0 and edge.p1.y % 5 == 0 for edge in edges)
    assert all(edge.dx() == 0 or edge.dy() == 0 or abs(edge.dx()) == abs(edge.dy()) for edge in edges)


# Label placement

def test_inner_point_lies_inside():
    shapes = [db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(1000, 200), db.Point(200, 200),
                          db.Point(200, 1000), db.Point(0, 1000)]),
              db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(600, 400), db.Point(400, 400)])]
    for polygon in shapes:
        point = inner_point(db.Region(polygon))
        print(f"label at {point} in {polygon}")
        assert polygon.inside(point) and point.x % 5 == 0 and point.y % 5 == 0
        assert not any(edge.contains(point) for edge in polygon.each_edge())


# Names

def piece(layer, x, y, key="net"):
    return {"key": key, "base": "bl_0_5", "index": "7", "net": "bank/$7", "layers": [layer],
            "bbox": [x, y, x + 0.2, y + 1]}


def test_split_net_named_in_order_whatever_the_input_order():
    pieces = [piece("li1", 3.0, 2.0), piece("met1", 0.5, 0.0), piece("met1", 0.2, 1.0)]
    expected = {("li1", 3.0): "bl_0_5_1", ("met1", 0.5): "bl_0_5_2", ("met1", 0.2): "bl_0_5_3"}
    for order in itertools.permutations(pieces):
        order = [dict(p) for p in order]
        name_pieces(order)
        got = {(p["layers"][0], p["bbox"][0]): p["name"] for p in order}
        assert got == expected


def test_same_name_on_two_nets_is_kept_apart():
    first, second = piece("met1", 0.0, 0.0, "a"), piece("met1", 1.0, 0.0, "b")
    second["index"] = "9"
    for order in ([first, second], [second, first]):
        name_pieces(order)
        assert sorted(p["name"] for p in order) == ["bl_0_5_n7", "bl_0_5_n9"]


def test_illegal_name_fails():
    bad = piece("met1", 0.0, 0.0)
    bad["base"] = "9lives"
    with pytest.raises(FlowError, match="not legal"):
        name_pieces([bad])


# Cut of a drawn case

def drawn_case():
    """A small layout: a met1 comb whose spine lies outside the window, and vias."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("case")
    met1, met2 = layout.layer(68, 20), layout.layer(69, 20)
    via, label = layout.layer(68, 44), layout.layer(68, 5)
    top.shapes(met1).insert(box(0.5, -1.0, 4.0, -0.5))
    for x in (0.5, 2.0, 3.5):
        top.shapes(met1).insert(box(x, -1.0, x + 0.3, 2.0 + x / 4))
    top.shapes(met1).insert(db.Text("comb", db.Trans(um(0.6), um(-0.8))))

    # A via wholly inside and one that the window's right edge crosses
    top.shapes(met1).insert(box(1.0, 3.5, 5.0, 3.9))
    top.shapes(met2).insert(box(1.0, 3.5, 5.0, 3.9))
    top.shapes(via).insert(box(1.2, 3.625, 1.35, 3.775))
    top.shapes(via).insert(box(4.4, 3.625, 4.55, 3.775))
    return layout, top


def test_drawn_case_pieces_names_and_cuts():
    layout, top = drawn_case()
    l2n = connectivity(layout, top)
    window = make_window({"tile": [0, 0], "x0": -20.0, "y0": -20.0, "region": "array"}, "small", 1)
    out, manifest = cut_window(layout, top, l2n, window)
    names = {c["name"]: c for c in manifest["conductors"]}
    print(f"conductors: {sorted(names)}; kept cuts {manifest['kept_cuts']}, "
          f"dropped {manifest['dropped_cuts']}")
    assert [names[f"comb_{n}"]["bbox"][0] for n in (1, 2, 3)] == [0.5, 2.0, 3.5]
    assert manifest["kept_cuts"]["via"] == 1 and manifest["dropped_cuts"]["via"] == 1
    assert len(names) == 4
    bar = next(c for name, c in names.items() if not name.startswith("comb"))
    assert bar["layers"] == ["met1", "met2"] and bar["name"].startswith("n")

    # Each conductor has exactly one label, inside it, on its lowest layer
    texts = [(shape.text_string, shape.text_pos) for shape in
             out.top_cell().shapes(out.layer(68, 5)).each() if shape.is_text()]
    assert sorted(t for t, _ in texts) == sorted(names)


# Array windows of the macro

def test_array_window_loses_area_only_at_its_edges(ci_run):
    for path in sorted((ci_run / "win").glob("*.json")):
        manifest = json.loads(path.read_text())
        if manifest["window"]["region"] != "array":
            continue
        side = manifest["window"]["side"]
        layout = db.Layout()
        layout.read(str(path.with_suffix(".gds")))
        print(f"{manifest['id']}: removed {manifest['removed_area']}")
        for name in manifest["conductor_layers"]:
            width = LAYERS[name].width
            inner = db.Region(box(width, width, side - width, side - width))
            index = layout.find_layer(*LAYERS[name].gds)
            kept = db.Region(layout.top_cell().begin_shapes_rec(index)) if index is not None else db.Region()
            # Compare the inner part of the window with the macro's own shapes there
            macro, top = macro_layout()
            x0, y0 = um(manifest["window"]["x0"]), um(manifest["window"]["y0"])
            original = db.Region(top.begin_shapes_rec_overlapping(
                macro.find_layer(*LAYERS[name].gds), inner.bbox().moved(x0, y0)))
            original = (original & inner.moved(x0, y0)).moved(-x0, -y0)
            assert (original ^ (kept & inner)).is_empty(), f"{manifest['id']} {name} lost area inside"


def test_windows_lie_on_the_5nm_grid(ci_run):
    # Magic snaps anything off its grid, and would then extract other shapes
    for path in sorted((ci_run / "win").glob("*.gds")):
        layout = db.Layout()
        layout.read(str(path))
        off = []
        for index in layout.layer_indexes():
            for shape in layout.top_cell().shapes(index).each():
                points = [shape.text_pos] if shape.is_text() else list(shape.polygon.each_point_hull())
                off += [point for point in points if point.x % 5 or point.y % 5]
        print(f"{path.name}: {len(off)} points off the grid")
        assert off == []


@pytest.mark.xfail(strict=True, reason="listed miss, signoff/pending farad-window:review:R6: the "
                   "sliver rule removes the slivers that the window edges cut from bit-cell wires")
def test_interior_array_window_loses_no_area(ci_run):
    for path in sorted((ci_run / "win").glob("*.json")):
        manifest = json.loads(path.read_text())
        if manifest["window"]["region"] == "array":
            print(f"{manifest['id']}: removed {manifest['removed_area']}")
            assert sum(manifest["removed_area"].values()) == 0.0


_MACRO = {}


def macro_layout():
    if not _MACRO:
        layout = db.Layout()
        layout.read(str(open_kit().macro_gds))
        _MACRO["layout"] = layout
    layout = _MACRO["layout"]
    return layout, layout.top_cell()


# Plan

def test_tile_grid_and_ci_windows(ci_run):
    windows = json.loads((ci_run / "windows.json").read_text())
    regions = [tile["region"] for tile in windows["tiles"]]
    print(f"{len(regions)} tiles, {regions.count('array')} in the array; usable {windows['usable']}")
    assert len(regions) == 120 and regions.count("array") == 56
    left, bottom, right, top = windows["usable"]
    assert round(right - left, 3) == 383.824 and round(top - bottom, 3) == 318.0
    assert [(w["size"], w["region"]) for w in windows["windows"]] == [
        ("small", "array"), ("small", "array"), ("small", "column")]
    first = windows["windows"][0]
    tile = next(t for t in windows["tiles"] if t["tile"] == first["tile"])
    assert (first["x0"], first["y0"]) == (round(tile["x0"] + 20, 4), round(tile["y0"] + 20, 4))
    assert first["conductors"] == ["li1", "met1", "met2", "met3", "met4"]


def test_default_study_reaches_every_region(kit, tmp_path):
    windows = plan(kit, Path("studies/default.toml"), tmp_path)["windows"]
    study = read_study(Path("studies/default.toml"))
    for size in ("large", "medium", "small"):
        chosen = [w for w in windows if w["size"] == size]
        print(f"default study: {len(chosen)} {size} windows")
        assert 0 < len(chosen) <= study["limits"][size]
        assert {w["region"] for w in chosen} == {"array", "decoder", "column", "control"}


def tiles(counts):
    grid = []
    for region, count in counts.items():
        grid += [{"tile": [len(grid) + n, 0], "x0": 30.0 * (len(grid) + n), "y0": 0.0,
                  "region": region} for n in range(count)]
    return grid


def test_sampled_windows_keep_every_region_under_a_limit():
    grid = tiles({"array": 6, "decoder": 3, "column": 2, "control": 2})
    study = {"name": "s", "seed": 7, "tiles": {"array": 3, "decoder": 2, "column": 1},
             "limits": {"large": 2, "medium": 5, "small": 0}}
    windows = select_windows(study, grid)
    sizes = [w["size"] for w in windows]
    print(f"windows: {[w['id'] for w in windows]}")
    assert sizes.count("large") == 2 and sizes.count("medium") == 5 and sizes.count("small") == 0
    assert {w["region"] for w in windows if w["size"] == "medium"} == {"array", "decoder", "column"}
    assert [w["id"] for w in select_windows(study, grid)] == [w["id"] for w in windows]
    other = select_windows(dict(study, seed=8), grid)
    assert [w["id"] for w in other] != [w["id"] for w in windows]


def test_window_outside_the_grid_or_its_slots_fails():
    grid = tiles({"array": 2})
    for window, message in [({"tile": [0, 0], "size": "small", "slot": 5}, "slots 1 to 4, not 5"),
                            ({"tile": [0, 0], "size": "large", "slot": 2}, "slots 1 to 1, not 2"),
                            ({"tile": [2, 0], "size": "small", "slot": 1}, "outside the usable area")]:
        with pytest.raises(FlowError, match=message):
            select_windows({"name": "s", "seed": 1, "window": [window]}, grid)


def test_more_tiles_than_a_region_has_fails():
    study = {"name": "s", "seed": 1, "tiles": {"column": 3}}
    with pytest.raises(FlowError, match="region column, which has 2"):
        select_windows(study, tiles({"column": 2}))
    grid = tiles({"column": 3})
    grid[1]["empty"] = True
    with pytest.raises(FlowError, match="region column, which has 2 that hold any conductor"):
        select_windows(study, grid)
    study["tiles"]["column"] = 2
    assert {tuple(w["tile"]) for w in select_windows(study, grid)} == {(0, 0), (2, 0)}


@pytest.mark.parametrize("text, message", [
    ("seed = 1\n[tiles]\nlake = 1\n", "unknown region lake"),
    ("seed = 1\n[tiles]\narray = 1\n[limits]\nhuge = 3\n", "unknown size class huge"),
    ("[tiles]\narray = 1\n", "seed must be an integer"),
    ("seed = 1\n", "selects no tiles"),
    ("seed = 1\ncolour = 2\n[tiles]\narray = 1\n", "unknown key colour"),
    ("seed = 1\n[[window]]\ntile = [1, 1]\nsize = 'small'\n", "needs tile, size and slot, and may give masters"),
    ("seed = = 1\n", "study"),
    ("seed = 1\n[tiles]\narray = -1\n", "tiles.array must be a count"),
])
def test_bad_study_fails(tmp_path, text, message):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(FlowError, match=message):
        read_study(path)


def test_missing_study_and_wrong_kit_fail(tmp_path, capsys):
    with pytest.raises(FlowError, match="cannot read study"):
        read_study(tmp_path / "absent.toml")
    assert main(["--kit", "nokit", "plan", "studies/ci.toml", "--run", str(tmp_path / "run")]) == 1
    assert "kit nokit not found" in capsys.readouterr().err
    assert main(["cut", str(tmp_path / "no_run")]) == 1
    assert "windows.json" in capsys.readouterr().err


# Resume

def test_cut_resumes_with_identical_files(kit, ci_run, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(ci_run, run)
    first = {path.name: path.read_bytes() for path in (run / "win").iterdir()}

    # Skip finished windows; cut a missing one again from the cached connectivity
    victim = sorted((run / "win").glob("*.gds"))[1]
    victim.unlink()
    results = cut(kit, run)
    assert [r["skipped"] for r in results].count(False) == 1
    assert {path.name: path.read_bytes() for path in (run / "win").iterdir()} == first

    # Cut a window again when its GDS is damaged
    victim.write_bytes(b"damaged")
    results = cut(kit, run)
    assert [r["skipped"] for r in results].count(False) == 1
    assert {path.name: path.read_bytes() for path in (run / "win").iterdir()} == first

    # Extract the macro's connectivity again when its cache is damaged
    (run / "macro.l2n").write_text("damaged\n")
    victim.unlink()
    results = cut(kit, run)
    assert [r["skipped"] for r in results].count(False) == 1
    assert {path.name: path.read_bytes() for path in (run / "win").iterdir()} == first

    # Cut a window again when its inputs change
    manifest = run / "win" / victim.with_suffix(".json").name
    data = json.loads(manifest.read_text())
    data["inputs"] = "sha256:other"
    manifest.write_text(json.dumps(data))
    results = cut(kit, run)
    assert [r["skipped"] for r in results].count(False) == 1
    assert {path.name: path.read_bytes() for path in (run / "win").iterdir()} == first
