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
from .measure import edge, pin_capacitance, settle_time
from .ngspice import read_raw, run_deck
from .tables import TARGET_SHARE, check_points, judge, refine, worst
from .window import (EDGES, SETTLE_FILE, T0_S, SettleFit, Timing, probe_points, probe_timing,
                     read_settle, write_settle)

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DECK = Path("decks/arc_sweep.sp")
EDGE_TAGS = {"input_rise": "r", "input_fall": "f"}
RAMPS = {"input_rise": "0 0 {t0} 0 {t0+tramp} {vdd}",
         "input_fall": "0 {vdd} {t0} {vdd} {t0+tramp} 0"}


@dataclass
class Job:
    cell: Cell
    corner: str
    folder: Path                                  # run folders go below it: probe, round1, ...
    slews: list
    loads: list
    results: dict = field(default_factory=dict)   # (slew ns, load pF) -> per arc measurements
    done: bool = False
    misses: list = field(default_factory=list)
    processes: int = 0
    seconds: float = 0.0
    fit: SettleFit | None = None                  # from the probe, before the first round
    settled: float = 0.0                          # largest share of a window an output took

    @property
    def key(self):
        return f"{self.cell.name}/{self.corner}"


def dut_lines(cell: Cell, ports: list) -> str:
    """Two copies of the cell per arc, one for each input edge, each driven by its own ramp."""
    lines = []
    for k, arc in enumerate(cell.arcs):
        for edge_name, tag in EDGE_TAGS.items():
            nodes = []
            for port in ports:
                if port == arc.related:
                    nodes.append(f"in{k}{tag}")
                elif port in cell.outputs:
                    nodes.append(f"out{k}{tag}")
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
            lines += [f"* arc {k}: {arc.related} -> {arc.pin}, {edge_name.replace('_', ' ')}",
                      f"Vin{k}{tag} in{k}{tag} 0 pwl({RAMPS[edge_name]})",
                      f"X{k}{tag} {' '.join(nodes)} {cell.name}",
                      f"C{k}{tag} out{k}{tag} 0 {{cload}}"]
    return "\n".join(lines)


def point_lines(points, plans, vectors) -> str:
    lines = []
    for number, ((slew, load), plan) in enumerate(zip(points, plans)):
        lines += [f"* point {number}: slew {slew} ns, load {load} pF",
                  f"alterparam tramp={plan.ramp:.6e}",
                  f"alterparam t0={T0_S:.6e}",
                  f"alterparam cload={load * 1e-12:.6e}",
                  "reset",
                  f"tran {plan.step:.4e} {plan.tstop:.6e} 0 {plan.longest:.4e}",
                  f"write p{number:04d}.raw {' '.join(vectors)}"]
    return "\n".join(lines)


def wave_names(cell: Cell):
    names = []
    for k in range(len(cell.arcs)):
        for tag in EDGE_TAGS.values():
            names += [f"v(in{k}{tag})", f"v(out{k}{tag})", f"i(vin{k}{tag})"]
    return names


def netlist_path(cell_set: CellSet, netlists: Path, cell: Cell) -> Path:
    return netlists / cell_set.netlist_file.format(cell=cell.name)


def check_netlists(cell_set: CellSet, netlists: Path, cells):
    """Stop before any run when a cell's netlist is missing, naming the file and its step."""
    missing = [str(netlist_path(cell_set, netlists, cell)) for cell in cells
               if not netlist_path(cell_set, netlists, cell).is_file()]
    if missing:
        raise FlowError(f"netlist {', '.join(missing)} not found; run {cell_set.netlist_step} first")


def write_deck(kit: Kit, job: Job, netlist: Path, points, plans, folder: Path) -> Path:
    """Write the sweep deck for one cell and corner into its run folder."""
    if not DECK.is_file():
        raise FlowError(f"deck template {DECK} not found; run from the farad-window checkout")
    if not netlist.is_file():
        raise FlowError(f"netlist {netlist} not found")
    subckts = read_subckts(netlist)
    if job.cell.name.lower() not in subckts:
        raise FlowError(f"{netlist} has no subcircuit {job.cell.name}")
    ports = subckts[job.cell.name.lower()].ports
    corner = CORNERS[job.corner]
    text = string.Template(DECK.read_text()).substitute(
        cell=job.cell.name, corner=job.corner, models=kit.models, process=corner["process"],
        netlist=netlist.resolve(), temp=corner["temp"], vdd=corner["vdd"],
        duts=dut_lines(job.cell, ports), points=point_lines(points, plans, wave_names(job.cell)))
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "sweep.sp"
    deck.write_text(text)
    return deck


