"""Long nets as RC networks"""

import json
import os
import re
import shutil
import subprocess
import threading
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import FlowError
from ..extraction.magic import ERROR_LINE, kit_files, log_tail, magic_version
from ..kit import Kit
from ..runs import digest, write_atomic
from ..spice import logical_lines, parse_value
from .band import NetSpec, check_band, legal_name
from .rc import DRIVER, apart_from, conductance_matrix

ROOT = Path(__file__).resolve().parents[2]
RC_SCRIPT = ROOT / "magic/extract_net.tcl"
C_SCRIPT = ROOT / "magic/extract_net_c.tcl"
NETS_VERSION = 2        # bump when the result files change for the same inputs
TOTAL_LIMIT = 1e-3      # the spread total against the C-only total, relative
ROUND_OFF = 1e-12
CELL = "band"
BITCELL_FAMILY = "sky130_fd_bd_sram__openram_dp_cell"    # the bit cell and its replica and dummy copies
ACCESS = "sky130_fd_pr__special_nfet_latch"
TERMINALS = ("d", "g", "s", "b")
WORD_LINE = re.compile(r"^wl_[01]_\d+$")
RES_EXT_LINES = ("scale", "rnode", "resist", "device", "killnode")
HUB_DEGREE = 5          # resistors at one node before it is tested as a hub of duplicate paths


@dataclass
class Netlist:
    """What ext2spice wrote: resistors, devices and capacitors, with their lines."""

    resistors: list = field(default_factory=list)     # (first, second, ohms)
    devices: list = field(default_factory=list)       # (name, nodes, model, where)
    capacitors: list = field(default_factory=list)    # (first, second, farads)


@dataclass
class ResExt:
    """What extresist wrote for the net: node capacitances and places, and the devices on it."""

    weights: dict = field(default_factory=dict)       # node -> farads, summed over its rnode lines
    places: dict = field(default_factory=dict)        # node -> (x, y) um
    devices: list = field(default_factory=list)       # (model, (x, y) um, [node names])


# Magic's files

def read_netlist(path: Path) -> Netlist:
    """Read a flat ext2spice netlist: R, C and X lines, with subcircuit lines passed over."""
    found = Netlist()
    for number, text in logical_lines(path):
        tokens = text.split()
        where = f"{path}:{number}"
        if not tokens or tokens[0].lower().startswith((".subckt", ".ends", ".option", ".end")):
            continue
        letter = tokens[0][0].upper()
        if letter in "RC" and len(tokens) == 4:
            value = parse_value(tokens[3], where)
            if letter == "R":
                found.resistors.append((tokens[1], tokens[2], value))
            else:
                found.capacitors.append((tokens[1], tokens[2], value))
        elif letter == "X":
            plain = [token for token in tokens[1:] if "=" not in token]
            if len(plain) < 2:
                raise FlowError(f"{where}: cannot read the device line {text.strip()!r}")
            found.devices.append((tokens[0], plain[:-1], plain[-1], where))
        else:
            raise FlowError(f"{where}: not a resistor, capacitor or device line: {text.strip()!r}")
    return found


def ext_scale(path: Path) -> tuple[float, float]:
    """Return (um per unit, farads per capacitance unit) from an .ext or .res.ext scale line."""
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if fields[:1] == ["scale"] and len(fields) == 4:
            _, capacitance, length = (float(value) for value in fields[1:])
            return length * 1e-8, capacitance * 1e-18
    raise FlowError(f"{path} has no scale line")


def quoted(fields: list) -> list:
    return [field.strip('"') for field in fields if field.startswith('"')]


