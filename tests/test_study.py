"""Study command and the label step's memory budget"""

import json
import re
from pathlib import Path

import pytest

from farad_window import FlowError
from farad_window.extraction import label, magic, windows
from farad_window.extraction.capmatrix import CapMatrix
from farad_window.extraction.magic import csv_text
from farad_window.runs import read_sessions, read_study
from farad_window.study import run_study

FF = 1e-15
MASTERS = ["bl_0_1"]
MEDIUM = ("[medium]\nmargin = 3.0\nh_max = 0.4\nh_far = 0.4\nsnap_distance = 0.5\nsnap_pitch = 0.1\n"
          f"walls = {label.WALLS}\nratio = {label.RATIO}\ntotal = 0.001\ncoupling = 0.002\n")


def wire(name, layer, x0, x1, length):
    return {"name": name, "net": f"bank/{name}", "layers": [layer], "main_layer": layer,
            "bbox": [x0, 0.0, x1, length],
            "polygons": {layer: [[[x0, 0.0], [x0, length], [x1, length], [x1, 0.0]]]}}


def make_run(folder, sides, size="small", memory=None):
    """Write a run folder directly: one window per side, two met1 wires and an li1 stub in each, with
    Magic's table of made-up values beside it, as cut and extract would leave them."""
    folder.mkdir(parents=True, exist_ok=True)
    for part in ("win", "magic"):
        (folder / part).mkdir(exist_ok=True)
    # Solve each window on one rank, so that the budgets below hold the windows' needs alone
    plan = {"study": "tiny", "seed": 3, "unknowns": 15_000_000, "spacing": 0.4, "ranks": 1, "windows": []}
    if memory is not None:
        plan["memory"] = memory
    for number, side in enumerate(sides):
        window_id = f"t{number:02d}_00_{size[0]}1"
        window = {"id": window_id, "size": size, "side": side, "region": "array", "masters": MASTERS}
        plan["windows"].append(window)
        conductors = [wire("bl_0_1", "met1", 0.2, 0.34, side), wire("br_0_1", "met1", 0.48, 0.62, side),
                      wire("n1_2", "li1", 0.7, 0.87, side)]
        manifest = {"id": window_id, "window": window, "dbu": 0.005,
                    "conductor_layers": ["li1", "met1", "met2", "met3", "met4"],
                    "cut_layers": ["mcon", "via", "via2", "via3"], "conductors": conductors}
        (folder / "win" / f"{window_id}.json").write_text(json.dumps(manifest))
        names = [conductor["name"] for conductor in conductors]
        table = CapMatrix.from_parts(names, {"bl_0_1": 0.05 * side * FF, "br_0_1": 0.05 * side * FF,
                                             "n1_2": 0.04 * side * FF},
                                     {("bl_0_1", "br_0_1"): 0.03 * side * FF, ("br_0_1", "n1_2"): 0.01 * side * FF})
        (folder / "magic" / f"{window_id}.csv").write_text(
            csv_text(window_id, names, table, "8.3.629", "ngspice()", "sha256:0"))
    (folder / "windows.json").write_text(json.dumps(plan))
    return folder


def set_memory(run, memory):
    plan = json.loads((run / "windows.json").read_text())
    plan["memory"] = memory
    (run / "windows.json").write_text(json.dumps(plan))


def need_of(run, window_id):
    """Return a window's largest domain as the label step counts it."""
    plan = json.loads((run / "windows.json").read_text())
    window = next(window for window in plan["windows"] if window["id"] == window_id)
    return label.window_need(run, {**window, "seed": plan["seed"]}, str(label.stack_path()),
                             plan["unknowns"], plan["spacing"])


def events(lines):
    """Return the label step's starts and ends in the order it logged them."""
    found = []
    for line in lines:
        match = re.match(r"label: (?:\[\d+/\d+\] )?(\S+) (started|done),", line)
        if match:
            found.append((match.group(2), match.group(1)))
    return found


@pytest.fixture
def medium_table(tmp_path, monkeypatch):
    """Give the medium class a truncation table measured with the tiny runs' grid."""
    table = tmp_path / "truncation.toml"
    table.write_text(MEDIUM)
    monkeypatch.setattr(label, "truncation_path", lambda stack_file: table)


# Memory budget of one domain

