"""OpenSTA runs"""

import re
import shutil
import subprocess
from pathlib import Path

from .. import FlowError

SCRIPT = Path(__file__).resolve().parents[2] / "sta/read_spef.tcl"
TIME_LIMIT = 300    # seconds
EDGES = {"rise": "^", "fall": "v"}
OWN = "read_spef: "    # the start of every line that the script prints itself
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

ALARM = re.compile(r"error|warning", re.IGNORECASE)
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
CAPACITANCE_UNIT = re.compile(rf"^ capacitance (?P<scale>{NUMBER})(?P<prefix>[fpnum]?)F$")
OTHER_UNIT = re.compile(r"^ (time|resistance|voltage|current|power|distance) \S+$")
UNANNOTATED = re.compile(r"^Found (?P<count>\d+) (?P<partly>partially )?unannotated drivers\.$")
PATH_ROW = re.compile(rf"^\s*(?:(?P<cap>{NUMBER})\s+)?(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})\s+"
                      rf"(?P<edge>[v^])\s+(?P<what>\S.*)$")
PATH_LINES = [re.compile(pattern) for pattern in (
    r"^(Startpoint|Endpoint|Path Group): \S.*$",
    r"^\s*Cap\s+Delay\s+Time\s+Description$",
    r"^-+$",
    rf"^\s*{NUMBER}\s+data arrival time$",
    r"^\(Path is unconstrained\)$",
)]


def tcl_word(text) -> str:
    """Brace one word for the prelude, refusing what braces cannot hold."""
    text = str(text)
    if not text or any(mark in text for mark in "{}\\\n"):
        raise FlowError(f"cannot pass {text!r} to OpenSTA's Tcl in braces")
    return "{" + text + "}"


def prelude(libraries, verilog: Path, top: str, spef: Path, nets) -> str:
    words = " ".join(tcl_word(Path(path).resolve()) for path in libraries)
    names = " ".join(tcl_word(name) for name in nets)
    return (f"set libraries [list {words}]\nset verilog {tcl_word(Path(verilog).resolve())}\n"
            f"set top {tcl_word(top)}\nset spef {tcl_word(Path(spef).resolve())}\nset nets [list {names}]\n\n")


