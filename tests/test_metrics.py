"""Magic against the labels"""

import csv
import json
import re
from pathlib import Path

import numpy as np
import pytest

from farad_window import FlowError
from farad_window.extraction.capmatrix import CapMatrix
from farad_window.extraction.magic import csv_text
from farad_window.extraction.metrics import compare_run, errors_summary, relative_error
from farad_window.extraction.label import ORDER, write_label

FF = 1e-15
LABELLED, EMPTY = "t01_02_s1", "t03_04_s1"
OFFSETS = Path(__file__).parent / "cases" / "plate_offsets.toml"
CONDUCTORS = [("wl_0_62", "bank/wl_0_62", "met1"), ("bl_1_34", "bank/bl_1_34", "met2"),
              ("vssd1_1", "top/vssd1", "li1")]
# Place the bit line 1 um to the right of the word line's end, and the rail across the bit line
SHAPES = {"wl_0_62": [[0.0, 0.0], [5.0, 0.0], [5.0, 0.2], [0.0, 0.2]],
          "bl_1_34": [[6.0, -1.0], [6.2, -1.0], [6.2, 3.0], [6.0, 3.0]],
          "vssd1_1": [[0.0, 1.0], [7.0, 1.0], [7.0, 1.2], [0.0, 1.2]]}
NAMES = [name for name, _, _ in CONDUCTORS]


def magic_matrix():
    """Magic finds no wl-vssd1 coupling and a bl-vssd1 coupling the label lacks."""
    ground = {"wl_0_62": 9.0 * FF, "bl_1_34": 4.0 * FF, "vssd1_1": 1.5 * FF}
    coupling = {("wl_0_62", "bl_1_34"): 0.11 * FF, ("bl_1_34", "vssd1_1"): 0.5 * FF}
    return CapMatrix.from_parts(NAMES, ground, coupling)


def label_matrix():
    """Label wl and bl: wl-bl is 1.01% of the wl total and wl-vssd1 0.99%."""
    columns = np.array([[10.0, -0.101], [-0.101, 5.0], [-0.099, 0.0]]) * FF
    return CapMatrix(NAMES, columns, ["wl_0_62", "bl_1_34"])


def step_matrix():
    """Step from G to G/2 of the label, unequal in every element."""
    columns = np.array([[-0.31, 0.0042], [0.0037, -0.16], [0.0029, 0.0]]) * FF
    return CapMatrix(NAMES, columns, ["wl_0_62", "bl_1_34"])


def write_run_label(path, step=True):
    """Write the label of the labelled window, its G/2 columns, and its step unless told not to."""
    label, steps = label_matrix(), step_matrix()
    fine = CapMatrix(NAMES, label.matrix - steps.matrix / (2 ** ORDER - 1), label.masters)
    write_label(path, label, {"window": LABELLED}, fine, steps if step else None)


def make_run(path):
    """Make a run folder with one labelled window and one whose label has no masters."""
    windows = [{"id": LABELLED, "size": "small", "region": "array"},
               {"id": EMPTY, "size": "small", "region": "decoder"}]
    (path / "windows.json").write_text(json.dumps({"study": "test", "windows": windows}))
    for folder in ("win", "magic", "label"):
        (path / folder).mkdir()

    # Write the manifests, Magic's tables and the labels
    conductors = [{"name": name, "net": net, "main_layer": layer, "layers": [layer],
                   "polygons": {layer: [SHAPES[name]]}} for name, net, layer in CONDUCTORS]
    for window in (LABELLED, EMPTY):
        (path / "win" / f"{window}.json").write_text(
            json.dumps({"id": window, "dbu": 0.005, "conductors": conductors}))
        (path / "magic" / f"{window}.csv").write_text(
            csv_text(window, NAMES, magic_matrix(), "8.3.629", "ngspice()", "sha256:0"))
    write_run_label(path / "label" / f"{LABELLED}.npz")
    write_label(path / "label" / f"{EMPTY}.npz", CapMatrix([], np.zeros((0, 0))), {"window": EMPTY})
    return path


