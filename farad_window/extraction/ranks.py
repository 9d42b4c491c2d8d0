"""Solves on many ranks under mpirun"""

import os
import pickle
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import FlowError
from .grid import Problem
from .solver import UNKNOWN_LIMIT

MPIRUN = "mpirun"
MARK = "@solving\t"       # rank 0's line before each master's solve, read by the launcher
TASK = "task.pickle"
RESULT = "result.pickle"
LOG = "mpirun.log"
# Name the rank that mpirun saw end; its notice wraps over two lines
ENDED = re.compile(r"process\s+rank\s+(\d+)\s+with\s+PID\s+(\d+)\s+on\s+node\s+(\S+)\s+exited\s+on\s+"
                   r"signal\s+(\d+)(?:\s+\(([^)]*)\))?")
STATUS = re.compile(r"process\s+rank\s+(\d+)\s+with\s+PID\s+(\d+)\s+on\s+node\s+(\S+)\s+exited\s+with\s+"
                    r"status\s+(\d+)")


@dataclass
class Launcher:
    """Runs the nested levels of a domain under mpirun on ranks ranks, in its own folder.

    With cores, rank i is bound to cores[i]. Open MPI binds every job from core
    0 up and ignores taskset, so each worker gets cores that no other holds.
    With a host file the ranks go where it says; without either they are not
    bound and may share cores.
    """

    ranks: int
    folder: Path
    cores: tuple | None = None
    hostfile: str | None = None
    bindings: bool = False      # have mpirun print where it binds each rank

    def __post_init__(self):
        if not isinstance(self.ranks, int) or isinstance(self.ranks, bool) or self.ranks < 1:
            raise FlowError(f"ranks must be a count of at least 1, not {self.ranks!r}")
        if self.cores is not None and len(self.cores) != self.ranks:
            raise FlowError(f"{self.ranks} ranks need as many cores, not {len(self.cores)} ({self.cores})")

    def command(self, task: Path) -> list:
        """Return the mpirun command line that solves a task file."""
        program = shutil.which(MPIRUN)
        if program is None:
            raise FlowError(f"{MPIRUN} is not on PATH; install the Debian package openmpi-bin "
                            f"(scripts/setup.sh does)")
        line = [program, "-n", str(self.ranks)]
        # Open MPI refuses to start as root without being told, and on one machine every rank
        # would otherwise warn that TCP finds no pair of interfaces
        if os.geteuid() == 0:
            line.append("--allow-run-as-root")
        if self.hostfile:
            line += ["--hostfile", str(self.hostfile)]
        else:
            line += ["--mca", "btl", "self,sm"]
        if self.cores is not None:
            line += ["--map-by", "pe-list=" + ",".join(str(core) for core in self.cores) + ":ordered",
                     "--bind-to", "core"]
        elif not self.hostfile:
            line += ["--oversubscribe", "--bind-to", "none"]
        if self.bindings:
            line.append("--report-bindings")
        line += ["-x", "PYTHONPATH", "-x", "OMP_NUM_THREADS", "-x", "OPENBLAS_NUM_THREADS",
                 sys.executable, "-m", "farad_window.extraction.ranks", str(task)]
        return line

    def environment(self) -> dict:
        """Return the ranks' environment: this package first on the path, one thread a rank."""
        root = str(Path(__file__).resolve().parents[2])
        environment = dict(os.environ)
        environment["PYTHONPATH"] = os.pathsep.join([root] + [part for part in
                                                             environment.get("PYTHONPATH", "").split(os.pathsep)
                                                             if part])
        for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
            environment[name] = "1"
        return environment

    def solve_levels(self, problem: Problem, masters: list, levels: int = 2, axes=(0, 1, 2),
                     limit: int = UNKNOWN_LIMIT, log=None, what: str = "") -> list:
        """Solve the masters on the problem's nested family of grids on the ranks and return a Result a
        level, G first; stop with the domain, the master, the level and the rank named where a rank
        ends."""
        say = log or (lambda line: None)
        self.folder.mkdir(parents=True, exist_ok=True)
        task, result, log_path = self.folder / TASK, self.folder / RESULT, self.folder / LOG
        result.unlink(missing_ok=True)
        task.write_bytes(pickle.dumps({"problem": problem, "masters": list(masters), "levels": levels,
                                       "axes": tuple(axes), "limit": limit, "what": what}))
        line = self.command(task)
        solving = ("", "")
        with open(log_path, "w") as kept:
            kept.write(" ".join(line) + "\n")
            kept.flush()
            with subprocess.Popen(line, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  env=self.environment(), cwd=os.getcwd()) as process:
                for text in process.stdout:
                    kept.write(text)
                    kept.flush()
                    if text.startswith(MARK):
                        solving = tuple(text[len(MARK):].rstrip("\n").split("\t", 1))
                        continue
                    say(text.rstrip("\n"))
                code = process.wait()
        if result.is_file():
            answer = pickle.loads(result.read_bytes())
            if "error" in answer:
                raise answer["error"]
            if code == 0:
                for path in (task, result, log_path):
                    path.unlink()
                self.folder.rmdir()
                return answer["results"]
        level, master = solving
        step = f"the solve for {master}{level}" if master else f"the set-up{level}" if level else "the start"
        raise FlowError(f"{problem.name}{what}, {step}: {ended(log_path.read_text(), code)}; the ranks' log is "
                        f"{log_path}")


def ended(text: str, code: int) -> str:
    """Return how an mpirun job ended without its result, with the rank that mpirun saw end."""
    flat = " ".join(text.split())
    signal = ENDED.search(flat)
    if signal:
        name = f" ({signal.group(5)})" if signal.group(5) else ""
        return f"rank {signal.group(1)} (PID {signal.group(2)} on {signal.group(3)}) ended on signal " \
               f"{signal.group(4)}{name}"
    status = STATUS.search(flat)
    if status:
        return f"rank {status.group(1)} (PID {status.group(2)} on {status.group(3)}) exited with status " \
               f"{status.group(4)}"
    return f"mpirun exited with status {code} and no result"


def main(argv=None) -> int:
    """Solve one task file on the ranks of this job; rank 0 writes the result or the error beside it."""
    from .solver import family, solve_levels, world

    task_path = Path((argv or sys.argv[1:])[0])
    comm = world()
    task = pickle.loads(task_path.read_bytes())
    pids = comm.allgather(os.getpid())

    def progress(what, master):
        if comm.rank == 0:
            print(f"{MARK}{what}\t{master}", flush=True)

    def log(line):
        print(line, flush=True)

    try:
        problem, masters = task["problem"], task["masters"]
        if comm.rank == 0:
            log(f"  {problem.name}{task['what']}: {comm.size} rank{'s' if comm.size > 1 else ''}, "
                f"PID{'s' if comm.size > 1 else ''} {' '.join(map(str, pids))}")
        grids = family(problem, masters, task["levels"], task["axes"])
        results = solve_levels(problem, masters, grids, task["limit"], log, task["what"], comm=comm,
                               progress=progress)
        answer = {"results": results}
    except FlowError as error:
        answer = {"error": error}
    if comm.rank == 0:
        partial = task_path.with_name(f".{RESULT}.part")
        partial.write_bytes(pickle.dumps(answer))
        os.replace(partial, task_path.with_name(RESULT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
