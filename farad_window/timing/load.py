"""Pins-only load cells"""

import json
import math
import re
import shutil
import string
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import FlowError
from ..kit import Kit
from ..spice import Subckt, format_subckt, read_subckts
from .cells import CORNERS, LOADS, LoadCell
from .measure import pin_capacitance
from .ngspice import read_raw, run_deck

DECK = Path("decks/bitcell_load.sp")
DUPLICATE_DATATYPE = 16   # the bit cell's upper-case copies of its pin texts
SHORTED_PORTS = re.compile(r'Ports "(\S+)" and "(\S+)" are electrically shorted')
EXT_DEVICE = re.compile(r"^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+l=(\d+)\s+w=(\d+)\s+(.*)$")

# A full-swing edge of the order of a word line's, up at T0_S and down one hold later
T0_S = 100e-12
RAMP_S = 200e-12
HOLD_S = 2e-9
STEP_S = 1e-12

BIAS_POINTS = 41
AC_HZ = 1e6
METHOD_LIMIT = 0.02
EDGES = ("rise", "fall")
RESULT_FILE = "pins.json"


def whole_name(cell: LoadCell) -> str:
    return f"{cell.name}_whole"


# Netlists from the layout

def copy_cell(kit: Kit, cell: LoadCell, path: Path) -> list:
    """Copy the cell from the macro GDS into path without its texts on the duplicate datatype; return the texts
    left out."""
    import klayout.db as db

    source = db.Layout()
    try:
        source.read(str(kit.macro_gds))
    except RuntimeError as error:
        raise FlowError(f"cannot read {kit.macro_gds}: {error}") from error
    found = source.cell(cell.layout)
    if found is None:
        raise FlowError(f"cell {cell.layout} not found in {kit.macro_gds}")
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell(cell.layout)
    top.copy_tree(found)
    left_out = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != DUPLICATE_DATATYPE:
            continue
        for each in layout.each_cell():
            for shape in list(each.shapes(index).each(db.Shapes.STexts)):
                left_out.append(shape.text_string)
                each.shapes(index).erase(shape)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return sorted(left_out)


def check_ports_apart(log: Path, cell: LoadCell):
    """Stop when Magic made two ports of one net, as two texts of one pin do under port makeall."""
    for line in log.read_text(errors="replace").splitlines():
        found = SHORTED_PORTS.search(line)
        if found:
            raise FlowError(f"{cell.name}: Magic made ports {found[1]} and {found[2]} of one net; the copy of "
                            f"{cell.layout} must hold one text per pin (see {log})")


def storage_names(extracted, cell: LoadCell) -> dict:
    """Return Magic's name of each storage net -> the schematic's, from the device that reaches it."""
    names = {}
    for net, (gate, pin) in cell.storage.items():
        found = {other for device in extracted.devices
                 if device.nodes[1] == gate and pin in (device.nodes[0], device.nodes[2])
                 for other in (device.nodes[0], device.nodes[2]) if other != pin}
        if len(found) != 1:
            raise FlowError(f"{cell.name}: {len(found)} nets reached from {pin} through a gate on {gate}, "
                            f"expected one, {net} ({extracted.where})")
        names[found.pop()] = net
    return names


def floating_diffusions(extracted, ports: list) -> list:
    """Return the nets that are no port and touch one device terminal alone."""
    touches = Counter(node for device in extracted.devices for node in device.nodes)
    return sorted(net for net, count in touches.items() if count == 1 and net not in ports)


