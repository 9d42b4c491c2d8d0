"""Solves on many ranks: the same labels, the blocks, the cores and the failures"""

import json
import os
import re
import signal
import threading
from pathlib import Path

import numpy as np
import pytest

from farad_window import FlowError
from farad_window.extraction.grid import Prism, Problem
from farad_window.extraction.label import (CLOSED, H, H_FAR, core_share, label_run, label_window, packed, ranks_cap,
                                           read_label, solve_domains, window_problem)
from farad_window.extraction.ranks import Launcher, ended
from farad_window.extraction.reference import SHARE, Errors, worst_errors
from farad_window.extraction.solver import blocks
from farad_window.extraction.stack import read_stack

from test_solver import tiny_run

CASES = Path(__file__).parent / "cases"
SAME = 1e-7     # relative, between rank counts; 1.1e-9 to 6e-8 were seen on real solves
BOUND = re.compile(r"Rank (\d+) bound to (\S+)")


@pytest.fixture(scope="module")
def stack():
    return read_stack()


def labelled(manifest: dict, stack, launcher=None, walls=None):
    return solve_domains(window_problem(manifest, stack, H, H_FAR, walls), manifest["masters"], None, log=print,
                         launcher=launcher)


def machine_cores() -> list:
    return sorted(os.sched_getaffinity(0))


# Same labels

@pytest.mark.parametrize("case", ["array", "column", "t04_00_s1"])
def test_same_labels_on_one_two_and_three_ranks(stack, case, tmp_path):
    """The crops and a CI window labelled in this process and on 2 and 3 ranks under mpirun."""
    window = case.startswith("t")
    path = CASES / ("windows" if window else "crops") / f"{case}.json"
    manifest = json.loads(path.read_text())
    walls = None if window else CLOSED
    print(f"{case}: one rank in this process")
    one = labelled(manifest, stack, walls=walls)
    for ranks in (2, 3):
        print(f"{case}: {ranks} ranks under mpirun")
        many = labelled(manifest, stack, Launcher(ranks, tmp_path / f"ranks_{ranks}"), walls)
        errors = worst_errors(many.matrix, one.matrix, SHARE, Errors())
        print(f"{case}: {ranks} ranks against one: {errors.totals} totals, worst {errors.total:.2e} "
              f"({errors.total_at}); {errors.couplings} couplings, worst {errors.coupling:.2e} ({errors.coupling_at})")
        assert many.domains[0].ranks == ranks
        assert errors.totals == len(manifest["masters"]) and errors.couplings > 0
        assert errors.holds(SAME, SAME), errors.line()


# Blocks

def test_blocks_cut_the_longest_axis():
    for shape, axis in (((300, 100, 50), 0), ((100, 300, 50), 1), ((40, 50, 60), 2)):
        cut, bounds = blocks(shape, 3)
        print(f"{shape}: cut along {'xyz'[cut]}, planes {bounds}")
        assert cut == axis
        assert bounds[0][0] == 0 and bounds[-1][1] == shape[axis]
        assert all(first[1] == second[0] for first, second in zip(bounds, bounds[1:]))
        sizes = [last - first for first, last in bounds]
        assert max(sizes) - min(sizes) <= 1


def test_more_ranks_than_planes_fail():
    with pytest.raises(FlowError, match="4 ranks cannot share the 3 planes of a 3 x 2 x 2 grid"):
        blocks((3, 2, 2), 4)


def long_pair(stack, along: str) -> Problem:
    """Return two met1 wires 4 um long, across x or across y."""
    met1 = stack.layers["met1"]
    prisms = []
    for name, low, high in (("left", 0.2, 0.34), ("right", 0.48, 0.62)):
        box = [[low, 0.0], [high, 0.0], [high, 4.0], [low, 4.0]]
        polygon = np.array(box if along == "y" else [[y, x] for x, y in box])
        prisms.append(Prism(name, "met1", met1.bottom, met1.top, polygon))
    size = (0.8, 4.0) if along == "y" else (4.0, 0.8)
    return Problem(f"long_{along}", ["left", "right"], prisms, (0.0, size[0], 0.0, size[1], 3.0), stack, 0.05,
                   h_far=0.2)