def read_res_ext(path: Path) -> ResExt:
    """Read extresist's .res.ext: each node's capacitance and place, and the devices of the net."""
    length, capacitance = ext_scale(path)
    found = ResExt()
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if fields[0] not in RES_EXT_LINES:
            raise FlowError(f"{where}: unknown line {line.strip()!r}")
        try:
            if fields[0] == "rnode":
                node = fields[1].strip('"')
                found.weights[node] = found.weights.get(node, 0.0) + float(fields[3]) * capacitance
                found.places[node] = (int(fields[4]) * length, int(fields[5]) * length)
            elif fields[0] == "device":
                found.devices.append((fields[2], (int(fields[3]) * length, int(fields[4]) * length),
                                      quoted(fields)))
        except (IndexError, ValueError) as error:
            raise FlowError(f"{where}: cannot read {line.strip()!r} ({error})") from error
    return found


def read_ext_nodes(path: Path) -> tuple[str, dict, list]:
    """Return the substrate node, each node's type, and the devices (model, place, [nodes]) of an .ext file."""
    length, _ = ext_scale(path)
    substrate, types, devices = None, {}, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        try:
            if fields[:1] == ["substrate"]:
                substrate = fields[1].strip('"')
            elif fields[:1] == ["node"]:
                types[fields[1].strip('"')] = fields[6]
            elif fields[:1] == ["device"]:
                devices.append((fields[2], (int(fields[3]) * length, int(fields[4]) * length), quoted(fields)))
        except (IndexError, ValueError) as error:
            raise FlowError(f"{path}:{number}: cannot read {line.strip()!r} ({error})") from error
    if substrate is None:
        raise FlowError(f"{path} names no substrate node")
    return substrate, types, devices


# Checks

def on_net(node: str, label: str) -> bool:
    return node == label or node.startswith(label + ".")


def check_found(netlist: Netlist, label: str, net: str, at: list, layer: str, spice: Path) -> None:
    """Stop unless Magic's netlist holds the net at the place where it was labelled."""
    touched = any(on_net(node, label) for first, second, _ in netlist.resistors + netlist.capacitors
                  for node in (first, second))
    touched = touched or any(on_net(node, label) for _, nodes, _, _ in netlist.devices for node in nodes)
    if not touched:
        raise FlowError(f"net {net} not found at ({at[0]:.3f}, {at[1]:.3f}) um on {layer} in Magic's netlist "
                        f"{spice}: no element touches {label}")


def whole_instance(place: tuple, instances: list) -> dict | None:
    """Return the whole-copied instance that holds a place, the one with the nearest centre where the boxes of
    neighbours overlap (the bit cells' boxes reach past their pitch)."""
    x, y = place
    holding = [instance for instance in instances
               if instance["box"][0] <= x <= instance["box"][2] and instance["box"][1] <= y <= instance["box"][3]]
    if not holding:
        return None

    def distance(instance):
        left, bottom, right, top = instance["box"]
        return (abs((left + right) / 2 - x) + abs((bottom + top) / 2 - y), instance["name"])

    return min(holding, key=distance)


def check_devices(devices: list, label: str, net: str, instances: list, ext: Path) -> list:
    """Stop on a device of the net that lost a terminal or lies outside every whole-copied cell.

    Return the net's devices as (model, place, [substrate, gate, terminals...], instance).
    """
    found = []
    for model, place, nodes in devices:
        if not any(on_net(node, label) for node in nodes):
            continue
        where = f"device {model} at ({place[0]:.3f}, {place[1]:.3f}) um on net {net}"
        if len(nodes) != 4:
            raise FlowError(f"{where} has {max(len(nodes) - 2, 0)} diffusion terminal(s) in {ext}, expected 2: "
                            f"the band copy cut it")
        instance = whole_instance(place, instances)
        if instance is None:
            raise FlowError(f"{where} lies in no whole-copied cell of its band, so its terminals may be cut ({ext})")
        found.append((model, place, nodes, instance))
    if not found:
        raise FlowError(f"net {net}: no device on the net in {ext}")
    return found