@pytest.mark.parametrize("short, starts", [(1, False), (0, True)])
def test_budget_one_byte_short_refuses_the_domain_and_at_its_need_starts_it(tmp_path, medium_table, short, starts):
    run = make_run(tmp_path / "run", [1.0], size="medium")
    need = need_of(run, "t00_00_m1")
    print(f"largest domain {need['domain']}: {need['unknowns']} unknowns, {need['bytes']} bytes")
    assert need["domain"] == "t00_00_m1/bl_0_1"
    set_memory(run, need["bytes"] - short)
    lines = []
    if not starts:
        with pytest.raises(FlowError) as caught:
            label.label_run(run, jobs=1, log=lines.append)
        print("\n".join(lines) + f"\n{caught.value}")
        assert (f"window t00_00_m1: domain {need['domain']} needs {need['bytes']} bytes "
                f"({need['unknowns']} unknowns on G/2), over the memory budget of {need['bytes'] - 1} bytes"
                in str(caught.value))
        assert not any(" started," in line for line in lines)
        assert not (run / "label" / "t00_00_m1.npz").exists()
        return
    records = label.label_run(run, jobs=1, log=lines.append)
    print("\n".join(lines))
    assert events(lines) == [("started", "t00_00_m1"), ("done", "t00_00_m1")]
    assert f"needs {need['bytes'] / 1e9:.2f} GB" in next(line for line in lines if " started," in line)

    # Check the count against the unknowns that the solve itself reported
    assert records[0]["unknowns"] == need["unknowns"]


def test_small_window_need_is_its_whole_domain(tmp_path):
    run = make_run(tmp_path / "run", [1.0])
    need = need_of(run, "t00_00_s1")
    set_memory(run, need["bytes"])
    records = label.label_run(run, jobs=1, log=print)
    print(need)
    assert need["domain"] == "t00_00_s1, master bl_0_1"
    assert records[0]["unknowns"] == need["unknowns"] > 0
    assert need["bytes"] == label.MEMORY_BASE + label.MEMORY_PER_UNKNOWN * need["unknowns"]


def test_shared_grid_one_unknown_over_the_limit_counts_each_master_alone(tmp_path):
    run = make_run(tmp_path / "run", [1.0])
    plan = json.loads((run / "windows.json").read_text())
    window = {**plan["windows"][0], "masters": ["bl_0_1", "br_0_1"], "seed": plan["seed"]}
    count = label.window_need

    # Count on h 0.2 um, finer than h_far, so that each master's own fine zone makes its grid smaller
    shared = count(run, window, str(label.stack_path()), 15_000_000, 0.2)
    alone = count(run, window, str(label.stack_path()), shared["unknowns"] - 1, 0.2)
    print(f"shared {shared}, alone {alone}")
    assert shared["domain"] == "t00_00_s1"
    assert alone["domain"] in ("t00_00_s1, master bl_0_1", "t00_00_s1, master br_0_1")
    assert alone["unknowns"] < shared["unknowns"]


def test_window_over_its_unknown_limit_is_refused_before_any_solve(tmp_path):
    run = make_run(tmp_path / "run", [1.0, 1.5])
    plan = json.loads((run / "windows.json").read_text())
    plan["unknowns"] = 1000
    (run / "windows.json").write_text(json.dumps(plan))
    lines = []
    with pytest.raises(FlowError) as caught:
        label.label_run(run, jobs=1, log=lines.append)
    print("\n".join(lines) + f"\n{caught.value}")
    assert "2 of 2 windows refused before any solve" in str(caught.value)
    assert re.search(r"t01_00_s1, master bl_0_1 on G/2: (at least )?\d+ unknowns .* over the limit of 1000",
                     str(caught.value))
    assert not any(" started," in line for line in lines)


# Windows left out

def set_plan(run, **keys):
    plan = json.loads((run / "windows.json").read_text())
    plan.update(keys)
    (run / "windows.json").write_text(json.dumps(plan))
    return plan


def left_out_run(folder, mode="leave out"):
    """Make two small windows and set the unknown limit one below the larger one's count; return the run
    and the larger window's need."""
    run = make_run(folder, [1.0, 1.5])
    needs = {window: need_of(run, window) for window in ("t00_00_s1", "t01_00_s1")}
    larger = max(needs, key=lambda window: needs[window]["unknowns"])
    smaller = min(needs, key=lambda window: needs[window]["unknowns"])
    assert needs[smaller]["unknowns"] < needs[larger]["unknowns"]
    set_plan(run, unknowns=needs[larger]["unknowns"] - 1, over_limit=mode)
    return run, larger, smaller, needs[larger]


