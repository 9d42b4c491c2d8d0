"""Simulation windows"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from .. import FlowError
from .measure import SETTLED
from .tables import interpolate

T0_S = 1e-10
EDGES = ("input_rise", "input_fall")
SETTLE_FILE = "settle.json"

# Give each point one and a half times its fitted settle time. The fit is exact at
# the probe's points, and between them it fell at most 10% short on the drivers.
MARGIN = 1.5

# The probe's own window is far longer than any driver needs, so that it sees the
# settling of a weak cell too (a NOR2 at ss needs about 80 ps per fF).
PROBE_WINDOW_S = 2e-9
PROBE_PER_F = 2e5


def ramp_s(slew_ns):
    """Full 0-to-vdd ramp time of a straight ramp whose 20-80% time is slew_ns."""
    return slew_ns * 1e-9 / 0.6


def fine_step(ramp):
    """Largest time step of a point's run: a tenth of the ramp, within 0.2 to 5 ps."""
    return min(max(ramp / 10, 0.2e-12), 5e-12)


@dataclass(frozen=True)
class Timing:
    """Times of one point's run, in seconds."""
    ramp: float
    tstop: float
    step: float           # fine step
    longest: float        # largest step, tstop/50 in the probe and the fine step elsewhere


def timing(slew_ns, window, coarse=False):
    """Return the run of one point whose edges start at T0_S and settle within window."""
    ramp = ramp_s(slew_ns)
    if window <= ramp:
        raise FlowError(f"slew {slew_ns} ns: window {window:.4g} s does not outlast "
                        f"the ramp of {ramp:.4g} s")
    step = fine_step(ramp)

    # Keep the stop time off a whole number of steps: ngspice 45 stopped with
    # "timestep too small" at the last step of such a run (nand2, 1.5 ns, 0.5 fF).
    tstop = T0_S + window + 0.37 * step

    # Hold the fine step over the whole window, which ends soon after the outputs settle.
    # Freeing the step after each edge with breakpoints costs more than it saves, because
    # ngspice restarts at a tenth of the breakpoint spacing after every one of them.
    return Timing(ramp, tstop, step, tstop / 50 if coarse else step)


def probe_timing(slew_ns, load_pf):
    """Return the probe's run of one point: a long window at the steps ngspice picks."""
    ramp = ramp_s(slew_ns)
    return timing(slew_ns, PROBE_WINDOW_S + 3 * ramp + PROBE_PER_F * load_pf * 1e-12,
                  coarse=True)


def probe_points(slews, loads):
    """Return the lightest and heaviest load at four slews spread over the index."""
    picks = sorted({round(k * (len(slews) - 1) / 3) for k in range(4)})
    return [(slews[i], load) for i in picks for load in (min(loads), max(loads))]


@dataclass(frozen=True)
class SettleFit:
    """Settle times of one cell at one corner, from the edge's start, at the probe's points."""
    slews: tuple          # ns
    loads: tuple          # pF
    times: dict           # edge -> one table per arc, [slew][load] in seconds
    margin: float = MARGIN

    def settle(self, slew_ns, load_pf):
        """Longest settle time over the arcs and edges, linear in slew and load between
        probe points."""
        return max(interpolate(self.slews, self.loads, table, slew_ns, load_pf)
                   for edge in EDGES for table in self.times[edge])

    def timing(self, slew_ns, load_pf):
        """Return the run of one point: the margin over its settle time, or over its ramp."""
        window = self.margin * max(self.settle(slew_ns, load_pf), ramp_s(slew_ns))
        return timing(slew_ns, window)


def write_settle(path: Path, cell, corner, slews, loads, times):
    """Write the probe's settle times, in picoseconds, for the rounds to read."""
    data = {"cell": cell.name, "corner": corner, "settled_share": SETTLED,
            "slews_ns": list(slews), "loads_pf": list(loads)}
    for edge in EDGES:
        data[f"{edge}_ps"] = [[[value * 1e12 for value in row] for row in table]
                              for table in times[edge]]
    path.write_text(json.dumps(data, indent=1) + "\n")


def _index(data, key, path):
    values = data.get(key)
    if (not isinstance(values, list) or len(values) < 2
            or not all(isinstance(value, (int, float)) and value > 0 for value in values)
            or sorted(set(values)) != values):
        raise FlowError(f"settle table {path}: {key} is not a rising list of two or more "
                        f"positive numbers")
    return tuple(float(value) for value in values)


def read_settle(path: Path, cell, corner) -> SettleFit:
    """Read the probe's settle times of a cell at a corner; stop on a missing or damaged file."""
    if not path.is_file():
        raise FlowError(f"settle table {path} not found: the probe of {cell.name} at {corner} "
                        f"wrote none")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FlowError(f"settle table {path} cannot be read: {error}") from error
    if not isinstance(data, dict):
        raise FlowError(f"settle table {path} holds no table")
    if data.get("cell") != cell.name or data.get("corner") != corner:
        raise FlowError(f"settle table {path} is for {data.get('cell')} at {data.get('corner')}, "
                        f"not {cell.name} at {corner}")
    slews = _index(data, "slews_ns", path)
    loads = _index(data, "loads_pf", path)

    # Check one table per arc and edge, with a finite settle time at every probe point
    times = {}
    for edge in EDGES:
        tables = data.get(f"{edge}_ps")
        if not isinstance(tables, list) or len(tables) != len(cell.arcs):
            raise FlowError(f"settle table {path}: {edge}_ps does not hold one table for each "
                            f"of the {len(cell.arcs)} arcs")
        times[edge] = []
        for k, table in enumerate(tables):
            shaped = (isinstance(table, list) and len(table) == len(slews)
                      and all(isinstance(row, list) and len(row) == len(loads) for row in table))
            if not shaped or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                     and value >= 0 for row in table for value in row):
                raise FlowError(f"settle table {path}: {edge}_ps of arc {k} is not a "
                                f"{len(slews)} x {len(loads)} table of settle times")
            times[edge].append([[value * 1e-12 for value in row] for row in table])
    return SettleFit(slews, loads, times)
