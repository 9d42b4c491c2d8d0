"""Solve window domains at chosen grids, as many at once as the memory holds"""

import argparse
import json
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path


for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from farad_window import FlowError
from farad_window.extraction.grid import count_unknowns, halved, make_grid, node_owners, snap_far
from farad_window.extraction.label import (memory_default as memory_bytes, memory_need, packed,
                                           read_label, solve_domains, sub_problem, window_problem, write_label)
from farad_window.extraction.ranks import Launcher
from farad_window.extraction.solver import peak_mb
from farad_window.extraction.stack import read_stack
from farad_window.extraction.windows import window_masters as select_masters
from farad_window.runs import read_windows



def window_masters(run: Path, window_id: str):
    """Return a cut window's manifest and its masters as the label step draws them."""
    plan = read_windows(run)
    window = next((item for item in plan["windows"] if item["id"] == window_id), None)
    if window is None:
        raise FlowError(f"{run}: no window {window_id}")
    manifest = json.loads((run / "win" / f"{window_id}.json").read_text())
    masters = select_masters(manifest["conductors"], window, plan["seed"])
    return manifest, masters


def problem_of(task: dict):
    """Return the domain of a task: the whole window, or one master's sub-domain, in open space with the
    task's walls (a distance and a ratio) or the label step's."""
    manifest, _ = window_masters(Path(task["run"]), task["window"])
    walls = tuple(task["walls"]) if task.get("walls") else None
    problem = window_problem(manifest, read_stack(), task["h_max"], task["h_far"], walls)
    if task.get("margin") is not None:
        problem = sub_problem(problem, task["masters"][0], task["margin"])
    return problem


def estimate(task: dict) -> int:
    """Return a task's unknowns on G/2, counted from its grid without solving."""
    problem = problem_of(task)
    if task.get("snap"):
        problem, _ = snap_far(problem, task["masters"], *task["snap"])
    return count_unknowns(node_owners(problem, halved(make_grid(problem, task["masters"]))))


def run_task(task: dict, cores: list) -> dict:
    """Label one task's domain on G and G/2 and write its columns and figures to its file.

    On one core the domain is solved in this worker, which is not pinned, so
    the core only counts against the free ones. On more, each rank is bound to
    one of the cores and the ranks work in OUT.ranks/ beside the task's file.
    """
    start = time.perf_counter()
    out = Path(task["out"])
    launcher = Launcher(len(cores), out.with_suffix(".ranks"), tuple(cores)) if len(cores) > 1 else None
    problem = problem_of(task)
    labels = solve_domains(problem, task["masters"], None, task["limit"],
                           log=lambda line: print(f"{task['name']}:{line}", flush=True),
                           snap=tuple(task["snap"]) if task.get("snap") else None, launcher=launcher)

    # Count the ranks' peak beside the worker's own, as the label step does
    own_mb = peak_mb()
    ranks_mb = max(domain.peak_mb for domain in labels.domains) if launcher else 0.0
    meta = {**task, "ranks": len(cores), "cores": list(cores),
            "domains": [domain.record() for domain in labels.domains],
            "peak_mb": round(own_mb + ranks_mb, 1), "time_s": round(time.perf_counter() - start, 3)}
    write_label(out, labels.matrix, meta, labels.fine, labels.step)
    return meta


def rank_fault(ranks) -> str:
    """Return why a count of ranks does not fit this process's cores, or "" where it fits."""
    cores = len(os.sched_getaffinity(0))
    if isinstance(ranks, int) and 1 <= ranks <= cores:
        return ""
    return f"must be a count from 1 to the {cores} cores of this process, not {ranks}"


def rank_count(text: str) -> int:
    """Read the --ranks option, or stop the parser naming it."""
    try:
        ranks = int(text)
    except ValueError:
        ranks = text
    fault = rank_fault(ranks)
    if fault:
        raise argparse.ArgumentTypeError(fault)
    return ranks


def rank_option(parser) -> None:
    parser.add_argument("--ranks", type=rank_count, default=1,
                        help="MPI ranks of each task, each bound to a core that no other task holds "
                             "(default: 1, solved in the worker)")