def record_of(run, window_id):
    return json.loads(label.left_out_path(run, window_id).read_text())


@pytest.mark.parametrize("mode", ["leave out", "stop"])
def test_window_one_unknown_over_its_limit_is_left_out_or_stops_the_step(tmp_path, mode):
    run, larger, smaller, need = left_out_run(tmp_path / "run", mode)
    limit = need["unknowns"] - 1

    # Put a stale label where the window to be left out stands, which the step must remove
    (run / "label").mkdir()
    (run / "label" / f"{larger}.npz").write_bytes(b"stale")
    lines = []
    if mode == "stop":
        with pytest.raises(FlowError) as caught:
            label.label_run(run, jobs=1, log=lines.append)
        print("\n".join(lines) + f"\n{caught.value}")
        assert re.search(f"{larger}, master bl_0_1 on G/2: (at least )?{need['unknowns']} unknowns .* "
                         f"over the limit of {limit}$", str(caught.value))
        assert not label.left_out_path(run, larger).exists()
        return
    records = label.label_run(run, jobs=1, log=lines.append)
    print("\n".join(lines))
    record = record_of(run, larger)
    print(f"record {record}")
    plan = json.loads((run / "windows.json").read_text())
    window = next(window for window in plan["windows"] if window["id"] == larger)

    # Expect the count of the domain, which the quick lower bound that refuses it may already reach
    assert record == {"window": larger, "reason": "unknown limit", "domain": need["domain"],
                      "unknowns": need["unknowns"], "at_least": record["at_least"], "limit": limit,
                      "inputs": label.label_digest(run, plan, window)}
    assert isinstance(record["at_least"], bool)
    assert (f"label: {larger} left out, domain {need['domain']} holds {'at least ' * record['at_least']}"
            f"{need['unknowns']} unknowns on G/2, over the limit of {limit}") in lines
    assert [record["window"] for record in records] == [smaller]
    assert (run / "label" / f"{smaller}.npz").is_file() and not (run / "label" / f"{larger}.npz").exists()
    assert not label.left_out_path(run, smaller).exists()


@pytest.mark.parametrize("short, left_out", [(1, True), (0, False)])
def test_window_one_byte_over_the_budget_is_left_out_and_at_its_need_labelled(tmp_path, short, left_out):
    run = make_run(tmp_path / "run", [1.0, 1.5])
    needs = {window: need_of(run, window) for window in ("t00_00_s1", "t01_00_s1")}
    larger = max(needs, key=lambda window: needs[window]["bytes"])
    budget = needs[larger]["bytes"] - short
    set_plan(run, memory=budget, over_limit="leave out")
    lines = []
    records = label.label_run(run, jobs=1, log=lines.append)
    print("\n".join(lines))
    assert (run / "label" / f"{larger}.npz").is_file() is not left_out
    assert label.left_out_path(run, larger).is_file() is left_out
    assert len(records) == (1 if left_out else 2)
    if left_out:
        record = record_of(run, larger)
        print(f"record {record}")
        assert (record["reason"], record["bytes"], record["budget"]) == ("memory budget", budget + 1, budget)
        assert (record["domain"], record["unknowns"]) == (needs[larger]["domain"], needs[larger]["unknowns"])
        assert f"label: {larger} left out, domain {record['domain']} needs {budget + 1} bytes" in "\n".join(lines)


def test_rerun_with_a_higher_limit_labels_the_window_left_out_and_removes_its_record(tmp_path):
    run, larger, smaller, need = left_out_run(tmp_path / "run")
    label.label_run(run, jobs=1, log=print)
    assert label.left_out_path(run, larger).is_file()

    # Raise the limit to exactly the window's count
    set_plan(run, unknowns=need["unknowns"])
    lines = []
    records = label.label_run(run, jobs=1, log=lines.append)
    print("\n".join(lines))
    assert f"label: [1/2] {smaller} done before, skipped" in lines
    assert events(lines) == [("started", larger), ("done", larger)]
    assert sorted(record["window"] for record in records) == sorted([larger, smaller])
    assert (run / "label" / f"{larger}.npz").is_file() and not label.left_out_path(run, larger).exists()