@pytest.mark.parametrize("along", ["x", "y"])
def test_two_ranks_cut_a_long_domain_along_its_length(stack, along, tmp_path):
    problem = long_pair(stack, along)
    lines = []
    one = solve_domains(problem, ["left"], None)
    two = solve_domains(problem, ["left"], None, log=lines.append, launcher=Launcher(2, tmp_path / "ranks"))
    print("\n".join(lines))
    assert any(f"2 ranks cutting along {along}" in line for line in lines)
    errors = worst_errors(two.matrix, one.matrix, SHARE, Errors())
    print(errors.line())
    assert errors.couplings == 1 and errors.holds(SAME, SAME)


# Shares of the cores

def test_a_domain_over_half_the_budget_gets_over_half_the_cores():
    budget, cores = 1000, 8
    for need in (501, 999, 1000, 1500):
        share = core_share(need, budget, cores)
        print(f"need {need} of {budget}: {share} of {cores} cores")
        assert share > cores / 2
    assert core_share(500, budget, cores) == 4
    assert core_share(499, budget, cores) == 3
    assert core_share(1, budget, cores) == 1


def test_equal_needs_get_equal_shares_in_either_order():
    budget, cores = 1000, 8
    needs = {"large": 700, "first": 300, "second": 300}
    for order in (["large", "first", "second"], ["second", "first", "large"]):
        shares = {name: core_share(needs[name], budget, cores) for name in order}
        print(f"{order}: {shares}")
        assert shares == {"large": 6, "first": 2, "second": 2}


@pytest.mark.parametrize("needs", [[501, 499], [499, 501], [700, 200, 100], [100, 200, 700], [250, 250, 250, 250]])
def test_needs_that_fit_the_budget_together_fit_the_cores_together(needs):
    shares = [core_share(need, 1000, 8) for need in needs]
    print(f"needs {needs} of 1000: shares {shares} of 8 cores")
    assert sum(shares) <= 8


def test_ranks_whose_memory_passes_half_the_budget_are_not_used():
    from farad_window.extraction.label import MEMORY_PER_RANK, usable_cores

    budget = 2 * 3 * MEMORY_PER_RANK
    print(f"budget {budget}: {usable_cores(budget, 8, 8)} ranks, one byte less {usable_cores(budget - 1, 8, 8)}")
    assert usable_cores(budget, 8, 8) == 4
    assert usable_cores(budget - 1, 8, 8) == 3
    assert usable_cores(budget, 8, 2) == 2
    assert usable_cores(budget, 2, 8) == 2
    assert usable_cores(1, 8, 8) == 1


@pytest.mark.parametrize("order", [["big", "small"], ["small", "big"]])
def test_packing_starts_the_largest_and_fills_the_free_cores(order):
    needs, shares = {"big": 600, "small": 300}, {"big": 5, "small": 3}
    chosen = packed(order, needs.get, 0, 0, 1000, 4, share=shares.get, free=6)
    print(f"{order} on 6 free cores: {chosen}")
    assert chosen == ["big"]
    chosen = packed(order, needs.get, 0, 0, 1000, 4, share=shares.get, free=8)
    print(f"{order} on 8 free cores: {chosen}")
    assert chosen == ["big", "small"]


@pytest.mark.parametrize("value", ["0", "-2", "2.5", "\"four\"", "true"])
def test_garbled_ranks_key_fails_naming_the_key(value, tmp_path):
    plan = json.loads(f'{{"ranks": {value}}}')
    with pytest.raises(FlowError, match=r"windows.json: ranks must be a count of at least 1") as caught:
        ranks_cap(plan, tmp_path / "windows.json", 8)
    print(caught.value)


def test_ranks_key_caps_the_ranks(tmp_path):
    assert ranks_cap({"ranks": 2}, tmp_path / "windows.json", 8) == 2
    assert ranks_cap({}, tmp_path / "windows.json", 8) == 8