def read_ext_devices(path: Path) -> list:
    """Return Magic's device lines of an .ext file as (model, x, y, l, w, gate, diffusion nets)."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error
    devices = []
    for number, line in enumerate(lines, 1):
        if not line.startswith("device "):
            continue
        found = EXT_DEVICE.match(line)
        names = re.findall(r'"([^"]+)"', found[6]) if found else []
        if len(names) < 3:
            raise FlowError(f"{path}:{number}: cannot read device line {line!r}")
        model, x, y, length, width = found[1], *(int(found[k]) for k in range(2, 6))
        devices.append((model, x, y, length, width, names[1], tuple(names[2:])))
    if not devices:
        raise FlowError(f"{path}: no device lines")
    return devices


def edge_joins(ext: Path, floating: list, ports: list, cell: LoadCell) -> dict:
    """Return each floating diffusion -> the pin that it meets in the array.

    The array places the row below each cell mirrored about the cell's bottom edge (y = 0), and the two overlap
    there. An edge device of either row is drawn in both cells: the row that owns it ties its diffusion to the
    bit line, and the other leaves it floating. So the floating device's mirror image across the edge is the
    same device as its owner draws it, with the owner's connection.
    """
    devices = read_ext_devices(ext)
    joins = {}
    for net in floating:
        owners = [device for device in devices if net in device[6]]
        if len(owners) != 1:
            raise FlowError(f"{cell.name}: {ext} gives {len(owners)} devices on the floating net {net}, expected one")
        model, x, y, length, width, gate, terminals = owners[0]
        # Try either side of the gate along y, since Magic gives only its lower left corner
        mirrors = [device for device in devices if device[:2] == (model, x) and device[3:6] == (length, width, gate)
                   and device[2] in (-(y + length), -(y + width)) and net not in device[6]]
        pins = {other for device in mirrors for other in device[6] if other in ports and other not in terminals}
        if len(mirrors) != 1 or len(pins) != 1:
            raise FlowError(f"{cell.name}: the floating net {net} at ({x}, {y}) has {len(mirrors)} mirror devices "
                            f"on {sorted(pins) or 'no pin'} across the cell's bottom edge; expected one on one pin")
        joins[net] = pins.pop()
    return joins


def netgen_verdict(report: Path, finals: list) -> str:
    """Return netgen's final result, from its report where it wrote one."""
    from .extracted import NETGEN_MATCH, final_results

    blocks = final_results(report.read_text(errors="replace").splitlines()) if report.is_file() else []
    for block in blocks or finals:
        if block != [NETGEN_MATCH]:
            return " ".join(block)
    return NETGEN_MATCH


def load_netlist(kit: Kit, cell: LoadCell, macro: dict, out: Path, version: str) -> dict:
    """Extract a load cell from the macro's layout, match it with its schematic and write its two netlists:
    out/CELL.sp with the capacitors of its pins' nets left out, and out/CELL_whole.sp with all of them."""
    from .extracted import (Extracted, netgen_results, port_names, read_extracted, renamed, run_magic, run_netgen,
                            subckt_lines)

    key = cell.subckt.lower()
    if key not in macro:
        raise FlowError(f"subcircuit {cell.subckt} (needed by {cell.name}) missing from {kit.macro_spice}")
    schematic = macro[key]
    schematic_path = out / "schematic" / f"{cell.name}.sp"
    schematic_path.parent.mkdir(parents=True, exist_ok=True)
    schematic_path.write_text("\n".join([
        f"* {cell.name}: transistor netlist from the kit",
        "* Generated by farad-window netlists (farad_window.timing.load); do not edit.",
        f"* Source: {schematic.name} from {kit.macro_spice} ({schematic.where.rsplit(':', 1)[1]})", "",
        format_subckt(schematic, cell.name), ""]))

    # Copy the cell without its duplicate pin texts, which port makeall would make second ports of
    folder = out / "load"
    gds = folder / f"{cell.name}.gds"
    left_out = copy_cell(kit, cell, gds)
    extract = folder / "extract"
    took, _ = run_magic(kit, [cell], extract, gds=gds)
    check_ports_apart(extract / "magic.log", cell)

    # Spell the ports and storage nets as the schematic does, in lower case as the layout's texts
    ports = [port.lower() for port in schematic.ports]
    extracted = read_extracted(extract / f"{cell.layout}.spice", cell.layout)
    extracted = renamed(extracted, port_names(extracted, cell, ports))
    extracted = renamed(extracted, storage_names(extracted, cell))
    floating = floating_diffusions(extracted, ports)
    joins = edge_joins(extract / f"{cell.layout}.ext", floating, ports, cell)

    # Compare the cell alone for the record, then as the array joins it, which must match
    alone, joined = folder / "alone", folder / "joined"
    for where in (alone, joined):
        where.mkdir(exist_ok=True)
    (alone / f"{cell.name}.lvs.sp").write_text(
        "\n".join(subckt_lines(extracted, cell.name, ports, capacitors=False)) + "\n")
    finals, _, report, _ = netgen_results(alone / f"{cell.name}.lvs.sp", schematic_path, cell.name, kit, alone)
    verdict_alone = netgen_verdict(report, finals)
    (joined / f"{cell.name}.lvs.sp").write_text(
        "\n".join(subckt_lines(renamed(extracted, joins), cell.name, ports, capacitors=False)) + "\n")
    verdict_joined = run_netgen(joined / f"{cell.name}.lvs.sp", schematic_path, cell.name, kit, joined)

    # Split the capacitors: the pins' nets against the rest
    on_pins = [capacitor for capacitor in extracted.capacitors if set(capacitor[1:3]) & set(cell.pins)]
    kept = [capacitor for capacitor in extracted.capacitors if capacitor not in on_pins]
    pin_fF = {pin: sum(value for _, first, second, value in extracted.capacitors if pin in (first, second)) * 1e15
              for pin in cell.pins}
    figures = {"devices": len(extracted.devices), "capacitors": len(extracted.capacitors),
               "whole_fF": sum(value for *_, value in extracted.capacitors) * 1e15,
               "left_out": len(on_pins), "left_out_fF": sum(value for *_, value in on_pins) * 1e15,
               "kept": len(kept), "kept_fF": sum(value for *_, value in kept) * 1e15, "pin_fF": pin_fF,
               "texts_left_out": left_out, "joins": joins, "netgen_alone": verdict_alone,
               "netgen_joined": verdict_joined, "magic_s": took}
    joined_text = ", ".join(f"{net} to {pin}" for net, pin in joins.items())
    head = ["* Generated by farad-window netlists (farad_window.timing.load); do not edit.",
            f"* Source: cell {cell.layout} of {kit.macro_gds}, without its {len(left_out)} texts on datatype "
            f"{DUPLICATE_DATATYPE}",
            f"* Magic {version} with the kit's set-up: extract all, ext2spice hierarchy off, cthresh 0",
            f"* netgen against {schematic_path}: the cell alone: {verdict_alone}",
            f"* netgen with the edge diffusions joined as in the array ({joined_text}): {verdict_joined}"]
    whole = whole_name(cell)
    (out / f"{whole}.sp").write_text("\n".join(
        [f"* {whole}: the bit cell extracted from the drawn layout, with every capacitor"] + head
        + [f"* {figures['devices']} devices, {figures['capacitors']} capacitors of {figures['whole_fF']:.3f} fF "
           f"in all", ""]
        + subckt_lines(extracted, whole, ports) + [""]))
    loaded = Extracted(extracted.layout, extracted.ports, extracted.devices, kept, extracted.where)
    (out / f"{cell.name}.sp").write_text("\n".join(
        [f"* {cell.name}: the bit cell's devices as a load, extracted from the drawn layout"] + head
        + [f"* The {len(on_pins)} capacitors on the nets of {', '.join(cell.pins)} ({figures['left_out_fF']:.3f} fF) "
           f"are left out, since each long net's own extraction holds them.",
           f"* {figures['devices']} devices, {len(kept)} capacitors of {figures['kept_fF']:.3f} fF in all", ""]
        + subckt_lines(loaded, cell.name, ports) + [""]))
    return figures