# Two windows within one budget

@pytest.mark.parametrize("sides", [[1.0, 1.5], [1.5, 1.0]])
def test_windows_whose_needs_exceed_the_budget_together_never_overlap(tmp_path, sides):
    run = make_run(tmp_path / "run", sides)
    needs = {window: need_of(run, window)["bytes"] for window in ("t00_00_s1", "t01_00_s1")}
    larger = max(needs, key=needs.get)
    print(f"needs {needs}")
    assert len(set(needs.values())) == 2
    set_memory(run, sum(needs.values()) - 1)
    lines = []
    label.label_run(run, jobs=2, log=lines.append)
    print("\n".join(lines))
    found = events(lines)

    # Each start is followed by its own end before the next start, and the larger window goes first
    assert found[0] == ("started", larger)
    assert [kind for kind, _ in found] == ["started", "done", "started", "done"]
    assert found[0][1] == found[1][1] and found[2][1] == found[3][1]


@pytest.mark.parametrize("jobs, together", [(2, True), (1, False)])
def test_windows_whose_needs_fit_the_budget_together_overlap_as_far_as_the_jobs_allow(tmp_path, jobs, together):
    run = make_run(tmp_path / "run", [1.0, 1.5])
    needs = {window: need_of(run, window)["bytes"] for window in ("t00_00_s1", "t01_00_s1")}
    set_memory(run, sum(needs.values()))
    lines = []
    label.label_run(run, jobs=jobs, log=lines.append)
    print("\n".join(lines))
    kinds = [kind for kind, _ in events(lines)]
    assert kinds == (["started", "started", "done", "done"] if together else ["started", "done", "started", "done"])


def need_value(task):
    return task[1]


@pytest.mark.parametrize("waiting", [[("a", 5), ("b", 3)], [("b", 3), ("a", 5)]])
@pytest.mark.parametrize("budget, started", [(8, ["a", "b"]), (7, ["a"])])
def test_packer_takes_the_largest_first_and_fills_the_room_beside_it(waiting, budget, started):
    chosen = label.packed(waiting, need_value, 0, 0, budget, 4)
    print(f"{waiting} within {budget}: {chosen}")
    assert [name for name, _ in chosen] == started


def test_packer_fills_beside_a_running_task_and_runs_an_oversized_one_alone_only_when_asked():
    waiting = [("a", 9), ("b", 2)]
    assert [name for name, _ in label.packed(waiting, need_value, 1, 5, 7, 4)] == ["b"]
    assert label.packed(waiting[:1], need_value, 0, 0, 8, 4) == []
    assert label.packed(waiting[:1], need_value, 0, 0, 8, 4, alone=True) == [("a", 9)]
    assert label.packed(waiting[:1], need_value, 1, 1, 8, 4, alone=True) == []


# Memory key

@pytest.mark.parametrize("value", ['"21 GB"', "0", "-1", "2.1e10", "true", "[21000000000]"])
def test_garbled_memory_key_fails_naming_the_key(tmp_path, value):
    path = tmp_path / "garbled.toml"
    path.write_text(f'seed = 1\nmemory = {value}\n[tiles]\narray = 1\n')
    with pytest.raises(FlowError, match=r"garbled.toml: memory must be a count of bytes") as caught:
        read_study(path)
    print(f"memory = {value}: {caught.value}")


def test_memory_key_of_one_byte_is_read_and_its_absence_leaves_the_default(tmp_path):
    path = tmp_path / "study.toml"
    path.write_text("seed = 1\nmemory = 1\n[tiles]\narray = 1\n")
    assert read_study(path)["memory"] == 1
    path.write_text("seed = 1\n[tiles]\narray = 1\n")
    assert read_study(path).get("memory") is None


@pytest.mark.parametrize("value", ["0", "-1", "1.5", "true", '"8"'])
def test_garbled_ranks_key_fails_naming_the_key(tmp_path, value):
    path = tmp_path / "garbled.toml"
    path.write_text(f"seed = 1\nranks = {value}\n[tiles]\narray = 1\n")
    with pytest.raises(FlowError, match=r"garbled.toml: ranks must be a count of at least 1") as caught:
        read_study(path)
    print(f"ranks = {value}: {caught.value}")