@pytest.fixture
def run(tmp_path, monkeypatch):
    """Make the run folder, and point compare at the test's plate offsets."""
    import farad_window.extraction.report as report

    monkeypatch.setattr(report, "offsets_path", lambda stack_file: OFFSETS)
    return make_run(tmp_path)


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_mape_and_mrse_by_hand():
    pairs = [(1.1, 1.0), (0.95, 1.0), (2.0, 1.6)]
    errors = [relative_error(magic * FF, label * FF) for magic, label in pairs]
    count, mape, mrse = errors_summary(errors)
    print(f"errors {errors}: MAPE {mape:.6f}, MRSE {mrse:.6f}")
    assert errors == pytest.approx([0.1, -0.05, 0.25])
    assert count == 3
    assert mape == pytest.approx(0.4 / 3)
    assert mrse == pytest.approx((0.01 + 0.0025 + 0.0625) / 3)


def test_error_sign_is_magic_minus_label():
    below, above = relative_error(0.9 * FF, 1.0 * FF), relative_error(1.2 * FF, 1.0 * FF)
    print(f"Magic below the label: {below:.3f}, above: {above:.3f}")
    assert below == pytest.approx(-0.1)
    assert above == pytest.approx(0.2)
    assert relative_error(0.5 * FF, 0.0) is None


@pytest.mark.parametrize("errors", [[], [0.1, float("nan")], [float("inf")]])
def test_summary_of_bad_errors_fails(errors):
    with pytest.raises(FlowError) as caught:
        errors_summary(errors)
    print(f"{errors} -> {caught.value}")


def test_compare_fake_run(run):
    lines = []
    result = compare_run(run, log=lines.append)
    print("\n".join(lines))

    # Check every row against the hand values
    expected = [
        ("wl_0_62", "total", "", "", "", "9.110000", "10.000000", "-0.089000", "1"),
        ("wl_0_62", "ground", "substrate", "", "", "9.000000", "9.800000", "-0.081633", "0"),
        ("wl_0_62", "coupling", "bl_1_34", "met2", "1.0000", "0.110000", "0.101000", "0.089109", "1"),
        ("wl_0_62", "coupling", "vssd1_1", "li1", "", "0.000000", "0.099000", "-1.000000", "0"),
        ("bl_1_34", "total", "", "", "", "4.610000", "5.000000", "-0.078000", "1"),
        ("bl_1_34", "ground", "substrate", "", "", "4.000000", "4.899000", "-0.183507", "0"),
        ("bl_1_34", "coupling", "wl_0_62", "met1", "1.0000", "0.110000", "0.101000", "0.089109", "1"),
        ("bl_1_34", "coupling", "vssd1_1", "li1", "", "0.500000", "0.000000", "", "0"),
    ]
    rows = read_rows(run / "compare.csv")
    found = [(row["master"], row["kind"], row["other"], row["other_layer"], row["distance_um"], row["magic_fF"],
              row["label_fF"], row["error"], row["counted"]) for row in rows]
    for row in found:
        print(",".join(row))
    assert found == expected
    assert {(row["window"], row["size"], row["region"]) for row in rows} == {(LABELLED, "small", "array")}
    assert [row["master_net"] for row in rows[:4]] == ["bank/wl_0_62"] * 4
    assert rows[2]["other_net"] == "bank/bl_1_34" and rows[1]["other_net"] == ""
    assert result["compared"] == [LABELLED, EMPTY]
    assert f"{EMPTY}: 0 masters labelled, 0 rows" in lines
    assert result["rows"] == 8

    # Check the summary in the result and in its file
    summary = result["summary"]
    print({key: value for key, value in summary.items() if key[1] == "all"})
    total, coupling = summary[("total", "all", "all")], summary[("coupling", "all", "all")]
    assert total["count"] == 2
    assert total["mape"] == pytest.approx((0.089 + 0.078) / 2)
    assert total["mrse"] == pytest.approx((0.089 ** 2 + 0.078 ** 2) / 2)
    assert coupling["count"] == 2
    assert coupling["mape"] == pytest.approx(0.009 / 0.101)
    assert summary[("total", "layer", "met1")]["count"] == 1
    assert summary[("coupling", "size", "small")]["count"] == 2
    assert ("total", "region", "decoder") not in summary
    written = {(row["kind"], row["group"], row["value"]): row for row in read_rows(run / "compare_summary.csv")}
    assert set(written) == set(summary)
    assert float(written[("total", "all", "all")]["mape"]) == pytest.approx(0.0835, rel=1e-5)