def within_limit(written: float, reference: float, what: str, source: str, limit: float = TOTAL_LIMIT) -> float:
    """Stop unless a capacitance equals its reference within the relative limit; return the relative error."""
    if not reference > 0:
        raise FlowError(f"{what}: the total of {source} is {reference!r} F")
    error = (written - reference) / reference
    if not abs(error) < limit - ROUND_OFF:
        raise FlowError(f"{what} carries {written * 1e15:.4f} fF against {reference * 1e15:.4f} fF from {source} "
                        f"({error:+.4%}, limit {limit:.1%})")
    return error


def check_total(spread: float, c_only: float, net: str) -> float:
    """Stop unless the spread capacitance equals the C-only total within the limit; return the relative error."""
    return within_limit(spread, c_only, f"net {net}: the RC network", "the capacitance-only run")


# Capacitance

def c_only_capacitors(netlist: Netlist, label: str, substrate: str, types: dict, names: dict) -> list:
    """Return the net's capacitors from the C-only run as (other net, kind, farads), summed per other net.

    The substrate and every p-well island are the substrate; other nodes take the macro net of their label,
    and nodes that Magic named itself are grouped as 'unnamed'.
    """
    total = defaultdict(float)
    for first, second, value in netlist.capacitors:
        if first == label and second == label:
            raise FlowError(f"capacitor from {label} to itself in the capacitance-only netlist")
        if label not in (first, second):
            continue
        other = second if first == label else first
        if other == substrate or types.get(other) == "pw":
            key = ("substrate", "substrate")
        elif other in names:
            key = (names[other]["net"], "coupling")
        else:
            key = ("unnamed", "coupling")
        total[key] += value
    return [(other, kind, value) for (other, kind), value in sorted(total.items())]


def plan_lengths(resistors: list, places: dict) -> dict:
    """Weigh each node by half the plan length of the resistors that meet at it."""
    weights = defaultdict(float)
    for first, second, _ in resistors:
        for node in (first, second):
            if node not in places:
                raise FlowError(f"node {node} has no place in extresist's output")
        (x1, y1), (x2, y2) = places[first], places[second]
        length = abs(x1 - x2) + abs(y1 - y2)
        weights[first] += length / 2
        weights[second] += length / 2
    return dict(weights)


def node_weights(nodes: list, res_ext: ResExt, resistors: list) -> tuple[dict, str, str]:
    """Return each node's weight, where it came from and why.

    The weights are extresist's node capacitances. Magic 8.3.629 gives the root of some nets a large
    negative capacitance and piles the rest onto nodes down the line; the weights are then the plan
    lengths of the resistors instead.
    """
    weights = {node: res_ext.weights.get(node, 0.0) for node in nodes}
    negative = min(weights.items(), key=lambda item: (item[1], item[0]))
    if negative[1] >= 0 and sum(weights.values()) > 0:
        return weights, "extresist", ""
    reason = (f"extresist gave node {negative[0]} {negative[1] * 1e15:.3f} fF" if negative[1] < 0
              else "extresist gave the net no capacitance")
    lengths = plan_lengths(resistors, res_ext.places)
    weights = {node: lengths.get(node, 0.0) for node in nodes}
    if not sum(weights.values()) > 0:
        raise FlowError(f"{reason}, and its resistors have no length to spread the capacitance by")
    return weights, "plan length", reason


def spread(weights: dict, total: float) -> dict:
    """Share a capacitance over the nodes in proportion to their weights."""
    whole = sum(weights.values())
    if not whole > 0:
        raise FlowError("no weight to spread the capacitance by")
    return {node: total * weight / whole for node, weight in weights.items()}


# Resistance

