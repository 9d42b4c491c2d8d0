"""Reduced models and SPEF of the long nets"""

import json
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import FlowError, __version__
from ..runs import write_atomic
from .band import legal_name
from .nets import read_netlist, read_plan, within_limit
from .rc import Network, Reduced, reduce_network

CORNERS = ("tt", "ss", "ff")
LOAD_CELL = "bitcell_load"
DRIVER_CELL = "wordline_driver"
DRIVER_PIN = "Z"
DRIVER_INPUTS = ("A", "B")
TOP = "long_nets"
LOAD_PIN = {"wl_0": "wl0", "wl_1": "wl1", "bl_0": "bl0", "br_0": "br0", "bl_1": "bl1", "br_1": "br1"}
HEADER = ('*SPEF "IEEE 1481-1998"', f'*DESIGN "{TOP}"', '*DATE ""', '*VENDOR "farad-window"',
          '*PROGRAM "farad-window spef"', f'*VERSION "{__version__}"', '*DESIGN_FLOW "PIN_CAP NONE"',
          "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
          "*L_UNIT 1 HENRY")


@dataclass
class NetModel:
    """One long net as the SPEF and the Verilog see it: its network with SPEF node names, its driver and its
    load pins."""

    name: str
    kind: str
    network: Network                                  # nodes named as in the SPEF
    driver: str                                       # an instance pin (inst:pin) or a port
    driver_cell: str | None                           # None where the driver is a port
    loads: dict = field(default_factory=dict)         # inst:pin -> load cell pin name
    c_only: float = 0.0                               # Magic's capacitance-only netlist, read directly


# Networks

def load_pin(net: str) -> str:
    key = net[:4]
    if key not in LOAD_PIN:
        raise FlowError(f"net {net} has no pin of {LOAD_CELL}")
    return LOAD_PIN[key]


def magic_total(run: Path, net: str) -> float:
    """Return the capacitance on a net in Magic's capacitance-only netlist, summed from its lines directly."""
    name = legal_name(net)
    netlist = read_netlist(run / "nets" / "work" / name / "c" / "band_c.spice")
    total = sum(value for first, second, value in netlist.capacitors if name in (first, second))
    if not total > 0:
        raise FlowError(f"net {net}: no capacitance in {run / 'nets' / 'work' / name / 'c' / 'band_c.spice'}")
    return total


def net_model(run: Path, entry: dict) -> NetModel:
    """Read a net's network and record, and name its nodes, driver and load pins for the SPEF."""
    net, kind = entry["name"], entry["kind"]
    name = legal_name(net)
    record_path, spice_path = run / "nets" / f"{name}.json", run / "nets" / f"{name}.spice"
    for path in (record_path, spice_path):
        if not path.is_file():
            raise FlowError(f"{path} is missing; run 'farad-window nets {run}' first")
    record = json.loads(record_path.read_text())
    netlist = read_netlist(spice_path)
    capacitance = {}
    for first, second, value in netlist.capacitors:
        if second != "0":
            raise FlowError(f"{spice_path}: capacitor from {first} to {second}, expected one to ground")
        capacitance[first] = capacitance.get(first, 0.0) + value

    # Join the driver terminals into the driver pin, or the net's port where its driver has no cell yet
    if kind == "word line":
        driver, driver_cell = f"drv_{name}:{DRIVER_PIN}", DRIVER_CELL
    elif kind == "bit line":
        driver, driver_cell = name, None
    else:
        raise FlowError(f"net {net}: a {kind} has no driver cell and no SPEF yet")
    names, loads = {}, {}
    for pin in record["pins"]:
        if pin["role"] == "driver":
            names[pin["node"]] = driver

    # Put each bit cell's load pin on its first sink terminal; its other terminals stay inner nodes
    pin_name = load_pin(net)
    for pin in sorted(record["pins"], key=lambda item: item["node"]):
        if pin["role"] == "sink" and f"{pin['instance']}:{pin_name}" not in loads:
            names[pin["node"]] = f"{pin['instance']}:{pin_name}"
            loads[f"{pin['instance']}:{pin_name}"] = pin_name
    if not loads:
        raise FlowError(f"net {net}: no sink in {record_path}")
    inner = sorted({node for first, second, _ in netlist.resistors for node in (first, second)}
                   | set(capacitance))
    number = 0
    for node in inner:
        if node not in names:
            number += 1
            names[node] = f"{name}:{number}"
    # Leave out a resistor between two driver terminals, which the joined pin shorts
    resistors = [(names[first], names[second], ohms) for first, second, ohms in netlist.resistors
                 if names[first] != names[second]]
    caps = {}
    for node, value in capacitance.items():
        caps[names[node]] = caps.get(names[node], 0.0) + value
    network = Network(name, resistors, caps, [driver], {pin: pin for pin in loads})
    return NetModel(net, kind, network, driver, driver_cell, loads, magic_total(run, net))


