"""Report of the compare step"""

import json
import re

import pytest

from farad_window import FlowError
from farad_window.extraction import report
from farad_window.extraction.metrics import compare_run, relative_error, summarise
from farad_window.extraction.label import read_label

from test_metrics import EMPTY, FF, LABELLED, OFFSETS, read_rows, run, write_run_label  # noqa: F401

BUDGET = {"small": {"total": 0.004, "coupling": 0.01}}


def total_row(window, master, error, size="small", layer="met1", region="array"):
    return {"window": window, "size": size, "region": region, "master": master, "master_net": f"top/{master}",
            "master_layer": layer, "kind": "total", "other": "", "magic_fF": 1.0 + error, "label_fF": 1.0,
            "error": error, "counted": 1}


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def test_mape_and_mrse_against_a_hand_sum():
    errors = [relative_error(magic * FF, label * FF) for magic, label in ((1.1, 1.0), (0.95, 1.0), (2.0, 1.6))]
    rows = [total_row("t00_00_s1", f"wl_{number}", error) for number, error in enumerate(errors)]
    table = report.group_table(summarise(rows, BUDGET), "size", ["small"], "size class")
    print(f"errors {errors}\n" + "\n".join(table))
    # Expect MAPE (0.1 + 0.05 + 0.25) / 3 = 13.33% and MRSE (0.01 + 0.0025 + 0.0625) / 3 = 0.025
    assert errors == pytest.approx([0.1, -0.05, 0.25])
    assert cells(table[2]) == ["small", "3", "13.33", "2.500e-02", "", "", ""]


def test_cell_without_a_master_is_empty(run):
    compare_run(run, log=print)
    text = (run / "report.md").read_text()
    decoder = [line for line in text.splitlines() if line.startswith("| decoder |")]
    print(f"region row of the window without masters: {decoder}")
    assert len(decoder) == 1 and cells(decoder[0]) == ["decoder"] + [""] * 6

    # Check a layer with totals and no counted coupling
    table = report.group_table(summarise([total_row("t00_00_s1", "wl_0", 0.02, layer="met2")], BUDGET),
                               "layer", ["met2"], "main layer")
    print(table[2])
    assert cells(table[2]) == ["met2", "1", "2.00", "4.000e-04", "", "", ""]


@pytest.mark.parametrize("title", ["main layer met3", "size class large"])
def test_histogram_without_data_fails_naming_its_group(tmp_path, title):
    path = tmp_path / "empty.png"
    with pytest.raises(FlowError, match=title) as caught:
        report.histogram(path, title, [], [])
    print(f"{title} -> {caught.value}")
    assert not path.exists()


def test_histogram_over_the_size_limit_fails(tmp_path):
    path = tmp_path / "layer_met1.png"
    report.histogram(path, "main layer met1", [0.01, -0.02, 0.03], [])
    size = path.stat().st_size
    print(f"histogram of three totals: {size} bytes")
    assert size <= report.PNG_LIMIT
    report.check_png(path, limit=size)
    with pytest.raises(FlowError, match=re.escape(f"{path} is {size} bytes, over the {size - 1}-byte limit")):
        report.check_png(path, limit=size - 1)


@pytest.mark.parametrize("folder, suffix, what", [("label", "npz", "label"), ("magic", "csv", "Magic table")])
def test_window_without_a_result_fails_naming_it(run, folder, suffix, what):
    (run / folder / f"{EMPTY}.{suffix}").unlink()
    with pytest.raises(FlowError, match=f"window {EMPTY} has no {what}") as caught:
        compare_run(run)
    print(f"{folder}/{EMPTY}.{suffix} removed -> {caught.value}")
    assert not (run / "report.md").exists()


def test_window_of_a_class_not_selected_needs_no_result(run):
    plan = json.loads((run / "windows.json").read_text())
    plan["windows"].append({"id": "t05_05_m1", "size": "medium", "region": "array"})
    (run / "windows.json").write_text(json.dumps(plan))
    lines = []
    result = compare_run(run, log=lines.append, sizes=("small",))
    print("\n".join(lines))
    assert result["compared"] == [LABELLED, EMPTY]
    assert "1 windows of other size classes left out" in lines
    with pytest.raises(FlowError, match="window t05_05_m1 has no label"):
        compare_run(run)
    with pytest.raises(FlowError, match="holds no window of the size classes large") as caught:
        compare_run(run, sizes=("large",))
    print(caught.value)


