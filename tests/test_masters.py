"""Master draw tests"""

import json
import random
from pathlib import Path

import pytest

from farad_window import FlowError
from farad_window.kit import open_kit
from farad_window.runs import MASTERS, UNKNOWNS, read_study
from farad_window.extraction.windows import draw_masters, is_crossing_line, plan, window_masters

SIDE = 4.5
SEED = 1
WINDOW = "t06_05_s1"


def conductor(name, layer, bbox):
    return {"name": name, "main_layer": layer, "layers": [layer], "bbox": bbox}


def word_line(row, y0=0.5, right=SIDE):
    return conductor(f"wl_0_{row}", "met2", [0.0, y0 + 0.3 * row, right, y0 + 0.3 * row + 0.2])


def bit_line(column, x0=0.5, top=SIDE):
    return conductor(f"bl_1_{column}", "met1", [x0 + 0.3 * column, 0.0, x0 + 0.3 * column + 0.2, top])


def others():
    """Return short conductors on li1, met1 and met2, none of them a crossing line."""
    pieces = []
    for number, layer in enumerate(("li1", "met1", "met2") * 3):
        x0 = 0.4 * number
        pieces.append(conductor(f"n{number}_2067", layer, [x0, 1.0, x0 + 0.2, 1.5]))
    return pieces


def array_window():
    """Return a window crossed by 6 word and 6 bit lines, with 9 short conductors between them."""
    return [word_line(row) for row in range(6)] + [bit_line(column) for column in range(6)] + others()


def crossing_names(conductors, names):
    lines = {item["name"] for item in conductors if is_crossing_line(item, SIDE)}
    return [name for name in names if name in lines]


# Crossing lines

@pytest.mark.parametrize("name, crossing", [
    ("wl_0_62", True), ("wl_1_63_2", True), ("wl_5", True), ("bl_1_34", True), ("br_0_35", True),
    ("bl_out_8", True), ("br_out_8", True), ("dout0_15_", True), ("dout1_3__1", True),
    ("wl_en0", False), ("rbl_bl_0_0", False), ("dout_3", False), ("vssd1_1", False),
    ("n6_2067", False), ("s_en0_1", False),
])
def test_crossing_line_by_name(name, crossing):
    line = conductor(name, "met1", [0.0, 1.0, SIDE, 1.2])
    print(f"masters: {name} across the window is {'a' if crossing else 'no'} crossing line")
    assert is_crossing_line(line, SIDE) == crossing


def test_line_short_of_an_edge_is_not_crossing():
    full, short = word_line(0), word_line(1, right=SIDE - 0.1)
    nearly = conductor("bl_0_7", "met1", [1.0, 1e-7, 1.2, SIDE - 1e-7])
    for line, crossing in ((full, True), (short, False), (nearly, True)):
        print(f"masters: {line['name']} bbox {line['bbox']} crossing {is_crossing_line(line, SIDE)}")
        assert is_crossing_line(line, SIDE) == crossing

    # Draw the one crossing line first whatever the seed
    for seed in range(20):
        assert draw_masters([short, full] + others(), SIDE, 1, seed, WINDOW) == [full["name"]]


# Draw

def test_same_masters_twice_and_in_any_order():
    window = array_window()
    first = draw_masters(window, SIDE, 10, SEED, WINDOW)
    print(f"masters: {first}")
    assert first == draw_masters(window, SIDE, 10, SEED, WINDOW)

    # Shuffle the manifest and expect the same masters in the new order
    for number in range(5):
        shuffled = list(window)
        random.Random(number).shuffle(shuffled)
        drawn = draw_masters(shuffled, SIDE, 10, SEED, WINDOW)
        print(f"masters: order {number} -> {drawn}")
        assert sorted(drawn) == sorted(first)
        assert drawn == [item["name"] for item in shuffled if item["name"] in first]

    # Expect another window or seed to change the draw
    assert any(draw_masters(window, SIDE, 10, seed, WINDOW) != first for seed in range(2, 6))
    assert any(draw_masters(window, SIDE, 10, SEED, other) != first
               for other in ("t04_07_s4", "t04_00_s1", "t01_01_m2"))