class LogReader:
    """Place every line of a read_spef log, or stop on the first that has no place."""

    def __init__(self, log: Path, nets, ideal=()):
        self.log = log
        self.nets = list(nets)
        self.ideal = set(ideal)
        self.section = None
        self.version = None
        self.farads = None
        self.mode = None
        self.unannotated = []
        self.partly = {}
        self.counts = {}
        self.loads = {}
        self.drivers = {}
        self.check = None
        self.found = None
        self.done = False

    def fail(self, number: int, line: str, why: str):
        raise FlowError(f"{self.log}:{number}: {why}: {line.strip()!r}")

    def own_line(self, number: int, line: str):
        words = line[len(OWN):]
        version = re.fullmatch(r"version (\S+)", words)
        if version:
            self.version = version[1]
            self.section = None
        elif words in ("units", "annotation"):
            self.section = words
        elif words.startswith("checks "):
            parts = words[len("checks "):].rsplit(maxsplit=3)
            if len(parts) != 4 or parts[2] not in ("max", "min") or parts[3] not in EDGES:
                self.fail(number, line, "cannot read the check")
            self.check = tuple(parts)
            self.found = None
            self.section = "checks"
        elif words == "end of checks" and self.section == "checks":
            net, driver, min_max, edge = self.check
            if self.found is None:
                self.fail(number, line, f"no path through {driver} gave its load for {min_max} {edge} before")
            self.drivers[net] = driver
            self.loads[(net, min_max, edge)] = self.found
            self.section = None
        elif words == "done":
            self.done = True
            self.section = None
        else:
            self.fail(number, line, "cannot place the line")

    def units_line(self, line: str) -> bool:
        match = CAPACITANCE_UNIT.match(line)
        if match:
            self.farads = float(match["scale"]) * PREFIXES[match["prefix"]]
        return bool(match or OTHER_UNIT.match(line))

    def annotation_line(self, line: str) -> bool:
        match = UNANNOTATED.match(line)
        if match:
            self.mode = "partly" if match["partly"] else "whole"
            self.counts[self.mode] = int(match["count"])
            return True
        name = line.strip()
        if line.startswith("  ") and self.mode == "partly" and self.partly:
            self.partly[list(self.partly)[-1]].append(name)
        elif line.startswith(" ") and not line.startswith("  ") and self.mode == "whole":
            self.unannotated.append(name)
        elif line.startswith(" ") and not line.startswith("  ") and self.mode == "partly":
            self.partly[name] = []
        else:
            return False
        return True

    def checks_line(self, number: int, line: str) -> bool:
        net, driver, min_max, edge = self.check
        if line == f"Path Type: {min_max}":
            return True
        if any(pattern.match(line) for pattern in PATH_LINES):
            return True
        match = PATH_ROW.match(line)
        if not match:
            return False
        if match["what"].startswith(f"{driver} (") and match["edge"] == EDGES[edge]:
            if match["cap"] is None:
                self.fail(number, line, f"no load on the row of {driver}")
            self.found = float(match["cap"])
        return True

    def read(self) -> dict:
        try:
            lines = self.log.read_text(errors="replace").splitlines()
        except OSError as error:
            raise FlowError(f"cannot read {self.log}: {error.strerror}") from error
        for number, line in enumerate(lines, 1):
            if ALARM.search(line):
                self.fail(number, line, "OpenSTA reported")
            if not line.strip():
                continue
            if line.startswith(OWN):
                self.own_line(number, line)
                continue
            if self.section == "checks":
                placed = self.checks_line(number, line)
            elif self.section == "units":
                placed = self.units_line(line)
            elif self.section == "annotation":
                placed = self.annotation_line(line)
            else:
                placed = False
            if not placed:
                self.fail(number, line, "cannot place the line")
        return self.result()

    def result(self) -> dict:
        if not self.done:
            raise FlowError(f"{self.log} ends before the script's last line")
        if self.version is None or self.farads is None:
            raise FlowError(f"{self.log} gives no OpenSTA version or capacitance unit")
        if set(self.counts) != {"whole", "partly"} or self.counts["whole"] != len(self.unannotated) \
                or self.counts["partly"] != len(self.partly):
            raise FlowError(f"{self.log}: the annotation report does not list what it counts")
        unannotated = [driver for driver in self.unannotated if driver not in self.ideal]
        if unannotated:
            raise FlowError(f"{self.log}: the SPEF leaves {len(unannotated)} driver(s) unannotated, "
                            f"such as {unannotated[0]}")
        if self.partly:
            driver, pins = next(iter(self.partly.items()))
            raise FlowError(f"{self.log}: the SPEF leaves {len(self.partly)} driver(s) partly unannotated, "
                            f"such as {driver} without {', '.join(pins) or 'a pin'}")
        nets = {}
        for net in self.nets:
            loads = {min_max: {edge: self.loads.get((net, min_max, edge)) for edge in EDGES}
                     for min_max in ("max", "min")}
            if any(value is None for edges in loads.values() for value in edges.values()):
                raise FlowError(f"{self.log}: no load of net {net} for every edge and both min and max")
            nets[net] = {"driver": self.drivers[net],
                         **{min_max: {edge: value * self.farads for edge, value in edges.items()}
                            for min_max, edges in loads.items()}}
        return {"version": self.version, "log": self.log, "nets": nets}


def first_alarm(log: Path) -> str:
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    alarms = [line.strip() for line in lines if ALARM.search(line)]
    ending = [line.strip() for line in lines if line.strip()]
    return alarms[0] if alarms else ending[-1] if ending else "no output"


def read_spef(libraries: list[Path], verilog: Path, top: str, spef: Path, folder: Path, nets: list[str] = (),
              executable: str = "sta", time_limit: float = TIME_LIMIT, ideal_drivers=()) -> dict:
    """Read one SPEF onto a linked design in OpenSTA; return the version, the log and each net's loads.

    Each named net gives its driver and the load at the driver in farads, by
    min or max and by the driver's edge, as the Cap column of a path through it.
    The drivers named in ideal_drivers (input ports whose nets the SPEF leaves
    out on purpose) may stay unannotated.
    """
    if shutil.which(executable) is None:
        raise FlowError(f"OpenSTA ({executable}) is not on PATH")
    for path in [*libraries, verilog, spef]:
        if not Path(path).is_file():
            raise FlowError(f"OpenSTA input {path} is missing")

    # Write the script with its prelude
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "read_spef.tcl"
    script.write_text(prelude(libraries, verilog, top, spef, nets) + SCRIPT.read_text())

    # Run OpenSTA in batch
    log = folder / "sta.log"
    try:
        with open(log, "w") as out:
            result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                                    stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    timeout=time_limit)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"OpenSTA did not finish {spef} in {time_limit:g} s; see {log}") from error
    if result.returncode != 0:
        ending = f"signal {-result.returncode}" if result.returncode < 0 else f"exit {result.returncode}"
        raise FlowError(f"OpenSTA ended with {ending} on {spef}; see {log}: '{first_alarm(log)}'")
    return LogReader(log, nets, ideal_drivers).read()
