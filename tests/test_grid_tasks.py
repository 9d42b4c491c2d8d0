"""Grid tasks on one rank and on many"""

import json
import os
import sys
from pathlib import Path

import pytest

from farad_window.extraction.label import read_label
from farad_window.extraction.reference import SHARE, Errors, worst_errors

from test_solver import tiny_run

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import far_spacing  # noqa: E402
import finer_pair  # noqa: E402
import grid_tasks  # noqa: E402
import snapping  # noqa: E402
import truncation  # noqa: E402

SAME = 1e-7     # relative, between rank counts, as in test_ranks.py


def machine_cores() -> list:
    return sorted(os.sched_getaffinity(0))


def tiny_tasks(run: Path, out: Path) -> list:
    """Return two tasks of the tiny run's window, both masters together, at two far spacings."""
    _, masters = grid_tasks.window_masters(run, "t00_00_s1")
    return [{"name": f"t00_00_s1_far{far}", "run": str(run), "window": "t00_00_s1", "masters": masters,
             "h_max": 0.2, "h_far": far, "margin": None, "limit": 1_000_000, "snap": None,
             "out": str(out / f"t00_00_s1_far{far}.npz")} for far in (0.4, 0.8)]


def queued(run: Path, out: Path) -> Path:
    """Write the tiny tasks to a queue file for grid_tasks.py."""
    queue = out / "queue.jsonl"
    out.mkdir(parents=True)
    queue.write_text("".join(json.dumps(task) + "\n" for task in tiny_tasks(run, out)))
    return queue


def test_one_rank_and_two_give_the_same_labels(tmp_path):
    if len(machine_cores()) < 2:
        pytest.fail("this test needs two cores")
    run = tiny_run(tmp_path, spacing=0.2)
    labels = {}
    for ranks in (1, 2):
        print(f"tasks on {ranks} rank(s)")
        queue = queued(run, tmp_path / f"ranks_{ranks}")
        assert grid_tasks.main([str(queue), "--ranks", str(ranks), "--jobs", "2"]) == 0
        labels[ranks] = {task["name"]: read_label(Path(task["out"])) for task in tiny_tasks(run, queue.parent)}

    for name, (one, one_meta) in labels[1].items():
        two, two_meta = labels[2][name]
        errors = worst_errors(two, one, SHARE, Errors())
        print(f"{name}: ranks {one_meta['ranks']} and {two_meta['ranks']}, cores {one_meta['cores']} and "
              f"{two_meta['cores']}; {errors.totals} totals, worst {errors.total:.2e} ({errors.total_at}); "
              f"{errors.couplings} couplings, worst {errors.coupling:.2e} ({errors.coupling_at})")
        assert one_meta["ranks"] == 1 and two_meta["ranks"] == 2
        assert two_meta["domains"][0]["ranks"] == 2
        assert errors.totals == 2 and errors.couplings > 0
        assert errors.holds(SAME, SAME), errors.line()
        assert not (tmp_path / "ranks_2" / f"{name}.ranks").exists()


def test_tasks_at_once_hold_disjoint_cores(tmp_path):
    if len(machine_cores()) < 2:
        pytest.fail("this test needs two cores")
    run = tiny_run(tmp_path, spacing=0.2)
    tasks = tiny_tasks(run, tmp_path / "out")
    (tmp_path / "out").mkdir()
    print("two tasks on one rank each, two at once")
    done, refused = grid_tasks.run_tasks(tasks, 20.0, 2, ranks=1)
    assert not refused and len(done) == 2

    cores = [done[task["name"]][1]["cores"] for task in tasks]
    print(f"cores held: {cores}")
    assert all(len(held) == 1 for held in cores)
    assert sorted(core for held in cores for core in held) == machine_cores()[:2]


@pytest.mark.parametrize("script, positionals", [(grid_tasks, ["queue.jsonl"]), (truncation, ["run", "t00_00_m1"]),
                                                 (far_spacing, ["run"]), (snapping, ["run", "t00_00_m1:bl_0_1"]),
                                                 (finer_pair, ["run"])])
@pytest.mark.parametrize("over", [False, True])
def test_ranks_out_of_the_cores_fail_naming_the_option(script, positionals, over, capsys):
    count = len(machine_cores())
    value = str(count + 1) if over else "0"
    print(f"{script.__name__} --ranks {value} on {count} cores")
    with pytest.raises(SystemExit):
        script.main(positionals + ["--ranks", value])
    error = capsys.readouterr().err
    print(error)
    assert f"argument --ranks: must be a count from 1 to the {count} cores of this process, not {value}" in error

    with pytest.raises(SystemExit, match=rf"--ranks must be a count from 1 to the {count} cores of this process, "
                                         rf"not {value}"):
        grid_tasks.run_tasks([], 1.0, 1, ranks=int(value))
