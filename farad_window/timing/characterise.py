"""NLDM characterisation in ngspice"""

import os
import shutil
import string
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import FlowError
from ..kit import Kit
from ..spice import read_subckts
from .cells import CORNERS, DRIVERS, Cell, CellSet
from .measure import edge, pin_capacitance
from .ngspice import read_raw, run_deck
from .tables import TARGET_SHARE, check_points, judge, refine, worst

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DECK = Path("decks/arc_sweep.sp")

# Simulation window after each input edge: a fixed part, three ramps and a part
# that grows with the load, long enough for the slowest cell to settle at ss.
WINDOW_S = 1e-9
WINDOW_PER_F = 25e3
T0_S = 1e-10


@dataclass
class Job:
    cell: Cell
    corner: str
    folder: Path                                  # run folders go below it, one per round
    slews: list
    loads: list
    results: dict = field(default_factory=dict)   # (slew ns, load pF) -> per arc measurements
    done: bool = False
    misses: list = field(default_factory=list)
    processes: int = 0
    seconds: float = 0.0

    @property
    def key(self):
        return f"{self.cell.name}/{self.corner}"


def ramp_s(slew_ns):
    """Full 0-to-vdd ramp time of a straight ramp whose 20-80% time is slew_ns."""
    return slew_ns * 1e-9 / 0.6


def timing(slew_ns, load_pf):
    """Return t1, tstop and the largest time step for one point, in seconds."""
    ramp = ramp_s(slew_ns)
    window = WINDOW_S + 3 * ramp + WINDOW_PER_F * load_pf * 1e-12
    t1 = T0_S + ramp + window
    step = min(max(ramp / 10, 0.2e-12), 5e-12)
    # Keep the stop time off a whole number of steps: ngspice 45 stopped with
    # "timestep too small" at the last step of such a run (nand2, 1.5 ns, 0.5 fF).
    tstop = t1 + ramp + window + 0.37 * step
    return t1, tstop, step


def dut_lines(cell: Cell, ports: list) -> str:
    """One copy of the cell per arc, each driven by its own ramp source."""
    lines = []
    for k, arc in enumerate(cell.arcs):
        nodes = []
        for port in ports:
            if port == arc.related:
                nodes.append(f"in{k}")
            elif port in cell.outputs:
                nodes.append(f"out{k}")
            elif port in arc.side:
                nodes.append("vdd" if arc.side[port] == "vdd" else "0")
            elif port in cell.wells:
                nodes.append("vdd" if cell.wells[port] == "nwell" else "0")
            elif port == cell.power:
                nodes.append("vdd")
            elif port == cell.ground:
                nodes.append("0")
            else:
                raise FlowError(f"{cell.name}: port {port} has no connection in arc {k}")
        lines += [f"* arc {k}: {arc.related} -> {arc.pin}",
                  f"Vin{k} in{k} 0 pwl(0 0 {{t0}} 0 {{t0+tramp}} {{vdd}} {{t1}} {{vdd}} "
                  f"{{t1+tramp}} 0)",
                  f"X{k} {' '.join(nodes)} {cell.name}",
                  f"C{k} out{k} 0 {{cload}}"]
    return "\n".join(lines)


def point_lines(points, vectors) -> str:
    lines = []
    for number, (slew, load) in enumerate(points):
        t1, tstop, step = timing(slew, load)
        lines += [f"* point {number}: slew {slew} ns, load {load} pF",
                  f"alterparam tramp={ramp_s(slew):.6e}",
                  f"alterparam t0={T0_S:.6e}",
                  f"alterparam t1={t1:.6e}",
                  f"alterparam cload={load * 1e-12:.6e}",
                  "reset",
                  f"tran {step:.4e} {tstop:.6e} 0 {step:.4e}",
                  f"write p{number:04d}.raw {' '.join(vectors)}"]
    return "\n".join(lines)


def netlist_path(cell_set: CellSet, netlists: Path, cell: Cell) -> Path:
    return netlists / cell_set.netlist_file.format(cell=cell.name)


