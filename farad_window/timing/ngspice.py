"""ngspice runs"""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .. import FlowError

ERROR_LINE = re.compile(r"^\s*(error|.*timestep too small|.*singular matrix|.*no such vector)",
                        re.IGNORECASE)


def run_deck(deck: Path, spinit: Path) -> float:
    """Run one deck in its own folder, single-threaded; return the wall time in seconds.

    The run fails, naming the deck and its log, when ngspice exits non-zero or
    prints an error line.
    """
    folder = deck.parent
    log = folder / "ngspice.log"
    if shutil.which("ngspice") is None:
        raise FlowError("ngspice is not on PATH")
    init = spinit.read_text() if spinit.is_file() else ""
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    took = time.monotonic() - start
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if ERROR_LINE.match(line)]
    if result.returncode != 0:
        raise FlowError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    if errors:
        raise FlowError(f"ngspice reported '{errors[0]}' on {deck}; see {log}")
    return took


def read_raw(path: Path, names: list[str], axis: str | None = "time") -> dict:
    """Read the named vectors and the axis (time by default, frequency of an AC run, none of an operating
    point) from a binary raw file into NumPy arrays."""
    from spicelib import RawRead

    if not path.is_file():
        raise FlowError(f"raw file {path} was not written")
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as error:  # spicelib raises plain exceptions on a damaged file
        raise FlowError(f"cannot read raw file {path}: {error}") from error
    found = {name.lower(): name for name in raw.get_trace_names()}
    waves = {}
    for name in [axis, *names] if axis else names:
        if name.lower() not in found:
            raise FlowError(f"raw file {path} has no vector {name}")
        wave = raw.get_trace(found[name.lower()]).get_wave()
        # ngspice stores time with a sign flag in some raw files; take its size
        waves[name] = abs(wave) if name == "time" else wave
    return waves