# Checks

def check_total(written: float, expected: float, what: str) -> float:
    """Stop unless a SPEF total equals its reference within the limit; return the relative error."""
    return within_limit(written, expected, what, "Magic's netlist and the pins")


# Writing

def femto(farads: float) -> str:
    return f"{farads * 1e15:.6g}"


def conn_lines(model: NetModel) -> list:
    lines = ["*CONN"]
    if model.driver_cell:
        lines.append(f"*I {model.driver} O *D {model.driver_cell}")
    else:
        lines.append(f"*P {model.driver} I")
    lines += [f"*I {pin} I *D {LOAD_CELL}" for pin in sorted(model.loads)]
    return lines


def full_text(models: list) -> str:
    """Write every net as a *D_NET with every resistor and grounded capacitor, wire only."""
    lines = list(HEADER) + [""]
    ports = [model.driver for model in models if model.driver_cell is None]
    ports += [f"{model.network.name}_{pin.lower()}" for model in models if model.driver_cell for pin in DRIVER_INPUTS]
    lines += ["*PORTS"] + [f"{port} I" for port in ports] + [""]
    for model in models:
        network = model.network
        total = sum(network.capacitance.values())
        lines += [f"*D_NET {network.name} {femto(total)}"] + conn_lines(model) + ["*CAP"]
        lines += [f"{number} {node} {femto(value)}"
                  for number, (node, value) in enumerate(sorted(network.capacitance.items()), 1)]
        lines.append("*RES")
        lines += [f"{number} {first} {second} {ohms:.6g}"
                  for number, (first, second, ohms) in enumerate(network.resistors, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


def reduced_text(models: list, reduced: dict) -> str:
    """Write every net with a driver cell as a *R_NET: the pi model (near capacitance in C2, far in C1) and
    each load's Elmore delay."""
    lines = list(HEADER) + [""]
    ports = [f"{model.network.name}_{pin.lower()}" for model in models if model.driver_cell for pin in DRIVER_INPUTS]
    lines += ["*PORTS"] + [f"{port} I" for port in ports] + [""]
    for model in models:
        if not model.driver_cell:
            continue
        found = reduced[model.name]
        lines += [f"*R_NET {model.network.name} {femto(found.total)}"]
        lines += [f"*DRIVER {model.driver}", f"*CELL {model.driver_cell}",
                  f"*C2_R1_C1 {femto(found.c_near)} {found.resistance:.6g} {femto(found.c_far)}", "*LOADS"]
        lines += [f"*RC {pin} {found.elmore[pin] * 1e12:.6g}" for pin in sorted(model.loads)]
        lines += ["*END", ""]
    return "\n".join(lines)


def verilog_text(models: list) -> str:
    """Write the netlist that the SPEF connects: each word line's driver and one load cell per bit cell."""
    inputs = [model.driver for model in models if model.driver_cell is None]
    inputs += [f"{model.network.name}_{pin.lower()}" for model in models if model.driver_cell
               for pin in DRIVER_INPUTS]
    wires = [model.network.name for model in models if model.driver_cell]
    lines = ["// Long nets with their drivers and bit-cell loads. Written by farad-window spef. Do not edit.",
             f"module {TOP} ({', '.join(inputs)});"]
    lines += [f"  input {port};" for port in inputs] + [f"  wire {wire};" for wire in wires]
    for model in models:
        if model.driver_cell:
            name = model.network.name
            pins = ", ".join(f".{pin}({name}_{pin.lower()})" for pin in DRIVER_INPUTS)
            lines.append(f"  {model.driver_cell} drv_{name} ({pins}, .{DRIVER_PIN}({name}));")
    connections = {}
    for model in models:
        for pin, cell_pin in model.loads.items():
            connections.setdefault(pin.split(":")[0], []).append((cell_pin, model.network.name))
    for instance, pins in sorted(connections.items()):
        bound = ", ".join(f".{cell_pin}({net})" for cell_pin, net in sorted(pins))
        lines.append(f"  {LOAD_CELL} {instance} ({bound});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# Reading back

@dataclass
class SpefNet:
    name: str
    kind: str
    total: float = 0.0
    caps: float = 0.0
    resistors: int = 0
    pi: tuple | None = None
    loads: dict = field(default_factory=dict)


SECTION = re.compile(r"^\*(CONN|CAP|RES|LOADS|END)$")
HEADER_KEYS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
               "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")


def read_spef(path: Path) -> dict:
    """Read a SPEF that spef wrote: each net's total, capacitors, resistors, pi model and load delays."""
    nets, net, section, started = {}, None, None, False
    for number, text in enumerate(Path(path).read_text().splitlines(), 1):
        line = text.strip()
        fields = line.split()
        try:
            if not line:
                continue
            if not started and fields[0] in HEADER_KEYS:
                continue
            started = True
            if line == "*PORTS" and net is None:
                section = "PORTS"
            elif fields[0] in ("*D_NET", "*R_NET") and len(fields) == 3 and net is None:
                net = SpefNet(fields[1], fields[0][1:], float(fields[2]) * 1e-15)
                if net.name in nets:
                    raise ValueError(f"net {net.name} twice")
                nets[net.name] = net
                section = None
            elif net is None and section == "PORTS" and len(fields) == 2 and fields[1] in ("I", "O", "B"):
                continue
            elif net is not None and SECTION.match(line):
                section = line[1:]
                if section == "END":
                    net, section = None, None
            elif net is not None and section == "CONN" and fields[0] in ("*I", "*P"):
                continue
            elif net is not None and fields[0] in ("*DRIVER", "*CELL") and len(fields) == 2:
                continue
            elif net is not None and fields[0] == "*C2_R1_C1" and len(fields) == 4:
                net.pi = (float(fields[1]) * 1e-15, float(fields[2]), float(fields[3]) * 1e-15)
            elif net is not None and section == "LOADS" and fields[0] == "*RC" and len(fields) == 3:
                net.loads[fields[1]] = float(fields[2]) * 1e-12
            elif net is not None and section == "CAP" and len(fields) == 3:
                net.caps += float(fields[2]) * 1e-15
            elif net is not None and section == "RES" and len(fields) == 4:
                if not float(fields[3]) > 0:
                    raise ValueError(f"resistor of {fields[3]} ohm")
                net.resistors += 1
            else:
                raise ValueError("not a line of this SPEF")
        except (ValueError, IndexError) as error:
            raise FlowError(f"{path}:{number}: cannot read {line!r} ({error})") from error
    if net is not None:
        raise FlowError(f"{path}: net {net.name} has no *END")
    if not nets:
        raise FlowError(f"{path}: no net")
    return nets


# The steps

def library(libraries: Path, corner: str) -> Path:
    return Path(libraries) / f"sram_drivers_{corner}.lib"


def read_pins(libraries: Path, corners) -> dict:
    """Return bitcell_load's pin capacitances of each corner's library."""
    from .load import pin_capacitances

    return {corner: pin_capacitances(library(libraries, corner)) for corner in corners}


def read_models(run: Path, log=print) -> list:
    """Return the models of a run's word and bit lines; the sense outputs wait for their driver's cell."""
    plan = read_plan(run)
    left = [entry["name"] for entry in plan["nets"] if entry["kind"] == "sense output"]
    if left:
        log(f"reduce: {len(left)} sense output(s) left out, their driver has no cell yet: {', '.join(left)}")
    return [net_model(run, entry) for entry in plan["nets"] if entry["kind"] != "sense output"]


def reduce_run(run: Path, libraries: Path, corners=CORNERS, log=print, models=None, pins=None) -> dict:
    """Reduce every net of a run at each corner, the load pins of that corner's library included; write
    RUN/reduce/CORNER.json and return {corner: {net: Reduced}}."""
    run = Path(run)
    out = run / "reduce"
    out.mkdir(parents=True, exist_ok=True)
    models = read_models(run, log) if models is None else models
    pins = read_pins(libraries, corners) if pins is None else pins
    results = {}
    for corner in corners:
        reduced = {}
        for model in models:
            loads = {pin: pins[corner][cell_pin] for pin, cell_pin in model.loads.items()}
            found = reduce_network(model.network, loads)
            check_total(found.y1, model.c_only + sum(loads.values()), f"net {model.name} at {corner}")
            reduced[model.name] = found
        results[corner] = reduced
        write_atomic(out / f"{corner}.json", json.dumps({
            "corner": corner, "library": str(library(libraries, corner)),
            "pins_fF": {pin: round(value * 1e15, 6) for pin, value in sorted(pins[corner].items())},
            "nets": {name: record(found) for name, found in reduced.items()}}, indent=1) + "\n")
        worst = max(reduced.values(), key=lambda found: (max(found.elmore.values()), found.name))
        log(f"reduce: {corner}: {len(reduced)} nets, worst Elmore {max(worst.elmore.values()) * 1e12:.2f} ps on "
            f"{worst.name} -> {out / (corner + '.json')}")
    return results


def record(found: Reduced) -> dict:
    worst = max(found.elmore, key=lambda pin: (found.elmore[pin], pin))
    return {"y1_fF": found.y1 * 1e15, "y2": found.y2, "y3": found.y3, "c_near_fF": found.c_near * 1e15,
            "r_ohm": found.resistance, "c_far_fF": found.c_far * 1e15, "worst_load": worst,
            "worst_elmore_ps": found.elmore[worst] * 1e12, "worst_d2m_ps": found.d2m[worst] * 1e12,
            "elmore_ps": {pin: value * 1e12 for pin, value in sorted(found.elmore.items())},
            "d2m_ps": {pin: value * 1e12 for pin, value in sorted(found.d2m.items())}}


def spef_run(run: Path, libraries: Path, corners=CORNERS, check_sta: bool = True, log=print) -> dict:
    """Write RUN/spef/full.spef, one reduced_CORNER.spef per corner and the Verilog they connect; read each back
    and check its totals; read each in OpenSTA."""
    run = Path(run)
    start = time.monotonic()
    models = read_models(run, log)
    pins = read_pins(libraries, corners)
    reduced = reduce_run(run, libraries, corners, log, models, pins)
    out = run / "spef"
    out.mkdir(parents=True, exist_ok=True)
    verilog = out / f"{TOP}.v"
    write_atomic(verilog, verilog_text(models))

    # Write the full model and check it against Magic's netlist
    full = out / "full.spef"
    write_atomic(full, full_text(models))
    written = read_spef(full)
    for model in models:
        found = written.get(model.network.name)
        if found is None:
            raise FlowError(f"{full}: net {model.network.name} is missing")
        check_total(found.total, model.c_only, f"{full}: net {model.name} (*D_NET total)")
        check_total(found.caps, model.c_only, f"{full}: net {model.name} (*CAP lines)")
    log(f"spef: {full}: {len(models)} nets, totals within 0.1% of Magic's netlist")
    files = [full]

    # Write one reduced model per corner and check it against Magic's netlist and that corner's pins
    for corner in corners:
        path = out / f"reduced_{corner}.spef"
        write_atomic(path, reduced_text(models, reduced[corner]))
        written = read_spef(path)
        for model in models:
            if not model.driver_cell:
                continue
            found = written.get(model.network.name)
            if found is None or found.pi is None:
                raise FlowError(f"{path}: net {model.network.name} or its pi model is missing")
            expected = model.c_only + sum(pins[corner][cell_pin] for cell_pin in model.loads.values())
            check_total(found.total, expected, f"{path}: net {model.name} (*R_NET total)")
            check_total(found.pi[0] + found.pi[2], expected, f"{path}: net {model.name} (pi model)")
            if set(found.loads) != set(model.loads):
                raise FlowError(f"{path}: net {model.name} has *RC lines for {len(found.loads)} of "
                                f"{len(model.loads)} loads")
        log(f"spef: {path}: {sum(1 for model in models if model.driver_cell)} nets, totals within 0.1% of Magic's "
            f"netlist and the {corner} pins")
        files.append(path)

    # Read every file in OpenSTA, which must print no error or warning
    pi_loads = {}
    if check_sta:
        from .sta import read_spef as sta_read

        driven = [model for model in models if model.driver_cell]
        for path, corner in zip(files, ("tt",) + tuple(corners)):
            ideal = ideal_drivers(models, reduced=path != full)
            seen = sta_read([library(libraries, corner)], verilog, TOP, path, out / f"sta_{path.stem}",
                            nets=[model.network.name for model in driven], ideal_drivers=ideal)["nets"]
            log(f"spef: OpenSTA read {path} with {library(libraries, corner).name}: no error or warning")
            for model in driven:
                load = seen[model.network.name]
                whole = model.c_only + sum(pins[corner][cell_pin] for cell_pin in model.loads.values())
                if path == full:
                    # Check that OpenSTA adds the load pins to the wire of a *D_NET at every edge
                    for min_max in ("max", "min"):
                        for edge in ("rise", "fall"):
                            check_total(load[min_max][edge], whole, f"OpenSTA on {path}: net {model.name} "
                                                                    f"{min_max} {edge} load")
                else:
                    # Check that OpenSTA takes the pi model as the whole load where it keeps one
                    check_total(load["max"]["rise"], whole, f"OpenSTA on {path}: net {model.name} max rise load")
                    pi_loads[(corner, model.name)] = load
            if path == full:
                log(f"spef: OpenSTA sees wire and pins at every edge of {len(driven)} word lines")
            else:
                model = driven[0]
                load = pi_loads[(corner, model.name)]
                log(f"spef: OpenSTA sees {model.name} at {corner} as {load['max']['rise'] * 1e15:.3f} fF for a rising "
                    f"driver in max delays (the pi model), and {load['max']['fall'] * 1e15:.3f} fF falling and "
                    f"{load['min']['rise'] * 1e15:.3f} / {load['min']['fall'] * 1e15:.3f} fF in min delays")
    log(f"spef: done in {time.monotonic() - start:.1f} s")
    return {"models": models, "reduced": reduced, "files": files, "sta_pi_loads": pi_loads}


def ideal_drivers(models: list, reduced: bool = False) -> list:
    """Return the input ports whose nets a SPEF leaves out: the word-line drivers' inputs, and in a reduced
    SPEF also the bit lines, whose drivers have no cell yet."""
    ports = [f"{model.network.name}_{pin.lower()}" for model in models if model.driver_cell for pin in DRIVER_INPUTS]
    return ports + ([model.driver for model in models if model.driver_cell is None] if reduced else [])