def test_at_most_eight_crossing_lines():
    window = array_window()
    for seed in range(10):
        drawn = draw_masters(window, SIDE, 10, seed, WINDOW)
        lines = crossing_names(window, drawn)
        print(f"masters: seed {seed}: {len(lines)} crossing lines, others "
              f"{[name for name in drawn if name not in lines]}")
        assert len(drawn) == 10 and len(lines) == 8


def test_count_below_eight_takes_only_crossing_lines():
    window = array_window()
    drawn = draw_masters(window, SIDE, 4, SEED, WINDOW)
    print(f"masters: count 4 -> {drawn}")
    assert len(drawn) == 4 and crossing_names(window, drawn) == drawn


def test_rest_is_stratified_by_layer():
    window = others()
    for seed in range(10):
        drawn = draw_masters(window, SIDE, 3, seed, WINDOW)
        layers = sorted(item["main_layer"] for item in window if item["name"] in drawn)
        print(f"masters: seed {seed} -> {drawn} on {layers}")
        assert layers == ["li1", "met1", "met2"]


def test_used_up_layer_is_skipped():
    window = others() + [conductor("vccd1_3", "met3", [0.0, 4.0, 1.0, 4.4])]
    drawn = draw_masters(window, SIDE, 6, SEED, WINDOW)
    layers = [item["main_layer"] for item in window if item["name"] in drawn]
    print(f"masters: count 6 -> {drawn} on {layers}")
    assert sorted(layers) == ["li1", "li1", "met1", "met1", "met2", "met3"]


def test_crossing_lines_fill_the_count_when_nothing_else_is_left():
    window = array_window()[:12] + [conductor("vssd1_2", "met3", [0.0, 3.49, SIDE, 3.87])]
    drawn = draw_masters(window, SIDE, 10, SEED, WINDOW)
    lines = crossing_names(window, drawn)
    print(f"masters: count 10 of 12 crossing lines and vssd1_2 -> {drawn}")
    assert len(drawn) == 10 and len(lines) == 9 and "vssd1_2" in drawn


def test_count_above_the_conductors_takes_all():
    window = array_window()
    drawn = draw_masters(window, SIDE, 50, SEED, WINDOW)
    print(f"masters: count 50 of {len(window)} conductors -> {len(drawn)}")
    assert drawn == [item["name"] for item in window]
    assert draw_masters([], SIDE, 4, SEED, WINDOW) == []


def test_repeated_name_fails():
    with pytest.raises(FlowError, match="names repeat"):
        draw_masters([word_line(0), word_line(0)], SIDE, 4, SEED, WINDOW)


# Study keys

@pytest.mark.parametrize("text, message", [
    ("[masters]\ntiny = 3\n", "unknown size class tiny"),
    ("[masters]\nsmall = 0\n", "masters.small must be a count of at least 1"),
    ("[masters]\nsmall = \"4\"\n", "masters.small must be a count"),
    ("[masters]\nsmall = true\n", "masters.small must be a count"),
    ("masters = 4\n", "masters must be a table"),
    ("unknowns = -1\n", "unknowns must be an integer"),
    ("unknowns = 0\n", "unknowns must be an integer"),
    ("unknowns = 1.5e7\n", "unknowns must be an integer"),
    ("[unknowns]\nhuge = 28000000\n", "unknown size class huge in unknowns"),
    ("[unknowns]\nlarge = 0\n", "unknowns.large must be an integer of at least 1"),
    ("[unknowns]\nlarge = \"many\"\n", "unknowns.large must be an integer"),
])
def test_bad_master_keys_fail(tmp_path, text, message):
    path = tmp_path / "bad.toml"
    path.write_text(f"seed = 1\n{text}[tiles]\narray = 1\n")
    with pytest.raises(FlowError, match=message) as caught:
        read_study(path)
    print(f"masters: {text.strip()!r} -> {caught.value}")


def test_study_defaults(tmp_path):
    path = tmp_path / "plain.toml"
    path.write_text("seed = 1\n[tiles]\narray = 1\n[masters]\nlarge = 6\n")
    study = read_study(path)
    print(f"masters: {study['masters']}, unknowns {study['unknowns']}")
    assert study["masters"] == MASTERS | {"large": 6}
    assert study["unknowns"] == UNKNOWNS == 15_000_000