# Cores held by concurrent workers

def second_window(run: Path) -> None:
    """Add a copy of the tiny run's window, so that two windows are labelled at once."""
    plan = json.loads((run / "windows.json").read_text())
    window = dict(plan["windows"][0], id="t00_00_s2")
    plan["windows"].append(window)
    (run / "windows.json").write_text(json.dumps(plan))
    manifest = json.loads((run / "win" / "t00_00_s1.json").read_text())
    (run / "win" / "t00_00_s2.json").write_text(json.dumps(dict(manifest, id="t00_00_s2", window=window)))


def test_two_concurrent_workers_are_bound_to_disjoint_cores(tmp_path, capfd):
    if len(machine_cores()) < 2:
        pytest.fail("this test needs two cores")
    run = tiny_run(tmp_path, spacing=0.05)
    second_window(run)
    lines = []
    label_run(run, jobs=2, log=lines.append)
    output = capfd.readouterr().out
    print("\n".join(lines))
    print(output)
    started = [number for number, line in enumerate(lines) if " started, " in line]
    finished = [number for number, line in enumerate(lines) if " done, " in line]
    assert len(started) == 2 and all(", 1 rank on core" in lines[number] for number in started)
    assert max(started) < min(finished)
    bound = [match.group(2) for match in BOUND.finditer(output)]
    cores = [read_label(run / "label" / f"{name}.npz")[1]["cores"] for name in ("t00_00_s1", "t00_00_s2")]
    print(f"cores given {cores}, bindings {bound}")
    assert len(bound) >= 2 and len(set(bound)) == len(bound)
    assert sorted(core for given in cores for core in given) == machine_cores()[:2]


# Failures

def test_solve_limited_to_two_iterations_names_the_master(stack, monkeypatch):
    import farad_window.extraction.solver as solver
    from test_solver import one_plate

    monkeypatch.setattr(solver, "MAX_ITERATIONS", 2)
    with pytest.raises(FlowError, match=r"w_test: the solve for plate stopped at a relative residual of \S+ after "
                                        r"2 iterations \(DIVERGED_MAX_IT\)") as caught:
        solver.solve(one_plate(stack), ["plate"])
    print(caught.value)


def test_missing_mpirun_stops_the_label_and_writes_none(tmp_path, monkeypatch):
    import farad_window.extraction.ranks as ranks

    monkeypatch.setattr(ranks, "MPIRUN", "nompirun")
    run = tiny_run(tmp_path)
    window = {**json.loads((run / "windows.json").read_text())["windows"][0], "seed": 3}
    with pytest.raises(FlowError, match="nompirun is not on PATH; install the Debian package openmpi-bin") as caught:
        label_window(run, window, str(read_stack().path), 15_000_000, 0.2, cores=machine_cores()[:1])
    print(caught.value)
    assert not (run / "label" / "t00_00_s1.npz").exists()


def test_killed_rank_stops_the_label_and_writes_none(tmp_path):
    if len(machine_cores()) < 2:
        pytest.fail("this test needs two cores")
    run = tiny_run(tmp_path, spacing=0.02)
    (run / "label").mkdir()
    window = {**json.loads((run / "windows.json").read_text())["windows"][0], "seed": 3}
    lines, pids = [], []

    # Kill the second rank once the solve on G/2 has begun
    def log(line):
        lines.append(line)
        print(line, flush=True)
        found = re.search(r"2 ranks, PIDs (\d+) (\d+)", line)
        if found:
            pids[:] = [int(found.group(1)), int(found.group(2))]
        if " on G/2: grid " in line:
            os.kill(pids[1], signal.SIGKILL)

    with pytest.raises(FlowError) as caught:
        label_window(run, window, str(read_stack().path), 15_000_000, 0.02, cores=machine_cores()[:2], log=log)
    message = str(caught.value)
    print(message)
    assert re.search(rf"t00_00_s1, the (set-up|solve for \S+) on G/2: rank 1 \(PID {pids[1]} on \S+\) ended on "
                     r"signal 9 \(Killed\); the ranks' log is \S+mpirun.log", message)
    assert not (run / "label" / "t00_00_s1.npz").exists()