# Measurement

@dataclass(frozen=True)
class Copy:
    tag: str
    subckt: str
    pin: str
    state: str


@dataclass
class LoadJob:
    cell: LoadCell
    corner: str
    folder: Path
    pins: dict = field(default_factory=dict)      # pin -> state -> edge or "small_signal" -> farads
    worst: float = 0.0                            # largest difference between the two methods
    seconds: float = 0.0

    @property
    def key(self):
        return f"{self.cell.name}/{self.corner}"

    def taken(self) -> dict:
        """Return each pin's rise and fall capacitance, the larger of the stored states on each edge."""
        return {pin: {edge: max(found[edge] for found in states.values()) for edge in EDGES}
                for pin, states in self.pins.items()}


def load_netlist_paths(netlists: Path, cell: LoadCell) -> tuple[Path, Path]:
    return netlists / f"{cell.name}.sp", netlists / f"{whole_name(cell)}.sp"


def check_load_netlists(netlists: Path, cells):
    """Stop before any run when a load cell's netlists are missing, naming the files and their step."""
    missing = [str(path) for cell in cells for path in load_netlist_paths(netlists, cell) if not path.is_file()]
    if missing:
        raise FlowError(f"netlist {', '.join(missing)} not found; run farad-window netlists first")


def pin_subckt(whole: Subckt, name: str, pin: str | None) -> str:
    """Return the whole cell under name with every capacitor on pin left out (none with pin None)."""
    capacitors = [capacitor for capacitor in whole.capacitors if pin not in capacitor.nodes]
    return format_subckt(Subckt(name, whole.ports, whole.instances, whole.where, capacitors))