def measure_edges(job: Job, waves, k, tstop, label):
    """Measure both copies of arc k: delay, transition, pin capacitance and settle time."""
    vdd = CORNERS[job.corner]["vdd"]
    positive = job.cell.arcs[k].sense == "positive_unate"
    time_s = waves["time"]
    measured = {}
    for edge_name, tag in EDGE_TAGS.items():
        in_rising = edge_name == "input_rise"
        out_rising = in_rising == positive
        vin, vout = waves[f"v(in{k}{tag})"], waves[f"v(out{k}{tag})"]
        current = waves[f"i(vin{k}{tag})"]
        described = f"{label}, input {'rising' if in_rising else 'falling'}"
        delay, transition = edge(time_s, vin, vout, vdd, in_rising, out_rising, T0_S, tstop,
                                 described)
        measured[edge_name] = {
            "delay": delay, "transition": transition,
            "cap": pin_capacitance(time_s, current, vdd, in_rising, T0_S, tstop, described),
            "settle": settle_time(time_s, vout, vdd, out_rising, T0_S, tstop, described)}
    return measured


def measure_point(job: Job, raw: Path, plan: Timing, what):
    """Measure every arc of one point from its raw file, and the share of the window that
    its slowest output took to settle."""
    waves = read_raw(raw, wave_names(job.cell))
    window = plan.tstop - T0_S
    arcs = []
    share = 0.0
    for k, arc in enumerate(job.cell.arcs):
        measured = measure_edges(job, waves, k, plan.tstop, f"{what}, arc {arc.related}->{arc.pin}")
        up, down = measured["input_rise"], measured["input_fall"]
        rise, fall = (up, down) if arc.sense == "positive_unate" else (down, up)
        arcs.append({
            "cell_rise": rise["delay"], "rise_transition": rise["transition"],
            "cell_fall": fall["delay"], "fall_transition": fall["transition"],
            "cap_rise": up["cap"], "cap_fall": down["cap"],
        })
        share = max(share, up["settle"] / window, down["settle"] / window)
    return arcs, share


def wanted_points(job: Job):
    grid = [(s, l) for s in job.slews for l in job.loads]
    checks = [(s, l) for s, l, *_ in check_points(job.slews, job.loads)]
    return [point for point in dict.fromkeys(grid + checks) if point not in job.results]


def measure_settle(job: Job, folder: Path, points, plans):
    """Return the settle time of every arc and edge at the probe's points, from the edge's start."""
    settle = {}
    for number, ((slew, load), plan) in enumerate(zip(points, plans)):
        what = f"{folder / 'sweep.sp'} point {number} (slew {slew} ns, load {load} pF)"
        waves = read_raw(folder / f"p{number:04d}.raw", wave_names(job.cell))
        for k, arc in enumerate(job.cell.arcs):
            measured = measure_edges(job, waves, k, plan.tstop,
                                     f"{what}, arc {arc.related}->{arc.pin}")
            for edge_name in EDGES:
                settle[(edge_name, k, slew, load)] = measured[edge_name]["settle"]
    return settle


def probe(kit: Kit, job: Job, netlist: Path) -> SettleFit:
    """Measure when the output settles at a few points, and return the job's settle fit."""
    points = probe_points(job.slews, job.loads)
    plans = [probe_timing(slew, load) for slew, load in points]
    folder = job.folder / "probe"
    deck = write_deck(kit, job, netlist, points, plans, folder)
    print(f"characterise: {job.key} probe: {len(points)} points in {folder}", flush=True)
    took = run_deck(deck, kit.spinit)
    job.processes += 1
    job.seconds += took
    settle = measure_settle(job, folder, points, plans)

    # Write the settle table and go on from what was written
    slews = sorted({slew for slew, _ in points})
    loads = sorted({load for _, load in points})
    times = {name: [[[settle[(name, k, s, l)] for l in loads] for s in slews]
                    for k in range(len(job.cell.arcs))] for name in EDGES}
    path = folder / SETTLE_FILE
    write_settle(path, job.cell, job.corner, slews, loads, times)
    fit = read_settle(path, job.cell, job.corner)
    name, k, slew, load = max(settle, key=settle.get)
    arc = job.cell.arcs[k]
    print(f"characterise: {job.key} probe done in {took:.1f} s; longest settle "
          f"{settle[(name, k, slew, load)] * 1e12:.0f} ps ({arc.related}->{arc.pin}, "
          f"{name.replace('_', ' ')}, slew {slew} ns, load {load} pF)", flush=True)
    return fit