@pytest.mark.parametrize("case, before, after", [
    ("garbled value", "wl_0_62,ground,VSUBS,9.000000", "wl_0_62,ground,VSUBS,9.0x"),
    ("short line", "wl_0_62,ground,VSUBS,9.000000", "wl_0_62,ground"),
    ("unknown conductor", "wl_0_62,ground,VSUBS,9.000000", "ghost_1,ground,VSUBS,9.000000"),
    ("total off its parts", "wl_0_62,total,,9.110000", "wl_0_62,total,,9.200000"),
    ("one-sided coupling", "vssd1_1,coupling,bl_1_34,0.500000", "vssd1_1,coupling,bl_1_34,0.600000"),
])
def test_bad_magic_table_fails(run, case, before, after):
    path = run / "magic" / f"{LABELLED}.csv"
    text = path.read_text()
    assert before in text
    path.write_text(text.replace(before, after))
    with pytest.raises(FlowError, match=re.escape(str(path))) as caught:
        compare_run(run)
    print(f"{case} -> {caught.value}")


def test_labelled_window_without_magic_fails(run):
    path = run / "magic" / f"{LABELLED}.csv"
    path.unlink()
    with pytest.raises(FlowError, match=re.escape(str(path))) as caught:
        compare_run(run)
    print(f"missing table -> {caught.value}")


# Label error budget

BUDGET = """[small]
extrapolation_total = 0.003
extrapolation_coupling = 0.009
far_total = 0.001
far_coupling = 0.0025
truncation_total = 0.0
truncation_coupling = 0.0
snapping_total = 0.0002
snapping_coupling = 0.0001
walls_total = 0.0001
walls_coupling = 0.0002
"""


@pytest.fixture
def budget(tmp_path, monkeypatch):
    """Point compare at a budget table and an empty truncation table of the test's own."""
    import farad_window.extraction.metrics as metrics

    path = tmp_path / "label_budget.toml"
    path.write_text(BUDGET)
    monkeypatch.setattr(metrics, "budget_path", lambda stack_file: path)
    monkeypatch.setattr(metrics, "truncation_path", lambda stack_file: tmp_path / "truncation.toml")
    return path


def test_summary_carries_the_class_budget_against_a_hand_sum(run, budget):
    result = compare_run(run, log=print)
    # Expect the sum of the five parts: 0.3% + 0.1% + 0 + 0.02% + 0.01% on totals, 0.9% + 0.25% + 0 + 0.01% +
    # 0.02% on couplings
    assert result["summary"][("total", "size", "small")]["budget"] == pytest.approx(0.0043, abs=1e-12)
    assert result["summary"][("coupling", "all", "all")]["budget"] == pytest.approx(0.0118, abs=1e-12)
    written = {(row["kind"], row["group"], row["value"]): row for row in read_rows(run / "compare_summary.csv")}
    assert float(written[("coupling", "size", "small")]["label_budget"]) == pytest.approx(0.0118)


def test_group_of_two_classes_takes_the_larger_budget(run, budget):
    from farad_window.extraction.metrics import summarise

    rows = [{"kind": "total", "counted": 1, "error": 0.01, "size": size, "master_layer": "met1", "region": "array"}
            for size in ("small", "medium")]
    for first, second in ((0.004, 0.006), (0.006, 0.004)):
        table = {"small": {"total": first, "coupling": 0.0}, "medium": {"total": second, "coupling": 0.0}}
        summary = summarise(rows, table)
        print(f"budgets {first} and {second}: all {summary[('total', 'all', 'all')]['budget']}")
        assert summary[("total", "all", "all")]["budget"] == 0.006
        assert summary[("total", "size", "small")]["budget"] == first


def test_budget_without_the_class_fails(run, budget):
    budget.write_text(BUDGET.replace("[small]", "[medium]"))
    with pytest.raises(FlowError, match="the label error budget has no small class"):
        compare_run(run)


@pytest.mark.parametrize("before, after", [("far_total = 0.001\n", ""), ("far_total = 0.001", "far_total = -0.001"),
                                           ("far_total = 0.001", 'far_total = "small"')])