def test_end_of_a_job_is_read_from_mpirun_lines():
    text = ("prterun noticed that process rank 2 with PID 4242 on node vm exited on\nsignal 11 "
            "(Segmentation fault).\n")
    assert ended(text, 139) == "rank 2 (PID 4242 on vm) ended on signal 11 (Segmentation fault)"
    text = "prterun detected that one or more processes exited with non-zero status ... process rank 0 with " \
           "PID 17 on node vm exited with status 3"
    assert ended(text, 3) == "rank 0 (PID 17 on vm) exited with status 3"
    assert ended("garbled\n", 1) == "mpirun exited with status 1 and no result"


def test_launcher_needs_a_core_for_each_rank(tmp_path):
    with pytest.raises(FlowError, match=r"2 ranks need as many cores, not 1"):
        Launcher(2, tmp_path, cores=(0,))
    with pytest.raises(FlowError, match="ranks must be a count of at least 1, not 0"):
        Launcher(0, tmp_path)


def test_bindings_of_two_concurrent_launchers(stack, tmp_path):
    """Two jobs started at once, each on a core of its own, as mpirun reports them."""
    if len(machine_cores()) < 2:
        pytest.fail("this test needs two cores")
    problem = long_pair(stack, "y")
    outputs = {core: [] for core in machine_cores()[:2]}
    failures = []

    def job(core):
        try:
            launcher = Launcher(1, tmp_path / f"core_{core}", cores=(core,), bindings=True)
            launcher.solve_levels(problem, ["left"], log=outputs[core].append)
        except Exception as error:
            failures.append(error)
    threads = [threading.Thread(target=job, args=(core,)) for core in outputs]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert not failures, failures
    for core, lines in outputs.items():
        bound = [match.group(2) for line in lines for match in BOUND.finditer(line)]
        print(f"core {core}: {bound}")
        assert bound == [bound[0]] and f"core:{core}]" in bound[0]


def test_memory_need_against_a_hand_sum():
    from farad_window.extraction.label import memory_need

    # 0.6 GB, and 560 bytes an unknown on one rank; 710 on more, with 0.15 GB for each rank after the first
    assert memory_need(10_000_000) == 600_000_000 + 5_600_000_000
    assert memory_need(10_000_000, 4) == 600_000_000 + 3 * 150_000_000 + 7_100_000_000
    print(f"10 M unknowns: {memory_need(10_000_000)} bytes on one rank, {memory_need(10_000_000, 4)} on four")


@pytest.mark.parametrize("axes", [(0, 1, 2), (0, 2)])
@pytest.mark.parametrize("size", [1, 2, 3])
def test_each_block_starts_from_the_coarse_potentials_refined_as_a_whole(axes, size):
    """The blocks' start values, put side by side, are the refinement of the whole coarse grid."""
    from farad_window.extraction.grid import Grid, halved, refined
    from farad_window.extraction.solver import block_of, in_frame, start_slab

    generator = np.random.default_rng(7)
    coarse = Grid(np.cumsum(generator.uniform(0.1, 0.3, 9)), np.cumsum(generator.uniform(0.1, 0.3, 13)),
                  np.cumsum(generator.uniform(0.1, 0.3, 6)))
    fine = halved(coarse, axes)
    start = generator.uniform(size=coarse.shape + (2,))
    whole = refined(start, fine)
    pieces = []
    for rank in range(size):
        block = block_of(fine, rank, size)
        piece = start_slab(start, fine, block)
        assert np.array_equal(in_frame(piece, block.axis), in_frame(whole, block.axis)[block.low:block.high])
        pieces.append(in_frame(piece, block.axis)[block.own])
    print(f"bisected axes {axes}, {size} blocks along axis {block.axis} of a {fine.shape} grid")
    assert np.array_equal(np.concatenate(pieces), in_frame(whole, block_of(fine, 0, size).axis))