def test_ranks_key_of_one_is_read_and_its_absence_leaves_every_core(tmp_path):
    path = tmp_path / "study.toml"
    path.write_text("seed = 1\nranks = 1\n[tiles]\narray = 1\n")
    assert read_study(path)["ranks"] == 1
    path.write_text("seed = 1\n[tiles]\narray = 1\n")
    assert read_study(path).get("ranks") is None


@pytest.mark.parametrize("value", ['"leave_out"', '"Stop"', '""', "true", '["stop"]'])
def test_garbled_over_limit_key_fails_naming_the_key(tmp_path, value):
    path = tmp_path / "garbled.toml"
    path.write_text(f"seed = 1\nover_limit = {value}\n[tiles]\narray = 1\n")
    with pytest.raises(FlowError, match=r"garbled.toml: over_limit must be \"stop\" or \"leave out\"") as caught:
        read_study(path)
    print(f"over_limit = {value}: {caught.value}")


@pytest.mark.parametrize("line, mode", [('over_limit = "leave out"\n', "leave out"),
                                        ('over_limit = "stop"\n', "stop"), ("", "stop")])
def test_over_limit_key_is_read_and_its_absence_means_stop(tmp_path, line, mode):
    path = tmp_path / "study.toml"
    path.write_text(f"seed = 1\n{line}[tiles]\narray = 1\n")
    print(f"{line.strip() or 'no over_limit'}: {read_study(path)['over_limit']}")
    assert read_study(path)["over_limit"] == mode


@pytest.mark.parametrize("value", ["21 GB", 0, 2.1e10, True])
def test_garbled_memory_in_the_run_folder_fails_naming_the_key(tmp_path, value):
    run = make_run(tmp_path / "run", [1.0], memory=value)
    with pytest.raises(FlowError, match=r"windows.json: memory must be a count of bytes"):
        label.label_run(run, jobs=1, log=print)


@pytest.mark.parametrize("value", ["leave_out", "", None, 1])
def test_garbled_over_limit_in_the_run_folder_fails_naming_the_key(tmp_path, value):
    run = make_run(tmp_path / "run", [1.0])
    set_plan(run, over_limit=value)
    with pytest.raises(FlowError, match=r"windows.json: over_limit must be") as caught:
        label.label_run(run, jobs=1, log=print)
    print(f"over_limit {value!r}: {caught.value}")


def test_run_without_a_budget_takes_the_default(tmp_path):
    run = make_run(tmp_path / "run", [1.0])
    lines = []
    assert label.label_run(run, jobs=1, log=lines.append, sizes=("large",)) == []
    print("\n".join(lines))
    assert f"within a memory budget of {label.memory_default()} bytes" in lines[0]


# Study command

class Stop(Exception):
    pass


def stop_after_two(lines):
    """Return a log that keeps the lines and stops the study once a second window's label is done."""
    def log(line):
        lines.append(line)
        if sum(kind == "done" for kind, _ in events(lines)) == 2:
            raise Stop(line)
    return log


@pytest.fixture
def study(tmp_path, monkeypatch):
    """Stub the kit, plan, cut and extract; the label and compare steps are the real ones."""
    called = []
    monkeypatch.setattr("farad_window.kit.open_kit", lambda name=None: None)
    monkeypatch.setattr(windows, "plan", lambda kit, path, run, log: called.append("plan"))
    monkeypatch.setattr(windows, "cut", lambda kit, run, log: called.append("cut") or [])
    monkeypatch.setattr(magic, "extract_run", lambda run, kit, jobs, log: called.append("extract") or [])
    path = tmp_path / "tiny.toml"
    path.write_text("seed = 3\nmemory = 100000000000\n[tiles]\narray = 1\n")
    return path, called