def test_garbled_budget_fails_naming_the_key(run, budget, before, after):
    budget.write_text(BUDGET.replace(before, after))
    with pytest.raises(FlowError, match=r"\[small\] far_total must be a share"):
        compare_run(run)


def test_missing_budget_fails(run, budget):
    budget.unlink()
    with pytest.raises(FlowError, match="no label error budget"):
        compare_run(run)


def write_truncation_miss(budget, capacitance: str, share: float, change: float):
    """Write a small class's truncation table beside the budget with one miss of wl_0_62."""
    total, coupling = (change, 0.0) if capacitance == "total" else (0.0, change)
    (budget.parent / "truncation.toml").write_text(
        "[small]\nmargin = 3.0\nh_max = 0.07\nh_far = 0.4\nsnap_distance = 0.5\nsnap_pitch = 0.1\nwalls = 40.0\nratio = 2.0\n"
        f'total = {total}\ncoupling = {coupling}\n\n[[small.miss]]\nwindow = "{LABELLED}"\nmaster = "wl_0_62"\n'
        f'capacitance = "{capacitance}"\nshare = {share}\nchange = {change}\n')


def test_coupling_that_missed_its_truncation_quarter_is_left_out(run, budget):
    write_truncation_miss(budget, "bl_1_34", 0.0101, 0.03)
    lines = []
    result = compare_run(run, log=lines.append)
    print("\n".join(lines))
    rows = read_rows(run / "compare.csv")
    counted = {(row["master"], row["other"]): row["counted"] for row in rows if row["kind"] == "coupling"}
    assert counted[("wl_0_62", "bl_1_34")] == "0" and counted[("bl_1_34", "wl_0_62")] == "1"
    assert result["summary"][("coupling", "all", "all")]["count"] == 1
    assert any("wl_0_62 to bl_1_34 left out" in line for line in lines)


def test_total_that_missed_its_truncation_quarter_stays_counted(run, budget):
    write_truncation_miss(budget, "total", 1.0, 0.002)
    lines = []
    compare_run(run, log=lines.append)
    print("\n".join(lines))
    rows = read_rows(run / "compare.csv")
    assert [row["counted"] for row in rows if row["kind"] == "total" and row["master"] == "wl_0_62"] == ["1"]
    assert not any("left out" in line for line in lines)


# Distance between conductors and the couplings Magic drops

def regions_of(shapes: dict, dbu=0.005):
    from farad_window.extraction.metrics import conductor_regions

    conductors = [{"name": name, "polygons": {layer: polygons for layer, polygons in layers.items()}}
                  for name, layers in shapes.items()]
    return conductor_regions(conductors, dbu, Path("manifest.json"))


def box(x0, y0, x1, y1):
    return [[x0, y0], [x1, y0], [x1, y1], [x0, y1]]


@pytest.mark.parametrize("other, expected", [
    # Expect the corner gap of 0.3 by 0.4 um: hypot = 0.5 um
    ({"met2": [box(1.3, 1.4, 2.0, 2.0)]}, 0.5),
    # Expect 0 for a wire on another layer that crosses the plate in plan view, and for one that touches it
    ({"li1": [box(0.5, -1.0, 0.6, 3.0)]}, 0.0),
    ({"met1": [box(1.0, 0.2, 1.5, 0.4)]}, 0.0),
    # Expect the nearer of two shapes, 0.25 um to the right
    ({"met2": [box(5.0, 0.0, 6.0, 1.0), box(1.25, 0.0, 1.3, 1.0)]}, 0.25),
])
def test_plan_distance_against_a_hand_value(other, expected):
    from farad_window.extraction.metrics import plan_distance

    regions = regions_of({"plate": {"met1": [box(0.0, 0.0, 1.0, 1.0)]}, "other": other})
    for first, second in (("plate", "other"), ("other", "plate")):
        found = plan_distance(regions[first], regions[second], 0.005)
        print(f"{first} to {second}: {found:.4f} um, expected {expected} um")
        assert found == pytest.approx(expected, abs=0.005)