def ci_windows_by_count():
    """Return the CI study's text with the master names of its windows left out."""
    lines = Path("studies/ci.toml").read_text().splitlines()
    return "\n".join(line for line in lines if not line.startswith("masters = [")) + "\n"


def test_plan_copies_master_counts(tmp_path):
    kit = open_kit()
    study = tmp_path / "ci.toml"
    study.write_text(ci_windows_by_count())
    windows = plan(kit, study, tmp_path / "ci")["windows"]
    written = json.loads((tmp_path / "ci" / "windows.json").read_text())
    print(f"masters: ci windows {[(w['id'], w['masters']) for w in written['windows']]}, "
          f"unknowns {written['unknowns']}")
    assert [w["masters"] for w in written["windows"]] == [4] * len(windows) == [4, 4, 4]
    assert written["unknowns"] == UNKNOWNS

    # Plan the CI windows again with other counts
    study = tmp_path / "other.toml"
    text = ci_windows_by_count().replace("small = 4", "small = 6")
    study.write_text("unknowns = 2_000_000\n" + text)
    written = plan(kit, study, tmp_path / "other")
    print(f"masters: other windows {[(w['id'], w['masters']) for w in written['windows']]}, "
          f"unknowns {written['unknowns']}")
    assert [w["masters"] for w in written["windows"]] == [6, 6, 6]
    assert written["unknowns"] == 2_000_000


# Named masters

@pytest.mark.parametrize("masters", ['"wl_0_64"', "[]", '["a", "a"]', "[1]"])
def test_bad_named_masters_fail(tmp_path, masters):
    path = tmp_path / "bad.toml"
    path.write_text(f'seed = 1\n[[window]]\ntile = [6, 5]\nsize = "small"\nslot = 1\nmasters = {masters}\n')
    with pytest.raises(FlowError, match="window 1 must name its masters as a list of distinct names"):
        read_study(path)


def test_named_masters_come_in_manifest_order():
    conductors = array_window()
    names = [conductor["name"] for conductor in conductors]
    window = {"id": WINDOW, "side": SIDE, "masters": [names[3], names[0]]}
    assert window_masters(conductors, window, SEED) == [names[0], names[3]]
    counted = {**window, "masters": 4}
    assert window_masters(conductors, counted, SEED) == draw_masters(conductors, SIDE, 4, SEED, WINDOW)


def test_named_master_missing_from_the_window_fails():
    window = {"id": WINDOW, "side": SIDE, "masters": ["wl_0_999"]}
    with pytest.raises(FlowError, match=f"window {WINDOW}: master wl_0_999 is not a conductor of the window"):
        window_masters(array_window(), window, SEED)


def test_plan_keeps_named_masters(tmp_path):
    study = tmp_path / "named.toml"
    study.write_text('seed = 1\n[[window]]\ntile = [6, 5]\nsize = "small"\nslot = 1\n'
                     'masters = ["wl_0_64", "bl_1_35"]\n[[window]]\ntile = [4, 0]\nsize = "small"\nslot = 1\n')
    windows = plan(open_kit(), study, tmp_path / "named")["windows"]
    print(f"masters: {[(window['id'], window['masters']) for window in windows]}")
    assert [window["masters"] for window in windows] == [["wl_0_64", "bl_1_35"], 4]


def test_unknown_limit_by_size_class(tmp_path):
    from farad_window.runs import unknown_limit

    path = tmp_path / "classes.toml"
    path.write_text("seed = 1\n[unknowns]\nlarge = 28000000\n[tiles]\narray = 1\n")
    study = read_study(path)
    limits = {size: unknown_limit(study, size) for size in ("small", "medium", "large")}
    print(f"limits by class: {limits}")
    assert limits == {"small": UNKNOWNS, "medium": UNKNOWNS, "large": 28_000_000}
    assert unknown_limit({"unknowns": 2_000_000}, "large") == 2_000_000
    assert unknown_limit({}, "medium") == UNKNOWNS