def effective_resistances(resistors: list, ground: str, nodes: list) -> dict:
    """Return the resistance from one node to each of the others, or None where no path joins them."""
    from scipy.sparse.linalg import splu

    matrix, names, index, _ = conductance_matrix(resistors, (), [ground, *nodes])
    apart = set(apart_from(matrix, names, index, ground))
    joined = [index[name] for name in names if name not in apart and name != ground]
    position = {number: place for place, number in enumerate(joined)}
    found = {node: None for node in nodes}
    if not joined:
        return found
    factor = splu(matrix[joined][:, joined].tocsc())
    for node in nodes:
        if node not in apart and node != ground:
            current = np.zeros(len(joined))
            current[position[index[node]]] = 1.0
            found[node] = float(factor.solve(current)[position[index[node]]])
    return found


def drop_duplicate_paths(resistors: list, hub_degree: int = HUB_DEGREE) -> tuple[list, list]:
    """Drop the resistors by which extresist joins one node straight to many others that the rest of the
    network already joins to it.

    Magic 8.3.629 joins the root of each word line to every node along the line beside the chain of
    resistors along the same wire, so the line's resistance comes out a tenth of its drawn value. At a node
    with hub_degree resistors or more, each resistor but the lowest whose far end the rest of the network
    reaches is dropped, when all but one of them are such; a junction, whose branches have no other path, is
    kept as it is. Return the resistors kept and, for each hub, (hub, dropped, largest relative difference
    between a dropped resistor and the path that replaces it).
    """
    degree = defaultdict(list)
    for number, (first, second, _) in enumerate(resistors):
        if first != second:
            degree[first].append(number)
            degree[second].append(number)
    dropped, hubs = set(), []
    for hub in sorted(degree, key=lambda node: (-len(degree[node]), node)):
        incident = [number for number in degree[hub] if number not in dropped]
        if len(incident) < hub_degree:
            continue
        incident.sort(key=lambda number: (resistors[number][2], number))
        others = incident[1:]
        rest = [resistor for number, resistor in enumerate(resistors) if number not in dropped
                and number not in set(others)]
        far_ends = [resistors[number][1] if resistors[number][0] == hub else resistors[number][0]
                    for number in others]
        through = effective_resistances(rest, hub, far_ends)
        parallel = [(number, through[end]) for number, end in zip(others, far_ends) if through[end] is not None]
        if len(parallel) >= hub_degree - 1 and len(parallel) >= len(others) - 1:
            dropped |= {number for number, _ in parallel}
            worst = max(abs(path / resistors[number][2] - 1) for number, path in parallel)
            hubs.append((hub, len(parallel), worst))
    return [resistor for number, resistor in enumerate(resistors) if number not in dropped], hubs


def far_resistance(resistors: list, drivers: list, sinks: list) -> tuple[float, str]:
    """Return the effective resistance from the driver pin (its terminals joined) to the farthest sink, and
    that sink."""
    if not drivers or not sinks:
        raise FlowError("a net needs a driver and a sink to measure its resistance")
    joined = set(drivers)
    matrix, names, index, node = conductance_matrix(resistors, joined, sinks)

    # Stop on any node that no path of resistors joins to the driver pin
    apart = apart_from(matrix, names, index, DRIVER)
    if apart:
        raise FlowError(f"{len(apart)} node(s) of the network, such as {apart[0]}, are not connected to the driver")

    # Take each sink's resistance with the driver pin grounded
    pinned = [(node(first), node(second), ohms) for first, second, ohms in resistors]
    through = effective_resistances([resistor for resistor in pinned if resistor[0] != resistor[1]], DRIVER,
                                    sorted({node(sink) for sink in sinks} - {DRIVER}))
    worst = None
    for sink in sorted(set(sinks)):
        resistance = 0.0 if node(sink) == DRIVER else through[node(sink)]
        if resistance is None or not np.isfinite(resistance) or resistance < 0:
            raise FlowError(f"sink {sink} is not connected to the driver")
        if worst is None or resistance > worst[0]:
            worst = (resistance, sink)
    return worst


# Roles