def check_netlists(cell_set: CellSet, netlists: Path, cells):
    """Stop before any run when a cell's netlist is missing, naming the file and its step."""
    missing = [str(netlist_path(cell_set, netlists, cell)) for cell in cells
               if not netlist_path(cell_set, netlists, cell).is_file()]
    if missing:
        raise FlowError(f"netlist {', '.join(missing)} not found; run {cell_set.netlist_step} first")


def write_deck(kit: Kit, job: Job, netlist: Path, points, folder: Path) -> Path:
    """Write the sweep deck for one cell and corner into its run folder."""
    if not DECK.is_file():
        raise FlowError(f"deck template {DECK} not found; run from the farad-window checkout")
    if not netlist.is_file():
        raise FlowError(f"netlist {netlist} not found")
    subckts = read_subckts(netlist)
    if job.cell.name.lower() not in subckts:
        raise FlowError(f"{netlist} has no subcircuit {job.cell.name}")
    ports = subckts[job.cell.name.lower()].ports
    vectors = []
    for k in range(len(job.cell.arcs)):
        vectors += [f"v(in{k})", f"v(out{k})", f"i(vin{k})"]
    corner = CORNERS[job.corner]
    text = string.Template(DECK.read_text()).substitute(
        cell=job.cell.name, corner=job.corner, models=kit.models, process=corner["process"],
        netlist=netlist.resolve(), temp=corner["temp"], vdd=corner["vdd"],
        duts=dut_lines(job.cell, ports), points=point_lines(points, vectors))
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "sweep.sp"
    deck.write_text(text)
    return deck


def measure_point(job: Job, raw: Path, slew, load, what):
    """Measure every arc of one point from its raw file."""
    vdd = CORNERS[job.corner]["vdd"]
    t1, tstop, _ = timing(slew, load)
    names = []
    for k in range(len(job.cell.arcs)):
        names += [f"v(in{k})", f"v(out{k})", f"i(vin{k})"]
    waves = read_raw(raw, names)
    time_s = waves["time"]
    arcs = []
    for k, arc in enumerate(job.cell.arcs):
        vin, vout, current = waves[f"v(in{k})"], waves[f"v(out{k})"], waves[f"i(vin{k})"]
        positive = arc.sense == "positive_unate"
        label = f"{what}, arc {arc.related}->{arc.pin}"
        up = edge(time_s, vin, vout, vdd, True, positive, T0_S, t1, label + ", input rising")
        down = edge(time_s, vin, vout, vdd, False, not positive, t1, tstop,
                    label + ", input falling")
        rise, fall = (up, down) if positive else (down, up)
        arcs.append({
            "cell_rise": rise[0], "rise_transition": rise[1],
            "cell_fall": fall[0], "fall_transition": fall[1],
            "cap_rise": pin_capacitance(time_s, current, vdd, True, T0_S, t1, label),
            "cap_fall": pin_capacitance(time_s, current, vdd, False, t1, tstop, label),
        })
    return arcs


def wanted_points(job: Job):
    grid = [(s, l) for s in job.slews for l in job.loads]
    checks = [(s, l) for s, l, *_ in check_points(job.slews, job.loads)]
    return [point for point in dict.fromkeys(grid + checks) if point not in job.results]


def simulate(kit: Kit, job: Job, netlists: Path, round_number: int, cell_set: CellSet = DRIVERS):
    """Run one ngspice process over every point the job still lacks."""
    points = wanted_points(job)
    if not points:
        return
    netlist = netlist_path(cell_set, netlists, job.cell)
    deck = write_deck(kit, job, netlist, points, job.folder / f"round{round_number}")
    print(f"characterise: {job.key} round {round_number}: {len(points)} points "
          f"in {deck.parent}", flush=True)
    took = run_deck(deck, kit.spinit)
    job.processes += 1
    job.seconds += took
    for number, (slew, load) in enumerate(points):
        what = f"{deck} point {number} (slew {slew} ns, load {load} pF)"
        job.results[(slew, load)] = measure_point(job, deck.parent / f"p{number:04d}.raw",
                                                  slew, load, what)
    print(f"characterise: {job.key} round {round_number} done in {took:.1f} s", flush=True)