def test_plan_distance_into_the_notch_of_an_l():
    from farad_window.extraction.metrics import plan_distance

    # Expect 1 um from the square in the notch to the L's inner edges, not the 0 that the L's box would give
    corner = [[0.0, 0.0], [5.0, 0.0], [5.0, 1.0], [1.0, 1.0], [1.0, 5.0], [0.0, 5.0]]
    regions = regions_of({"l": {"met1": [corner]}, "square": {"met1": [box(2.0, 2.0, 3.0, 3.0)]}})
    found = plan_distance(regions["l"], regions["square"], 0.005)
    print(f"square in the notch: {found:.4f} um")
    assert found == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("conductor, match", [
    ({"name": "a"}, "conductor a has no polygons"),
    ({"name": "a", "polygons": {"met1": [[[0.0, "x"], [1.0, 0.0], [1.0, 1.0]]]}}, "garbled polygon of conductor a"),
])
def test_conductor_without_good_shapes_fails(conductor, match):
    from farad_window.extraction.metrics import conductor_regions

    with pytest.raises(FlowError, match=match) as caught:
        conductor_regions([conductor], 0.005, Path("t00_00_s1.json"))
    print(caught.value)


def test_manifest_without_polygons_fails_in_compare(run):
    path = run / "win" / f"{LABELLED}.json"
    manifest = json.loads(path.read_text())
    del manifest["conductors"][1]["polygons"]
    path.write_text(json.dumps(manifest))
    with pytest.raises(FlowError, match=re.escape(str(path)) + ".*bl_1_34 has no polygons") as caught:
        compare_run(run)
    print(caught.value)


@pytest.mark.parametrize("distance, name", [(0.0, "touching"), (0.0001, "0 to 0.2 µm"), (0.2, "0 to 0.2 µm"),
                                            (0.2001, "0.2 to 0.5 µm"), (5.0, "2 to 5 µm"), (5.0001, "over 5 µm")])
def test_distance_bins_hold_their_upper_bound(distance, name):
    from farad_window.extraction.report import distance_bin

    print(f"{distance} um -> {distance_bin(distance)}")
    assert distance_bin(distance) == name


def test_negative_or_missing_distance_fails():
    from farad_window.extraction.report import distance_bin

    for value in (-0.001, float("nan")):
        with pytest.raises(FlowError, match="a distance must be at least 0"):
            distance_bin(value)


def test_dropped_coupling_exactly_at_one_percent_is_counted_and_just_under_is_not():
    from farad_window.extraction.metrics import compare_window
    from farad_window.extraction.report import dropped_couplings

    names = ["wl_0_62", "bl_1_34", "vssd1_1"]
    total = 10.0 * FF
    # Label bl_1_34 at exactly 1% of the total and vssd1_1 just under it; Magic reports neither
    columns = np.array([[total], [-0.01 * total], [-0.0099999 * total]])
    label = CapMatrix(names, columns, ["wl_0_62"])
    assert label.coupling("wl_0_62", "bl_1_34") == 0.01 * label.total("wl_0_62")
    magic = CapMatrix.from_parts(names, {"wl_0_62": 9.0 * FF, "bl_1_34": 1.0 * FF, "vssd1_1": 1.0 * FF}, {})
    conductors = [{"name": name, "net": name, "main_layer": "met1"} for name in names]
    regions = regions_of({"wl_0_62": {"met1": [box(0.0, 0.0, 5.0, 0.2)]},
                          "bl_1_34": {"met2": [box(0.0, 0.6, 5.0, 0.8)]},
                          "vssd1_1": {"li1": [box(0.0, 2.0, 5.0, 2.2)]}})
    rows = compare_window({"id": "t00_00_s1", "size": "small", "region": "array"}, conductors, magic, label,
                          CapMatrix(names, np.zeros((3, 1)), ["wl_0_62"]), Path("label.npz"), regions, 0.005)
    for row in rows:
        print(row["kind"], row["other"], row["label_fF"], row["magic_fF"], row["distance_um"], row["counted"])
    groups = dropped_couplings(rows)
    print(groups)
    # Expect one coupling counted, 0.4 um away, and dropped; the one under 1% has no distance and no count
    assert groups == {("small", "0.2 to 0.5 µm"): {"counted": 1, "dropped": 1, "reported": []}}
    assert [row["distance_um"] for row in rows if row["other"] == "vssd1_1"] == [None]