def cell_copies(cell: LoadCell, pins=None, whole: bool = False) -> list:
    """One copy per pin and stored state, each on the cell less its pin's capacitors, or with whole on the whole
    cell."""
    if whole:
        return [Copy(f"whole_{pin}_{state}", whole_name(cell), pin, state)
                for pin in pins or cell.pins for state in cell.states]
    return [Copy(f"{pin}_{state}", f"{cell.name}_{pin}", pin, state)
            for pin in pins or cell.pins for state in cell.states]


def copy_lines(cell: LoadCell, copy: Copy, ports: list, vdd: float) -> list:
    """Drive the copy's pin from its own source and hold the others: word lines off, bit lines precharged."""
    nodes = []
    for port in ports:
        if port == copy.pin:
            nodes.append(f"p_{copy.tag}")
        elif port in cell.word_lines or port == cell.ground:
            nodes.append("0")
        elif port in cell.pins or port == cell.power:
            nodes.append("vdd")
        else:
            raise FlowError(f"{cell.name}: port {port} has no connection")
    t1 = T0_S + RAMP_S + HOLD_S
    ramp = f"0 0 {T0_S:.6e} 0 {T0_S + RAMP_S:.6e} {vdd} {t1:.6e} {vdd} {t1 + RAMP_S:.6e} 0"
    held = cell.states[copy.state]
    nodeset = " ".join(f"v(x{copy.tag}.{net})={vdd if net == held else 0}" for net in cell.storage)
    return [f"* {copy.pin}, stored state {copy.state}",
            f"V{copy.tag} p_{copy.tag} 0 dc {{vbias}} ac 1 pwl({ramp})",
            f"X{copy.tag} {' '.join(nodes)} {copy.subckt}"] + ([f".nodeset {nodeset}"] if nodeset else [])


def bias_points(vdd: float) -> list:
    return [round(vdd * k / (BIAS_POINTS - 1), 6) for k in range(BIAS_POINTS)]


def currents(copies) -> list:
    return [f"i(v{copy.tag})" for copy in copies]


def storage_vectors(cell: LoadCell, copies) -> list:
    return [f"v(x{copy.tag}.{net})" for copy in copies for net in cell.storage]


def stop_time() -> float:
    return T0_S + 2 * (RAMP_S + HOLD_S)


def analysis_lines(cell: LoadCell, copies, vdd: float) -> str:
    """Transient first, then the small-signal sweep, each point followed by its operating point for the stored
    state."""
    waves = " ".join(currents(copies))
    states = " ".join(storage_vectors(cell, copies))
    lines = [f"tran {STEP_S:.4e} {stop_time():.6e} 0 {STEP_S:.4e}",
             f"write tran.raw {waves} {states}"]
    # Run the op after the ac: an op before it moved the small-signal values by up to 0.08%
    for number, bias in enumerate(bias_points(vdd)):
        lines += [f"* bias point {number}: {bias} V",
                  f"alterparam vbias={bias}",
                  "reset",
                  f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                  f"write ac{number:03d}.raw {waves}",
                  "op",
                  f"write op{number:03d}.raw {states}"]
    return "\n".join(lines)


def write_load_deck(kit: Kit, cell: LoadCell, corner: str, whole_path: Path, copies, folder: Path) -> Path:
    """Write the deck of one load cell at one corner into its run folder."""
    if not DECK.is_file():
        raise FlowError(f"deck template {DECK} not found; run from the farad-window checkout")
    subckts = read_subckts(whole_path)
    name = whole_name(cell)
    if name not in subckts:
        raise FlowError(f"{whole_path} has no subcircuit {name}")
    whole = subckts[name]
    missing = [port for port in (*cell.pins, cell.power, cell.ground) if port not in whole.ports]
    if missing:
        raise FlowError(f"{whole.where}: subcircuit {name} has no port {', '.join(missing)}")
    vdd = CORNERS[corner]["vdd"]
    wanted = dict.fromkeys(copy.subckt for copy in copies)
    definitions = [pin_subckt(whole, subckt, None if subckt == name else subckt[len(cell.name) + 1:])
                   for subckt in wanted]
    text = string.Template(DECK.read_text()).substitute(
        cell=cell.name, corner=corner, models=kit.models, process=CORNERS[corner]["process"],
        temp=CORNERS[corner]["temp"], vdd=vdd, subckts="\n\n".join(definitions),
        copies="\n".join(line for copy in copies for line in copy_lines(cell, copy, whole.ports, vdd)),
        analyses=analysis_lines(cell, copies, vdd))
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "pins.sp"
    deck.write_text(text)
    return deck