def judge_job(job: Job):
    """Return every check point that misses the target, over all arcs and tables."""
    grid = {(s, l) for s in job.slews for l in job.loads}
    misses = []
    for k, arc in enumerate(job.cell.arcs):
        for table in TABLES:
            values = {point: job.results[point][k][table] for point in grid}
            measured = {point: result[k][table] for point, result in job.results.items()}
            misses += judge(f"{job.cell.name} {arc.related}->{arc.pin} {table} ({job.corner})",
                            job.slews, job.loads, values, measured, TARGET_SHARE)
    return misses


def run_job(kit: Kit, job: Job, netlists: Path, rounds: int, cell_set: CellSet):
    """Simulate, judge and refine one cell at one corner for at most rounds processes."""
    for round_number in range(1, rounds + 1):
        simulate(kit, job, netlists, round_number, cell_set)
        job.misses = judge_job(job)
        if not job.misses:
            job.done = True
            print(f"characterise: {job.key}: index {len(job.slews)}x{len(job.loads)} "
                  f"within {TARGET_SHARE:.0%} of the bound at every check point", flush=True)
            return
        if round_number < rounds:
            print(f"characterise: {job.key}: {len(job.misses)} check points past "
                  f"{TARGET_SHARE:.0%} of the bound, worst {worst(job.misses).describe()}; "
                  f"refining", flush=True)
            job.slews, job.loads = refine(job.slews, job.loads, job.misses)


def characterise(kit: Kit, cells, corners, netlists: Path, work: Path, lib_out: Path,
                 verilog_out: Path, jobs: int = 0, rounds: int = 4, cell_set: CellSet = DRIVERS):
    """Characterise cells at corners, refine each index, and write Liberty and Verilog."""
    from .layout import cell_areas
    from .liberty import write_library
    from .verilog import write_verilog

    if rounds < 1:
        raise FlowError("rounds must be at least 1")
    workers = jobs or len(os.sched_getaffinity(0)) or 1
    check_netlists(cell_set, netlists, cells)
    areas = cell_areas(kit, cells)
    todo = [Job(cell, corner, work / corner / cell.name, list(cell.slews_ns), list(cell.loads_pf))
            for corner in corners for cell in cells]
    # Start the costliest runs first: more arcs and longer windows for heavier loads
    order = sorted(todo, key=lambda job: -len(job.cell.arcs) * max(job.loads))
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, kit, job, netlists, rounds, cell_set) for job in order]
        try:
            for future in futures:
                future.result()
        except BaseException:
            # Drop the runs not started yet; the ones under way finish first
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    print("characterise: ngspice processes and wall time per cell and corner", flush=True)
    for job in todo:
        print(f"  {job.key:32s} {job.processes} processes  {job.seconds:7.1f} s  "
              f"index {len(job.slews)}x{len(job.loads)}", flush=True)
    print(f"characterise: {sum(job.processes for job in todo)} processes, "
          f"{time.monotonic() - start:.1f} s wall", flush=True)

    lib_out.mkdir(parents=True, exist_ok=True)
    left_out = []
    for corner in corners:
        kept = [job for job in todo if job.corner == corner and job.done]
        for job in todo:
            if job.corner == corner and not job.done:
                left_out.append(f"{cell_set.pending}:liberty:{job.cell.name}/{corner}/present  "
                                f"left out: {worst(job.misses).describe()}")
        path = write_library(lib_out, corner, kept, areas, cell_set)
        print(f"characterise: wrote {path} ({len(kept)} cells)", flush=True)
    if cell_set.verilog:
        write_verilog(verilog_out, cells, [job for job in todo if job.corner == "tt" and job.done])
    misses_file = lib_out / cell_set.misses
    misses_file.write_text("".join(line + "\n" for line in left_out))
    for line in left_out:
        print(f"characterise: {line}", flush=True)
    return todo