def run_tasks(tasks: list, memory_gb: float, jobs: int, queue: str | None = None,
              ranks: int = 1) -> tuple[dict, dict]:
    """Run the tasks not done before, keeping their estimated memory within memory_gb.

    A task larger than memory_gb runs alone. Each task holds ranks cores of
    this process that no other running task holds, so at most cores // ranks
    tasks run at once. With queue, the tasks not done are added to that file
    instead, to run with those of other scripts
    (python scripts/grid_tasks.py QUEUE), and the script stops while any is left.

    Return the files of the tasks done, and the unknowns of those over their limit,
    which are not run.
    """
    fault = rank_fault(ranks)
    if fault:
        raise SystemExit(f"--ranks {fault}")

    def need(task):
        return memory_need(task["unknowns"], ranks)

    def share(task):
        return ranks

    done, refused = {}, {}
    waiting = []
    left = [task for task in tasks if not Path(task["out"]).is_file()]
    if queue and left:
        with open(queue, "a") as file:
            file.writelines(json.dumps(task) + "\n" for task in left)
        raise SystemExit(f"queued {len(left)} of {len(tasks)} tasks in {queue}; run scripts/grid_tasks.py {queue}, "
                         f"then this script again")
    for task in tasks:
        if Path(task["out"]).is_file():
            done[task["name"]] = read_label(Path(task["out"]))
            print(f"{task['name']}: done before", flush=True)
            continue
        task["unknowns"] = estimate(task)
        if task["unknowns"] > task["limit"]:
            refused[task["name"]] = task["unknowns"]
            print(f"{task['name']}: {task['unknowns']} unknowns, over the limit of {task['limit']}; not run",
                  flush=True)
        else:
            waiting.append(task)
            print(f"{task['name']}: {task['unknowns']} unknowns, about {need(task) / 1e9:.1f} GB on {ranks} "
                  f"rank{'s' if ranks > 1 else ''}", flush=True)
    budget = memory_gb * 1e9
    free = sorted(os.sched_getaffinity(0))
    jobs = min(jobs, len(free) // ranks)
    with ProcessPoolExecutor(max_workers=jobs, max_tasks_per_child=1) as pool:
        running = {}
        while waiting or running:
            used = sum(need(task) for task, _ in running.values())
            for task in packed(waiting, need, len(running), used, budget, jobs, alone=True, share=share,
                               free=len(free)):
                waiting.remove(task)
                cores, free = free[:ranks], free[ranks:]
                running[pool.submit(run_task, task, cores)] = (task, cores)
                print(f"{task['name']}: started on core{'s' if ranks > 1 else ''} {','.join(map(str, cores))}",
                      flush=True)
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                task, cores = running.pop(future)
                free = sorted(free + cores)
                meta = future.result()
                done[task["name"]] = read_label(Path(task["out"]))
                print(f"{task['name']}: done in {meta['time_s']:.0f} s on {ranks} rank{'s' if ranks > 1 else ''}, "
                      f"peak {meta['peak_mb']:.0f} MiB, {len(done)} of {len(tasks)}", flush=True)
    return done, refused


def task_options(parser, out: str, jobs: int) -> None:
    """Add the options that every script of labels at chosen grids takes."""
    parser.add_argument("run", help="run folder of the CI study, cut (farad-window plan and cut)")
    parser.add_argument("--windows", help="window ids to take, comma-separated (default: every window of the run)")
    parser.add_argument("--out", default=out, help="folder for each label's columns")
    parser.add_argument("--memory", type=float, default=memory_default(), help="GB that the solves may hold at once")
    parser.add_argument("--jobs", type=int, default=jobs)
    rank_option(parser)
    parser.add_argument("--unknowns", type=int, default=40_000_000, help="unknown limit of each G/2")
    parser.add_argument("--queue", help="add the tasks not done to this file instead of running them")


def open_run(args) -> tuple[Path, Path, float, list]:
    """Return a script's run folder, its out folder (made), the run's spacing h and the windows asked for."""
    from farad_window.extraction.label import H

    run, out = Path(args.run), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plan = read_windows(run)
    windows = [window for window in plan["windows"] if not args.windows or window["id"] in args.windows.split(",")]
    return run, out, plan.get("spacing") or H, windows


def memory_default() -> float:
    """Return the label step's default budget in GB, a share of the machine's memory."""
    return memory_bytes() / 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the tasks that scripts queued with --queue, together")
    parser.add_argument("queues", nargs="+", help="files of queued tasks, one JSON task a line")
    parser.add_argument("--memory", type=float, default=memory_default(), help="GB that the solves may hold at once")
    parser.add_argument("--jobs", type=int, default=4)
    rank_option(parser)
    args = parser.parse_args(argv)
    tasks = {}
    for queue in args.queues:
        for number, line in enumerate(Path(queue).read_text().splitlines(), 1):
            try:
                task = json.loads(line)
                tasks.setdefault(task["name"], task)
            except (ValueError, KeyError, TypeError) as error:
                raise SystemExit(f"{queue}:{number}: not a task: {error}")
    print(f"grid_tasks: {len(tasks)} tasks from {len(args.queues)} queues", flush=True)
    _, refused = run_tasks(list(tasks.values()), args.memory, args.jobs, ranks=args.ranks)
    print(f"grid_tasks: done; {len(refused)} over their limit and not run", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