def test_worst_masters_in_both_orders():
    # Give twelve masters unequal errors, and two of them an equal |e| of opposite sign
    errors = [0.01, -0.30, 0.07, 0.12, -0.12, 0.02, -0.05, 0.50, 0.03, -0.09, 0.2, 0.004]
    rows = [total_row(f"t0{number % 3}_00_s1", f"net_{number:02d}", error) for number, error in enumerate(errors)]
    rows.append({**rows[0], "kind": "coupling", "other": "net_01", "error": 0.9})
    forward = [(row["window"], row["master"]) for row in report.worst_masters(rows)]
    backward = [(row["window"], row["master"]) for row in report.worst_masters(list(reversed(rows)))]
    print(f"forward  {forward}\nbackward {backward}")
    assert forward == backward
    assert len(forward) == 10
    assert forward[:6] == [("t01_00_s1", "net_07"), ("t01_00_s1", "net_01"), ("t01_00_s1", "net_10"),
                           ("t00_00_s1", "net_03"), ("t01_00_s1", "net_04"), ("t00_00_s1", "net_09")]
    assert ("t02_00_s1", "net_11") not in forward and ("t00_00_s1", "net_00") not in forward


def test_step_column_against_the_label_file(run):
    compare_run(run, log=print)
    rows = {(row["master"], row["kind"], row["other"]): row for row in read_rows(run / "compare.csv")}
    step, _ = read_label(run / "label" / f"{LABELLED}.npz", "step")
    print(f"wl_0_62 total step {rows[('wl_0_62', 'total', '')]['label_step_fF']} fF, in the file "
          f"{step.total('wl_0_62') / FF:.6f} fF")
    # Expect wl_0_62's diagonal element of the step part, -0.31 fF, and for its coupling to bl_1_34 the
    # element of bl's row negated, -0.0037 fF
    assert rows[("wl_0_62", "total", "")]["label_step_fF"] == "-0.310000"
    assert rows[("wl_0_62", "coupling", "bl_1_34")]["label_step_fF"] == "-0.003700"
    assert float(rows[("bl_1_34", "ground", "substrate")]["label_step_fF"]) == pytest.approx(
        step.ground("bl_1_34") / FF, abs=1e-6)


def test_label_without_a_step_fails(run):
    write_run_label(run / "label" / f"{LABELLED}.npz", step=False)
    with pytest.raises(FlowError, match=f"window {LABELLED}: label .* has no step part") as caught:
        compare_run(run)
    print(caught.value)


@pytest.mark.parametrize("case, before, after", [
    ("missing file", None, None),
    ("not TOML", 'upper = "met1"', "upper = met1"),
    ("pair without its offset", "offset = -0.05\n", ""),
    ("string for a number", "magic_fF = 19.0", 'magic_fF = "19.0"'),
    ("offset just past its plate values", "offset = -0.05\n", "offset = -0.0511\n"),
    ("unknown layer pair", 'lower = "met4"', 'lower = "met2"'),
    ("pair left out", OFFSETS.read_text()[OFFSETS.read_text().index('[[pair]]\nupper = "met5"\nlower = "met4"'):], ""),
    ("edge offset just past its edge values", "edge_offset = 0.1\n", "edge_offset = 0.1011\n"),
    ("unknown table", '[[pair]]\nupper = "met5"\nlower = "met4"', '[[plate]]\nupper = "met5"\nlower = "met4"'),
])
def test_bad_plate_offsets_fail_naming_the_path(run, monkeypatch, case, before, after):
    path = run / "plate_offsets.toml"
    if before is not None:
        text = OFFSETS.read_text()
        assert before in text
        path.write_text(text.replace(before, after, 1))
    monkeypatch.setattr(report, "offsets_path", lambda stack_file: path)
    with pytest.raises(FlowError, match=re.escape(str(path))) as caught:
        compare_run(run)
    print(f"{case} -> {caught.value}")