def test_study_stopped_after_its_second_window_resumes_to_the_same_comparison(tmp_path, study):
    """Stop a study after its second window's label and start it again; compare.csv must equal that of
    a study that ran through.

    Real: the study command's steps and their order, the label step (counting,
    scheduling, skipping and tiny solves of under 0.1 M unknowns) and compare.
    Stubbed: the kit, plan, cut and extract, whose windows, manifests and
    Magic tables (made-up values) are written directly into the run folders.
    """
    path, called = study
    sides = [1.0, 1.5, 1.2]
    through = make_run(tmp_path / "through", sides)
    stopped = make_run(tmp_path / "stopped", sides)

    # Run one study through
    lines = []
    run_study(path, through, jobs=1, log=lines.append)
    print("\n".join(lines))
    assert called == ["plan", "cut", "extract"]
    assert sum(kind == "done" for kind, _ in events(lines)) == 3

    # Stop the other after its second window, then start it again
    lines = []
    with pytest.raises(Stop):
        run_study(path, stopped, jobs=1, log=stop_after_two(lines))
    print("\n".join(lines))
    labelled = sorted(file.name for file in (stopped / "label").glob("*.npz"))
    assert len(labelled) == 2 and not (stopped / "compare.csv").exists()
    kept = {name: (stopped / "label" / name).read_bytes() for name in labelled}
    _, record = label.read_label(stopped / "label" / labelled[0])
    print(f"versions {record['versions']}, from {record['started']} to {record['ended']}")
    assert set(record["versions"]) == {"petsc", "hypre"} and record["started"] <= record["ended"]
    lines = []
    run_study(path, stopped, jobs=1, log=lines.append)
    print("\n".join(lines))
    assert sum("done before, skipped" in line for line in lines) == 2
    assert sum(kind == "done" for kind, _ in events(lines)) == 1
    assert all((stopped / "label" / name).read_bytes() == data for name, data in kept.items())
    assert any(re.match(r"study: \[5/5\] compare done in [\d.]+ s", line) for line in lines)

    # Compare the two comparisons
    rows = (through / "compare.csv").read_text()
    print(rows)
    assert rows.count("\n") > 3
    assert (stopped / "compare.csv").read_text() == rows

    # Check the sessions recorded: the stopped one holds the steps that ended before the stop
    steps = {name: [[step["step"] for step in session["steps"]] for session in read_sessions(run)]
             for name, run in (("through", through), ("stopped", stopped))}
    print(steps)
    every = ["plan", "cut", "extract", "label", "compare"]
    assert steps == {"through": [every], "stopped": [every[:3], every]}
    text = (stopped / "report.md").read_text()
    assert re.search(r"- Wall time: \d+ s over 2 sessions of the study command \(plan \d+ s, cut \d+ s, "
                     r"extract \d+ s, label \d+ s\b", text)
    assert f"from `{path}`" in text


def test_study_with_a_garbled_memory_key_stops_before_any_step(tmp_path, study):
    path, called = study
    path.write_text('seed = 3\nmemory = "lots"\n[tiles]\narray = 1\n')
    with pytest.raises(FlowError, match="memory must be a count of bytes"):
        run_study(path, make_run(tmp_path / "run", [1.0]), jobs=1, log=print)
    assert called == []


def test_study_command_with_a_garbled_memory_key_exits_naming_the_key(tmp_path, study, capsys):
    from farad_window.cli import main

    path, called = study
    path.write_text('seed = 3\nmemory = "lots"\n[tiles]\narray = 1\n')
    code = main(["study", str(path), "--run", str(tmp_path / "run"), "--jobs", "1"])
    error = capsys.readouterr().err
    print(f"exit {code}: {error}")
    assert code == 1 and "farad-window study: error:" in error and "memory must be a count of bytes" in error
    assert called == []


@pytest.mark.parametrize("line, budget, over_limit, ranks", [
    ('memory = 21_000_000_000\nover_limit = "leave out"\nranks = 2\n', 21_000_000_000, "leave out", 2),
    ("", None, "stop", None)])
def test_plan_copies_the_memory_ranks_and_over_limit_keys_for_the_label_step(tmp_path, line, budget, over_limit,
                                                                             ranks):
    from farad_window.kit import open_kit

    path = tmp_path / "ci_memory.toml"
    path.write_text(line + Path("studies/ci.toml").read_text())
    windows.plan(open_kit(), path, tmp_path / "run", log=print)
    plan = json.loads((tmp_path / "run" / "windows.json").read_text())
    print(f"windows.json memory: {plan['memory']}, over_limit: {plan['over_limit']}")
    assert plan["memory"] == budget
    assert plan["over_limit"] == over_limit
    assert plan["ranks"] == ranks
    assert label.memory_budget(plan, tmp_path / "run" / "windows.json") == (budget or label.memory_default())
    assert label.ranks_cap(plan, tmp_path / "run" / "windows.json", 8) == (ranks or 8)