def run_points(kit: Kit, job: Job, netlist: Path, points, plans, folder: Path) -> float:
    """Run one ngspice process over points with their timings, and measure them."""
    deck = write_deck(kit, job, netlist, points, plans, folder)
    took = run_deck(deck, kit.spinit)
    job.processes += 1
    job.seconds += took
    for number, ((slew, load), plan) in enumerate(zip(points, plans)):
        what = f"{deck} point {number} (slew {slew} ns, load {load} pF)"
        arcs, share = measure_point(job, folder / f"p{number:04d}.raw", plan, what)
        job.results[(slew, load)] = arcs
        job.settled = max(job.settled, share)
    return took


def simulate(kit: Kit, job: Job, netlists: Path, round_number: int, cell_set: CellSet = DRIVERS):
    """Run one ngspice process over every point the job still lacks, after the probe."""
    points = wanted_points(job)
    if not points:
        return
    netlist = netlist_path(cell_set, netlists, job.cell)
    if job.fit is None:
        job.fit = probe(kit, job, netlist)
    folder = job.folder / f"round{round_number}"
    print(f"characterise: {job.key} round {round_number}: {len(points)} points "
          f"in {folder}", flush=True)
    plans = [job.fit.timing(slew, load) for slew, load in points]
    took = run_points(kit, job, netlist, points, plans, folder)
    print(f"characterise: {job.key} round {round_number} done in {took:.1f} s; outputs settled "
          f"within {job.settled:.0%} of their windows", flush=True)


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
                 verilog_out: Path, jobs: int = 0, rounds: int = 4, cell_set: CellSet = DRIVERS,
                 loads=()):
    """Characterise cells at corners, refine each index, measure the load cells' pins, and write Liberty
    and Verilog."""
    from .layout import cell_areas
    from .liberty import write_library
    from .load import check_load_netlists, measure_load, summary_lines
    from .verilog import write_load_verilog, write_verilog

    if rounds < 1:
        raise FlowError("rounds must be at least 1")
    workers = jobs or len(os.sched_getaffinity(0)) or 1
    check_netlists(cell_set, netlists, cells)
    check_load_netlists(netlists, loads)
    areas = cell_areas(kit, [*cells, *loads])
    todo = [Job(cell, corner, work / corner / cell.name, list(cell.slews_ns), list(cell.loads_pf))
            for corner in corners for cell in cells]
    # Start the costliest runs first: more arcs and longer windows for heavier loads, the load cells last
    order = sorted(todo, key=lambda job: -len(job.cell.arcs) * max(job.loads))
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, kit, job, netlists, rounds, cell_set) for job in order]
        measured = [pool.submit(measure_load, kit, cell, corner, netlists, work / corner / cell.name)
                    for corner in corners for cell in loads]
        try:
            for future in futures + measured:
                future.result()
        except BaseException:
            # Drop the runs not started yet; the ones under way finish first
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    load_jobs = [future.result() for future in measured]

    print("characterise: ngspice processes and wall time per cell and corner", flush=True)
    for job in todo:
        print(f"  {job.key:32s} {job.processes} processes  {job.seconds:7.1f} s  "
              f"index {len(job.slews)}x{len(job.loads)}  settled within {job.settled:.0%} "
              f"of the windows", flush=True)
    for job in load_jobs:
        print(f"  {job.key:32s} 1 processes  {job.seconds:7.1f} s  pins by two methods within "
              f"{job.worst:.3%}", flush=True)
    print(f"characterise: {sum(job.processes for job in todo) + len(load_jobs)} processes, "
          f"{time.monotonic() - start:.1f} s wall", flush=True)
    for job in load_jobs:
        for line in summary_lines(job):
            print(line, flush=True)

    lib_out.mkdir(parents=True, exist_ok=True)
    left_out = []
    for corner in corners:
        kept = [job for job in todo if job.corner == corner and job.done]
        for job in todo:
            if job.corner == corner and not job.done:
                left_out.append(f"{cell_set.pending}:liberty:{job.cell.name}/{corner}/present  "
                                f"left out: {worst(job.misses).describe()}")
        measured_here = [job for job in load_jobs if job.corner == corner]
        path = write_library(lib_out, corner, kept, areas, cell_set, measured_here)
        print(f"characterise: wrote {path} ({len(kept) + len(measured_here)} cells)", flush=True)
    if cell_set.verilog:
        write_verilog(verilog_out, cells, [job for job in todo if job.corner == "tt" and job.done])
        write_load_verilog(verilog_out, loads)
    misses_file = lib_out / cell_set.misses
    misses_file.write_text("".join(line + "\n" for line in left_out))
    for line in left_out:
        print(f"characterise: {line}", flush=True)
    return todo