def test_offset_just_inside_its_plate_values_is_read(tmp_path):
    path = tmp_path / "plate_offsets.toml"
    path.write_text(OFFSETS.read_text().replace("offset = -0.05\n", "offset = -0.0509\n", 1))
    pairs = report.read_offsets(path)
    print(f"met2 over substrate: {pairs[1]}")
    assert (pairs[1]["upper"], pairs[1]["lower"], pairs[1]["offset"]) == ("met2", "substrate", -0.0509)


def test_report_without_git_says_the_commit_was_not_known(run, monkeypatch):
    def no_git(*args, **kwargs):
        raise FileNotFoundError("git")

    monkeypatch.setattr(report.subprocess, "run", no_git)
    compare_run(run, log=lambda line: None)
    last = (run / "report.md").read_text().strip().splitlines()[-1]
    print(last)
    assert "commit was not known" in last


# Windows left out by the label step

@pytest.fixture
def left_out(tmp_path, monkeypatch):
    """Label two small windows with the larger one unknown over its limit, so the label step leaves it out."""
    from test_study import left_out_run

    from farad_window.extraction import label

    monkeypatch.setattr(report, "offsets_path", lambda stack_file: OFFSETS)
    run, larger, smaller, need = left_out_run(tmp_path / "run")
    label.label_run(run, jobs=1, log=print)
    return run, larger, smaller, need


def test_compare_lists_a_window_left_out_and_leaves_it_out_of_the_counts(left_out):
    run, larger, smaller, need = left_out
    lines = []
    result = compare_run(run, log=lines.append)
    print("\n".join(lines))
    assert result["compared"] == [smaller] and result["left_out"] == [larger]
    assert result["summary"][("total", "all", "all")]["count"] == 1
    assert {row["window"] for row in read_rows(run / "compare.csv")} == {smaller}
    assert any(line.startswith("1 windows compared, ") and line.endswith(", 1 windows left out by the label step")
               for line in lines)

    # Check the section, its place after the MAPE tables and the run's line
    text = (run / "report.md").read_text()
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    print("\n".join(headings))
    assert headings.index("## Windows left out") == headings.index("## MAPE and MRSE") + 1
    row = next(line for line in text.splitlines() if line.startswith(f"| {larger} |"))
    print(row)
    assert re.fullmatch(f"(at least )?{need['unknowns']}", cells(row)[5])
    assert cells(row)[:5] + cells(row)[6:] == [larger, "small", "array", "unknown limit", f"`{need['domain']}`",
                                               f"limit {need['unknowns'] - 1} unknowns"]
    assert "and left out 1 windows that the label step could not hold" in text


@pytest.mark.parametrize("reverse", [False, True])
def test_left_out_rows_give_each_reason_its_bound_in_window_order(reverse):
    records = [{"window": "t03_01_l1", "size": "large", "region": "decoder", "reason": "memory budget",
                "domain": "t03_01_l1/wl_en0", "unknowns": 3_000, "at_least": False,
                "budget": 600_001_859, "bytes": 600_001_860},
               {"window": "t02_01_m1", "size": "medium", "region": "control", "reason": "unknown limit",
                "domain": "t02_01_m1/clk_buf", "unknowns": 2_001, "at_least": True, "limit": 2_000}]
    rows = report.left_out_rows(list(reversed(records)) if reverse else records)
    print("\n".join(" | ".join(row) for row in rows))
    assert rows == [["t02_01_m1", "medium", "control", "unknown limit", "`t02_01_m1/clk_buf`", "at least 2001",
                     "limit 2000 unknowns"],
                    ["t03_01_l1", "large", "decoder", "memory budget", "`t03_01_l1/wl_en0`", "3000",
                     "needs 600001860 B of 600001859 B"]]


def test_compare_with_a_stale_left_out_record_fails_naming_the_window(left_out):
    run, larger, _, _ = left_out

    # Change the window's manifest, as a new cut would, so its label inputs change
    manifest = run / "win" / f"{larger}.json"
    manifest.write_text(manifest.read_text() + "\n")
    with pytest.raises(FlowError, match=f"window {larger} has no label .* is stale") as caught:
        compare_run(run)
    print(caught.value)
    assert not (run / "report.md").exists()