def pin_roles(spec: dict, label: str, devices: list, netlist: Netlist) -> list:
    """Name each device terminal on the net: driver, sink (an access transistor of a bit cell) or load.

    An access transistor is the bit cell's nfet whose gate is a word line; the cell's dummy transistors, with
    their gates on gnd or on the word line's poly ends, are loads.
    """
    names = spec["labels"]

    def word_line(node):
        return node in names and WORD_LINE.match(names[node]["net"]) is not None or on_net(node, label)

    by_terminal = {}
    for model, place, nodes, instance in devices:
        for node in nodes:
            if on_net(node, label):
                by_terminal[node] = (model, place, instance)
    pins = []
    for name, nodes, model, where in netlist.devices:
        for terminal, node in zip(TERMINALS, nodes):
            if not on_net(node, label):
                continue
            if node not in by_terminal:
                raise FlowError(f"{where}: terminal {node} of {name} is on net {spec['name']} but extresist gave it "
                                f"no place")
            _, place, instance = by_terminal[node]
            in_bitcell = instance["cell"].startswith(BITCELL_FAMILY)
            if not in_bitcell:
                role = "driver"
            elif spec["kind"] == "word line":
                role = "sink" if model == ACCESS and terminal == "g" else "load"
            elif spec["kind"] == "bit line":
                access = model == ACCESS and terminal in "ds" and word_line(nodes[1]) and not on_net(nodes[1], label)
                role = "sink" if access else "load"
            else:
                role = "load"
            pins.append({"node": node, "role": role, "instance": instance["name"], "cell": instance["cell"],
                         "device": name, "model": model, "terminal": terminal,
                         "at": [round(place[0], 4), round(place[1], 4)]})
    if spec["kind"] == "sense output":
        pins.append({"node": label, "role": "sink", "instance": "pin", "cell": "", "device": "", "model": "",
                     "terminal": "pin", "at": spec["label_at"]})
    return pins


# One net

def run_magic(magic: str, kit: Kit, folder: Path, net: str, what: str) -> float:
    """Run one Magic script in its folder; stop with the log on a crash or a reported error."""
    magicrc, _ = kit_files(kit)
    log = folder / "magic.log"
    env = dict(os.environ, PDK_ROOT=str(kit.root), PDK=kit.name)
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), "script.tcl"], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    took = time.monotonic() - start
    if result.returncode != 0:
        ending = f"signal {-result.returncode}" if result.returncode < 0 else f"exit {result.returncode}"
        raise FlowError(f"net {net}: Magic's {what} run ended with {ending}; see {log}, which ends:\n"
                        f"{log_tail(log)}")
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise FlowError(f"net {net}: Magic's {what} run reported '{errors[0]}'; see {log}")
    return took


def prepare(folder: Path, gds: Path, label: str, script: Path) -> None:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "script.tcl").write_text(f"set gds {{{gds.resolve()}}}\nset cell {CELL}\nset net {{{label}}}\n\n"
                                       + script.read_text())


def need(path: Path, what: str, log: Path) -> Path:
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{what} {path} is missing or empty; see {log}")
    return path