def check_state(cell: LoadCell, copy: Copy, waves: dict, vdd: float, what: str):
    """Stop when a copy's stored state has flipped: the net held high must stay above vdd/2, the others below."""
    held = cell.states[copy.state]
    for net in cell.storage:
        wave = np.asarray(waves[f"v(x{copy.tag}.{net})"], dtype=float)
        high = net == held
        wrong = wave <= vdd / 2 if high else wave >= vdd / 2
        if wave.size == 0 or np.any(wrong) or not np.all(np.isfinite(wave)):
            level = "above" if high else "below"
            raise FlowError(f"{what}: stored state {copy.state} of {copy.pin} lost: {net} not {level} "
                            f"{vdd / 2:.3f} V throughout")


def charge_capacitances(cell: LoadCell, copies, folder: Path, vdd: float) -> dict:
    """Return each copy's rise and fall charge over swing from the transient, in farads."""
    waves = read_raw(folder / "tran.raw", currents(copies) + storage_vectors(cell, copies))
    t1 = T0_S + RAMP_S + HOLD_S
    found = {}
    for copy in copies:
        what = f"{folder / 'tran.raw'}, {copy.pin} in state {copy.state}"
        check_state(cell, copy, waves, vdd, what)
        current = waves[f"i(v{copy.tag})"]
        found[copy.tag] = {
            "rise": pin_capacitance(waves["time"], current, vdd, True, T0_S, t1, what),
            "fall": pin_capacitance(waves["time"], current, vdd, False, t1, stop_time(), what)}
    return found


def small_signal_capacitances(cell: LoadCell, copies, folder: Path, vdd: float) -> dict:
    """Return each copy's small-signal capacitance averaged over the swing, in farads: Im(I) / (2 pi f) at each
    bias point, integrated over the bias by the trapezoid rule and divided by the swing."""
    biases = bias_points(vdd)
    values = {copy.tag: [] for copy in copies}
    for number in range(len(biases)):
        point = f"bias point {number} ({biases[number]} V)"
        states = read_raw(folder / f"op{number:03d}.raw", storage_vectors(cell, copies), axis=None)
        waves = read_raw(folder / f"ac{number:03d}.raw", currents(copies), axis="frequency")
        frequency = float(np.real(np.asarray(waves["frequency"]).ravel()[0]))
        if not frequency > 0:
            raise FlowError(f"{folder / f'ac{number:03d}.raw'}: frequency {frequency} Hz")
        for copy in copies:
            what = f"{folder}, {point}, {copy.pin} in state {copy.state}"
            check_state(cell, copy, states, vdd, what)
            current = np.asarray(waves[f"i(v{copy.tag})"]).ravel()
            # The source's current flows into its + terminal, so a capacitive load gives a negative imaginary part
            value = -float(np.imag(current[0])) / (2 * math.pi * frequency)
            if not value > 0:
                raise FlowError(f"{what}: small-signal capacitance has the wrong sign ({value:.4g} F)")
            values[copy.tag].append(value)
    return {tag: float(np.trapezoid(found, biases)) / vdd for tag, found in values.items()}


def compare_methods(charge: float, small_signal: float, what: str, limit: float = METHOD_LIMIT) -> float:
    """Return the small-signal value's difference from the charge over swing; stop past limit."""
    difference = (small_signal - charge) / charge if charge > 0 else math.nan
    if not abs(difference) <= limit:
        raise FlowError(f"{what}: charge over swing {charge * 1e15:.4f} fF and small-signal sweep "
                        f"{small_signal * 1e15:.4f} fF differ by {difference:+.2%}, past {limit:.0%}")
    return difference


def check_methods(job: LoadJob, limit: float = METHOD_LIMIT) -> float:
    """Hold both edges of every pin and state to the small-signal sweep within limit; return the largest
    difference."""
    worst = 0.0
    for pin, states in job.pins.items():
        for state, found in states.items():
            for edge in EDGES:
                what = f"{job.key} {pin} in state {state}, {edge}"
                if edge not in found or "small_signal" not in found:
                    raise FlowError(f"{what}: no measurement")
                difference = compare_methods(found[edge], found["small_signal"], what, limit)
                worst = max(worst, abs(difference))
    return worst


def measure_copies(kit: Kit, cell: LoadCell, corner: str, whole_path: Path, copies, folder: Path) -> tuple:
    """Run one ngspice process over the copies; return both methods' values per copy and the run's time."""
    vdd = CORNERS[corner]["vdd"]
    deck = write_load_deck(kit, cell, corner, whole_path, copies, folder)
    took = run_deck(deck, kit.spinit)
    charges = charge_capacitances(cell, copies, folder, vdd)
    small = small_signal_capacitances(cell, copies, folder, vdd)
    return {copy.tag: {**charges[copy.tag], "small_signal": small[copy.tag]} for copy in copies}, took