@pytest.mark.parametrize("case, text", [
    ("not JSON", "{"),
    ("no inputs", '{"window": "WINDOW", "reason": "unknown limit", "domain": "d", "unknowns": 9, '
                  '"at_least": false, "limit": 8}'),
    ("unknown reason", '{"window": "WINDOW", "reason": "too big", "domain": "d", "unknowns": 9, '
                       '"at_least": false, "limit": 8, "inputs": "sha256:0"}'),
    ("memory budget without the need", '{"window": "WINDOW", "reason": "memory budget", "domain": "d", '
                                       '"unknowns": 9, "at_least": false, "budget": 8, "inputs": "sha256:0"}'),
])
def test_compare_with_a_garbled_left_out_record_fails_naming_the_file(left_out, case, text):
    from farad_window.extraction.label import left_out_path

    run, larger, _, _ = left_out
    path = left_out_path(run, larger)
    path.write_text(text.replace("WINDOW", larger))
    with pytest.raises(FlowError, match=re.escape(str(path))) as caught:
        compare_run(run)
    print(f"{case} -> {caught.value}")


def test_compare_with_a_label_and_a_left_out_record_of_one_window_fails_naming_it(left_out):
    from farad_window.extraction.label import left_out_path

    run, larger, smaller, _ = left_out
    record = json.loads(left_out_path(run, larger).read_text())
    left_out_path(run, smaller).write_text(json.dumps({**record, "window": smaller}))
    with pytest.raises(FlowError, match=f"window {smaller} has both a label") as caught:
        compare_run(run)
    print(caught.value)


# What made the run: sessions, versions and memory

def timed(window, started, ended, peak):
    return {"window": window, "masters": ["m"], "started": started, "ended": ended, "peak_mb": peak}


@pytest.mark.parametrize("reverse", [False, True])
def test_concurrent_peak_against_a_hand_sum_in_both_orders(reverse):
    # Expect A and B together, 100 + 200 = 300 MiB at B's start, above B and C, 200 + 50 = 250 MiB; D starts
    # when C ends, so C and D do not overlap
    records = [timed("A", 0.0, 10.0, 100.0), timed("B", 5.0, 15.0, 200.0), timed("C", 12.0, 20.0, 50.0),
               timed("D", 20.0, 30.0, 240.0)]
    if reverse:
        records.reverse()
    peak, windows = report.concurrent_peak(records)
    print(f"records {[record['window'] for record in records]}: {peak} MiB of {windows}")
    assert (peak, windows) == (300.0, ["A", "B"])


def test_concurrent_peak_of_windows_that_only_touch_is_the_larger_alone():
    peak, windows = report.concurrent_peak([timed("A", 0.0, 10.0, 100.0), timed("B", 10.0, 20.0, 90.0)])
    print(f"{peak} MiB of {windows}")
    assert (peak, windows) == (100.0, ["A"])


def write_sessions(run, sessions):
    (run / "study.json").write_text(json.dumps({"sessions": sessions}))


def test_report_names_the_study_file_versions_wall_time_and_memory(run):
    write_sessions(run, [{"study_file": "studies/tiny.toml", "started": "2026-12-21T00:00:00+00:00",
                          "steps": [{"step": "plan", "seconds": 1.0}, {"step": "label", "seconds": 100.0}]},
                         {"study_file": "studies/tiny.toml", "started": "2026-12-21T01:00:00+00:00",
                          "steps": [{"step": "plan", "seconds": 2.0}, {"step": "label", "seconds": 20.0}]}])
    plan = json.loads((run / "windows.json").read_text())
    (run / "windows.json").write_text(json.dumps({**plan, "seed": 7, "klayout": "0.30.12"}))
    records = [{**timed(LABELLED, 0.0, 10.0, 512.0), "ranks": 2, "versions": {"petsc": "3.22.5", "hypre": "2.32.0"}}]
    lines = report.run_lines({**plan, "seed": 7, "klayout": "0.30.12"}, run,
                             {"magic": ["8.3.629"], "labels": records})
    print("\n".join(lines))
    # Expect 1 + 100 + 2 + 20 = 123 s, plan 3 s and label 120 s
    assert lines[0] == "- Study: `test`, seed 7, from `studies/tiny.toml`."
    assert "Magic 8.3.629" in lines[1] and "KLayout 0.30.12" in lines[1]
    assert "PETSc 3.22.5 with hypre 2.32.0" in lines[1] and "LABEL_VERSION 3" in lines[1]
    assert lines[2].startswith("- Wall time: 123 s over 2 sessions of the study command (plan 3 s, label 120 s;")
    assert f"was 512 MiB (`{LABELLED}`, 2 ranks" in lines[3] and f"at once was 512 MiB (`{LABELLED}`)" in lines[3]