def extract_net(work: Path, manifest: dict, kit: Kit, magic: str) -> dict:
    """Extract one band copy twice, check it, spread the C-only capacitance; return the net's result."""
    net, label = manifest["net"], manifest["label"]
    for name in ("band.gds", "band_c.gds"):
        check_band(work / name)

    # Run the RC and the C-only extraction, each in its own folder
    rc, conly = work / "rc", work / "c"
    prepare(rc, work / "band.gds", label, RC_SCRIPT)
    rc_seconds = run_magic(magic, kit, rc, net, "RC")
    prepare(conly, work / "band_c.gds", label, C_SCRIPT)
    c_seconds = run_magic(magic, kit, conly, net, "capacitance-only")

    rc_log, c_log = rc / "magic.log", conly / "magic.log"
    res_ext = need(rc / f"{CELL}.res.ext", "extresist's result", rc_log)
    rc_spice = need(rc / f"{CELL}_rc.spice", "the RC netlist", rc_log)
    rc_ext = need(rc / f"{CELL}.ext", "the extraction", rc_log)
    c_spice = need(conly / f"{CELL}_c.spice", "the capacitance-only netlist", c_log)
    c_ext = need(conly / f"{CELL}.ext", "the capacitance-only extraction", c_log)

    # Read the network and find the net where it was labelled
    netlist = read_netlist(rc_spice)
    check_found(netlist, label, net, manifest["label_at"], manifest["label_layer"], rc_spice)
    resistors = [(first, second, ohms) for first, second, ohms in netlist.resistors
                 if on_net(first, label) or on_net(second, label)]
    strays = [(first, second) for first, second, _ in resistors if not (on_net(first, label) and on_net(second, label))]
    if strays:
        raise FlowError(f"net {net}: resistor from {strays[0][0]} to {strays[0][1]} leaves the net in {rc_spice}")
    if manifest["kind"] != "sense output" and not resistors:
        raise FlowError(f"net {net}: extresist wrote no resistor in {rc_spice}; see {rc_log}")
    written = len(resistors)
    resistors, hubs = drop_duplicate_paths(resistors)
    extresist = read_res_ext(res_ext)
    if not extresist.weights:
        raise FlowError(f"net {net}: extresist wrote no node in {res_ext}; see {rc_log}")
    _, _, ext_devices = read_ext_nodes(rc_ext)
    devices = check_devices(ext_devices + extresist.devices, label, net, manifest["whole_instances"], rc_ext)

    # Take the capacitances from the C-only run and spread them over the network's nodes
    c_netlist = read_netlist(c_spice)
    substrate, types, _ = read_ext_nodes(c_ext)
    capacitors = c_only_capacitors(c_netlist, label, substrate, types, manifest["labels"])
    c_only = sum(value for *_, value in capacitors)
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)} | {label})
    weights, source, reason = node_weights(nodes, extresist, resistors)
    node_caps = spread(weights, c_only)
    rc_magic = sum(value for first, second, value in netlist.capacitors
                   if on_net(first, label) or on_net(second, label))

    pins = pin_roles(manifest, label, devices, netlist)
    drivers = [pin["node"] for pin in pins if pin["role"] == "driver"]
    sinks = [pin["node"] for pin in pins if pin["role"] == "sink"]
    if not drivers:
        raise FlowError(f"net {net}: no driver device on the net in its band copy")
    if not sinks:
        raise FlowError(f"net {net}: no sink on the net in its band copy")
    far_ohms, far_sink = far_resistance(resistors, drivers, sinks)
    return {"net": net, "label": label, "resistors": resistors, "written": written, "hubs": hubs, "nodes": nodes,
            "weights": weights,
            "weights_from": source, "weights_reason": reason, "node_caps": node_caps, "capacitors": capacitors,
            "c_only": c_only, "rc_magic": rc_magic, "pins": pins, "far_ohms": far_ohms, "far_sink": far_sink,
            "rc_seconds": rc_seconds, "c_seconds": c_seconds}


def spice_text(result: dict, manifest: dict) -> str:
    """Write the network as a subcircuit whose ports are the device terminals, couplings grounded."""
    net = result["net"]
    ports = sorted({pin["node"] for pin in result["pins"]})
    lines = [f"* {net}: resistors from Magic's extresist, capacitance from its capacitance-only run spread over",
             f"* the nodes by {result['weights_from']} weight, couplings grounded. Written by farad-window nets.",
             f"* {len(result['resistors'])} resistors, {len(result['nodes'])} nodes, "
             f"{result['c_only'] * 1e15:.4f} fF"]
    for pin in sorted(result["pins"], key=lambda item: item["node"]):
        lines.append(f"* pin {pin['node']} {pin['role']} {pin['instance']} {pin['model'] or '-'} {pin['terminal']}")
    lines.append(f".subckt {legal_name(net)} {' '.join(ports)}")
    for number, (first, second, ohms) in enumerate(result["resistors"]):
        lines.append(f"R{number} {first} {second} {ohms:.6g}")
    for number, node in enumerate(result["nodes"]):
        if result["node_caps"][node] > 0:
            lines.append(f"C{number} {node} 0 {result['node_caps'][node]:.6e}")
    lines.append(f".ends {legal_name(net)}")
    return "\n".join(lines) + "\n"