def measure_load(kit: Kit, cell: LoadCell, corner: str, netlists: Path, folder: Path) -> LoadJob:
    """Measure every pin of a load cell at one corner by both methods, check them and write pins.json."""
    job = LoadJob(cell, corner, folder)
    _, whole_path = load_netlist_paths(netlists, cell)
    copies = cell_copies(cell)
    print(f"characterise: {job.key}: {len(copies)} copies, charge over swing and a small-signal sweep of "
          f"{BIAS_POINTS} points in {folder}", flush=True)
    found, job.seconds = measure_copies(kit, cell, corner, whole_path, copies, folder)
    for copy in copies:
        job.pins.setdefault(copy.pin, {})[copy.state] = found[copy.tag]
    job.worst = check_methods(job)
    (folder / RESULT_FILE).write_text(json.dumps({
        "generator": "farad-window characterise (farad_window.timing.load)", "cell": cell.name, "corner": corner,
        "vdd": CORNERS[corner]["vdd"], "ramp_s": RAMP_S, "hold_s": HOLD_S,
        "bias_points": BIAS_POINTS, "ac_hz": AC_HZ, "pins": job.pins, "taken": job.taken(),
        "worst_difference": job.worst, "ngspice_s": job.seconds}, indent=1) + "\n")
    print(f"characterise: {job.key} done in {job.seconds:.1f} s; the methods agree within {job.worst:.3%}",
          flush=True)
    return job


def summary_lines(job: LoadJob) -> list:
    """Return the table of a measured load cell: each pin and state by both methods, in fF."""
    lines = [f"  {job.key}: pin, state, rise, fall, small-signal (fF), largest difference"]
    for pin, states in job.pins.items():
        for state, found in states.items():
            worst = max(abs(found["small_signal"] - found[edge]) / found[edge] for edge in EDGES)
            lines.append(f"    {pin:4s} {state}  {found['rise'] * 1e15:.4f}  {found['fall'] * 1e15:.4f}  "
                         f"{found['small_signal'] * 1e15:.4f}  {worst:.3%}")
    return lines


# Reading a written library back

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNITS = {"ff": 1e-15, "pf": 1e-12}


def block(text: str, start: int, what: str) -> str:
    """Return the text between the brace at or after start and the brace that closes it."""
    opening = text.find("{", start)
    if opening < 0:
        raise FlowError(f"{what} has no body")
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise FlowError(f"{what} is not closed")


def pin_capacitances(library: Path, cell: str = "bitcell_load") -> dict:
    """Return each pin of a load cell with its capacitance in farads, read from a written Liberty library; stop
    on a missing cell or pin, or a value that is not a positive number."""
    if cell not in LOADS:
        raise FlowError(f"unknown load cell {cell}; known: {', '.join(LOADS)}")
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {library}: {error.strerror}") from error
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)\s*;", text)
    if unit is None or unit[1].lower() not in UNITS:
        raise FlowError(f"{library}: no capacitive_load_unit of 1 pf or 1 ff")
    scale = UNITS[unit[1].lower()]
    found = [match for match in re.finditer(r"\bcell\s*\(\s*\"?([\w$]+)\"?\s*\)", text) if match[1] == cell]
    if len(found) != 1:
        raise FlowError(f"{library}: {len(found)} cells {cell}, expected one")
    body = block(text, found[0].end(), f"{library}: cell {cell}")
    values = {}
    for pin in LOADS[cell].pins:
        pins = [match for match in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)", body) if match[1] == pin]
        if len(pins) != 1:
            raise FlowError(f"{library}: cell {cell} has {len(pins)} pins {pin}, expected one")
        attributes = block(body, pins[0].end(), f"{library}: pin {pin} of {cell}")
        value = re.findall(r"(?<![\w])capacitance\s*:\s*([^;]*);", attributes)
        if len(value) != 1 or not re.fullmatch(NUMBER, value[0].strip()):
            raise FlowError(f"{library}: pin {pin} of {cell} has no single numeric capacitance "
                            f"({', '.join(repr(item.strip()) for item in value) or 'none'})")
        farads = float(value[0]) * scale
        if not (math.isfinite(farads) and farads > 0):
            raise FlowError(f"{library}: pin {pin} of {cell} has capacitance {value[0].strip()}")
        values[pin] = farads
    return values