def test_report_of_a_run_without_records_says_what_was_not_recorded(run):
    compare_run(run, log=lambda line: None)
    text = (run / "report.md").read_text()
    section = text[text.index("## Run"):]
    print(section)
    assert "its study file is not recorded, because no step ran under the study command" in section
    assert "KLayout's version is not recorded" in section
    assert "PETSc's and hypre's versions are not recorded for 1 labelled windows" in section
    assert "- Wall time: not recorded, because no step ran under the study command." in section


@pytest.mark.parametrize("text", ['{"sessions": [{"study_file": "a.toml", "started": "x", "steps": '
                                  '[{"step": "plan", "seconds": -1}]}]}', '{"sessions": [{}]}', "not json"])
def test_garbled_session_record_fails_naming_the_file(run, text):
    (run / "study.json").write_text(text)
    with pytest.raises(FlowError, match=re.escape(str(run / "study.json"))) as caught:
        compare_run(run, log=lambda line: None)
    print(caught.value)


def test_magic_table_without_its_version_line_fails(run):
    path = run / "magic" / f"{LABELLED}.csv"
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(FlowError, match=re.escape(str(path)) + ": the first line does not name Magic's version"):
        compare_run(run, log=lambda line: None)


def coupling_row(master_layer, other_layer, error, magic=1.0, counted=1):
    return {"kind": "coupling", "master_layer": master_layer, "other_layer": other_layer, "error": error,
            "magic_fF": magic, "counted": counted}


@pytest.mark.parametrize("reverse", [False, True])
def test_layer_pairs_join_both_sides_and_count_the_dropped_against_a_hand_sum(reverse):
    rows = [coupling_row("met2", "met1", 0.1), coupling_row("met1", "met2", -1.0, magic=0.0),
            coupling_row("li1", "li1", 0.3), coupling_row("met1", "li1", 0.2, counted=0)]
    if reverse:
        rows.reverse()
    table = report.layer_pair_rows(rows)
    print("\n".join(" | ".join(row) for row in table))
    # Expect met1 to met2: MAPE (0.1 + 1.0) / 2 = 55%, MRSE (0.01 + 1) / 2 = 0.505, one dropped
    assert table == [["li1 to li1", "1", "30.00", "9.000e-02", "0"], ["met1 to met2", "2", "55.00", "5.050e-01", "1"]]


def test_dropped_rows_by_class_and_distance_against_a_hand_count():
    rows = [{**coupling_row("met1", "met2", -1.0, magic=0.0), "size": "small", "distance_um": 0.3},
            {**coupling_row("met1", "met2", 0.1), "size": "small", "distance_um": 0.25},
            {**coupling_row("met1", "met1", -0.3), "size": "small", "distance_um": 0.0},
            {**coupling_row("met1", "met1", -1.0, magic=0.0), "size": "large", "distance_um": 7.0}]
    table = report.dropped_rows(rows, ["small", "medium", "large"])
    print("\n".join(" | ".join(row) for row in table))
    # Expect, in small, one of two dropped at 0.2 to 0.5 um with the other at 10%, and one of three over all
    # distances with the two reported at (0.3 + 0.1) / 2 = 20%; no medium rows
    assert table == [["small", "touching", "1", "0", "0.0", "1", "30.00"],
                     ["small", "0.2 to 0.5 µm", "2", "1", "50.0", "1", "10.00"],
                     ["small", "all distances", "3", "1", "33.3", "2", "20.00"],
                     ["large", "over 5 µm", "1", "1", "100.0", "0", ""],
                     ["large", "all distances", "1", "1", "100.0", "0", ""]]