def written_total(path: Path) -> float:
    """Return the capacitance of a written net file, read back."""
    return sum(value for *_, value in read_netlist(path).capacitors)


# The step

def net_digest(work: Path, kit: Kit, version: str) -> str:
    magicrc, tech = kit_files(kit)
    return digest(work / "band.gds", work / "band_c.gds", magicrc, tech, version, RC_SCRIPT.read_text(),
                  C_SCRIPT.read_text(), NETS_VERSION)


def finished(out: Path, name: str, inputs: str) -> dict | None:
    record, spice = out / f"{name}.json", out / f"{name}.spice"
    if not (record.is_file() and spice.is_file()):
        return None
    try:
        found = json.loads(record.read_text())
    except ValueError:
        return None
    if found.get("inputs") != inputs or found.get("spice") != digest(spice.read_bytes()):
        return None
    return found


def make_bands(kit: Kit, run: Path, plan: dict, log) -> list:
    """Write every net's band copies under RUN/nets/work/; return their manifests."""
    from ..extraction.windows import macro_netlist, read_macro
    from .band import array_grid, device_cells, make_band

    layout, top = read_macro(kit)
    l2n = macro_netlist(layout, top, run, kit.macro_gds, log)
    whole_cells, cache, array = device_cells(layout), {}, array_grid(layout, top)
    manifests = []
    for number, entry in enumerate(plan["nets"], 1):
        spec = NetSpec(entry["name"], entry["kind"], entry["index"], entry["held_out"])
        work = run / "nets" / "work" / legal_name(spec.name)
        manifest = make_band(layout, top, l2n, spec, plan["margin"], work, whole_cells, cache, array)
        write_atomic(work / "band.json", json.dumps(manifest, indent=1) + "\n")
        log(f"nets: [{number}/{len(plan['nets'])}] band of {spec.name}: {len(manifest['whole_instances'])} whole "
            f"instances, {len(manifest['labels'])} labelled conductors, {manifest['p_taps_cut']} p-taps cut in the "
            f"C-only copy, {manifest['seconds']:.1f} s")
        manifests.append(manifest)
    return manifests


def read_plan(run: Path) -> dict:
    path = Path(run) / "nets.json"
    if not path.is_file():
        raise FlowError(f"{path} not found; run 'farad-window plan' on a study with a [nets] table first")
    try:
        plan = json.loads(path.read_text())
        if not plan["nets"]:
            raise ValueError("no net")
        for entry in plan["nets"]:
            NetSpec(entry["name"], entry["kind"], entry["index"], entry["held_out"])
        float(plan["margin"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: not a net list ({error})") from error
    return plan


def nets_run(run: Path, kit: Kit, jobs: int = 0, magic: str = "magic", log=print) -> list:
    """Extract every net of a run's net list, jobs Magic processes at once; return one record a net."""
    run = Path(run)
    plan = read_plan(run)
    version = magic_version(magic)
    out = run / "nets"
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    manifests = make_bands(kit, run, plan, log)
    band_seconds = time.monotonic() - start
    stop = threading.Event()

    def one(manifest):
        if stop.is_set():
            return None
        name = legal_name(manifest["net"])
        work = out / "work" / name
        inputs = net_digest(work, kit, version)
        record = finished(out, name, inputs)
        if record is not None:
            return record | {"skipped": True}
        try:
            began = time.monotonic()
            result = extract_net(work, manifest, kit, magic)
            spice = out / f"{name}.spice"
            write_atomic(spice, spice_text(result, manifest))
            error = check_total(written_total(spice), result["c_only"], manifest["net"])
            record = {
                "net": manifest["net"], "kind": manifest["kind"], "index": manifest["index"],
                "held_out": manifest["held_out"], "label": result["label"], "magic": version, "inputs": inputs,
                "resistors": len(result["resistors"]), "nodes": len(result["nodes"]),
                "resistors_written": result["written"],
                "duplicate_paths": [{"hub": hub, "dropped": count, "worst_mismatch": round(worst, 5)}
                                    for hub, count, worst in result["hubs"]],
                "sinks": sum(pin["role"] == "sink" for pin in result["pins"]),
                "drivers": sum(pin["role"] == "driver" for pin in result["pins"]),
                "far_ohms": round(result["far_ohms"], 3), "far_sink": result["far_sink"],
                "c_only_fF": round(result["c_only"] * 1e15, 5), "rc_magic_fF": round(result["rc_magic"] * 1e15, 5),
                "spread_error": error, "weights_from": result["weights_from"],
                "weights_reason": result["weights_reason"],
                "rc_seconds": round(result["rc_seconds"], 2), "c_seconds": round(result["c_seconds"], 2),
                "seconds": round(time.monotonic() - began + manifest["seconds"], 2),
                "capacitors": [{"other": other, "kind": kind, "fF": round(value * 1e15, 6)}
                               for other, kind, value in result["capacitors"]],
                "weights": {node: weight for node, weight in sorted(result["weights"].items())},
                "pins": result["pins"], "band": manifest["band"], "whole_instances": len(manifest["whole_instances"]),
                "spice": digest((out / f"{name}.spice").read_bytes())}
            write_atomic(out / f"{name}.json", json.dumps(record, indent=1) + "\n")
            return record | {"skipped": False}
        except BaseException:
            stop.set()
            raise

    records = {}
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        for future in as_completed([pool.submit(one, manifest) for manifest in manifests]):
            record = future.result()
            if record is None:
                continue
            records[record["net"]] = record
            done = f"nets: [{len(records)}/{len(manifests)}] {record['net']}"
            if record["skipped"]:
                log(f"{done} skipped, finished")
            else:
                log(f"{done}: {record['resistors']} resistors, {record['nodes']} nodes, {record['c_only_fF']:.3f} fF, "
                    f"Magic {record['rc_seconds'] + record['c_seconds']:.1f} s")
    ordered = [records[entry["name"]] for entry in plan["nets"]]
    table = summary_lines(ordered)
    write_atomic(out / "summary.txt", "\n".join(table) + "\n")
    for line in table:
        log(line)
    log(f"nets: {len(ordered)} nets in {time.monotonic() - start:.1f} s (bands {band_seconds:.1f} s)")
    return ordered


def summary_lines(records: list) -> list:
    """Return the per-net table: resistors, nodes, resistance to the farthest sink, C-only and Magic's RC totals."""
    lines = [f"{'net':<12} {'kind':<12} {'held':>4} {'R':>5} {'nodes':>5} {'sinks':>5} {'R far (ohm)':>11} "
             f"{'C-only (fF)':>11} {'Magic RC (fF)':>13} {'RC/C-only':>9} {'weights':<11} {'time (s)':>8}"]
    for record in records:
        ratio = record["rc_magic_fF"] / record["c_only_fF"] - 1
        lines.append(f"{record['net']:<12} {record['kind']:<12} {'yes' if record['held_out'] else '':>4} "
                     f"{record['resistors']:>5} {record['nodes']:>5} {record['sinks']:>5} {record['far_ohms']:>11.1f} "
                     f"{record['c_only_fF']:>11.3f} {record['rc_magic_fF']:>13.3f} {ratio:>+9.1%} "
                     f"{record['weights_from']:<11} {record['seconds']:>8.1f}")
    return lines
