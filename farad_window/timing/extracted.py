"""Driver netlists from the drawn layout"""

import os
import re
import shutil
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import FlowError
from ..extraction.magic import ERROR_LINE, kit_files, log_tail
from ..kit import Kit
from ..spice import parse_value, read_subckts
from .cells import Cell

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "magic/extract_cell.tcl"
NETGEN_REPORT_LINES = 30
# The macro's GDS places some contacts twice in cells far from the drivers; Magic keeps one of each
DOUBLE_PLACEMENT = re.compile(r"placed on top of itself\.\s+Ignoring the extra one\.")
NETGEN_MATCH = "Circuits match uniquely."
NETGEN_CLASS = re.compile(r"^\s*Class:\s+(\S+)\s+instances:\s+(\d+)")


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Extracted:
    """A cell as Magic wrote it: its subcircuit's ports, devices and capacitors."""

    layout: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)     # (name, node, node, farads)
    where: str = ""


def run_magic(kit: Kit, cells: list, folder: Path, magic: str = "magic", gds: Path | None = None) -> tuple[float, int]:
    """Extract every cell from the macro GDS (or gds) in one Magic session in folder; return the wall time
    and the count of doubled placements that Magic reported and dropped."""
    if shutil.which(magic) is None:
        raise FlowError(f"Magic ({magic}) is not on PATH")
    magicrc, _ = kit_files(kit)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    names = " ".join(cell.layout for cell in cells)
    script = folder / "extract_cell.tcl"
    gds = Path(gds or kit.macro_gds).resolve()
    if not gds.is_file():
        raise FlowError(f"{gds} is missing")
    script.write_text(f"set gds {{{gds}}}\nset cells {{{names}}}\n" + SCRIPT.read_text())
    log = folder / "magic.log"
    env = dict(os.environ, PDK_ROOT=str(kit.root), PDK=kit.name)
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    took = time.monotonic() - start
    if result.returncode != 0:
        raise FlowError(f"Magic exited {result.returncode} extracting {names}; see {log}, which ends:\n"
                        f"{log_tail(log)}")

    # Refuse any error but the macro's doubled placements
    lines = log.read_text(errors="replace").splitlines()
    doubled = sum(1 for line in lines if DOUBLE_PLACEMENT.search(line))
    errors = [line.strip() for line in lines if ERROR_LINE.match(line) and not DOUBLE_PLACEMENT.search(line)]
    if errors:
        raise FlowError(f"Magic reported '{errors[0]}' extracting {names}; see {log}")
    for cell in cells:
        if not (folder / f"{cell.layout}.spice").is_file():
            raise FlowError(f"Magic wrote no {folder / f'{cell.layout}.spice'}; see {log}")
    return took, doubled


def read_extracted(path: Path, layout: str) -> Extracted:
    """Read Magic's flat subcircuit of one cell: MOS devices with their areas and perimeters, and
    capacitors, nothing else."""
    subckts = read_subckts(path)
    if len(subckts) != 1:
        raise FlowError(f"{path}: {len(subckts)} subcircuits; Magic should write one flat subcircuit")
    subckt = next(iter(subckts.values()))
    if subckt.name != layout:
        raise FlowError(f"{subckt.where}: subcircuit {subckt.name}, expected {layout}")
    found = Extracted(layout, list(subckt.ports), where=subckt.where)
    for instance in subckt.instances:
        if len(instance.nodes) != 4:
            raise FlowError(f"{instance.where}: expected a MOS device with four nodes, found {instance.name} on "
                            f"{len(instance.nodes)}")
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in instance.params]
        if missing:
            raise FlowError(f"{instance.where}: device {instance.name} has no {missing[0]}")
        found.devices.append(Device(instance.name, instance.nodes, instance.target, instance.params))
    for capacitor in subckt.capacitors:
        value = parse_value(capacitor.value, capacitor.where)
        if value < 0:
            raise FlowError(f"{capacitor.where}: capacitor {capacitor.name} of {value:.4g} F is negative")
        found.capacitors.append((capacitor.name, *capacitor.nodes, value))
    if not found.devices:
        raise FlowError(f"{found.where}: subcircuit {layout} has no device")
    return found


def port_names(extracted: Extracted, cell: Cell, schematic_ports: list) -> dict:
    """Map each of Magic's ports onto the schematic's spelling; stop naming a port that either side lacks."""
    by_key = {port.lower(): port for port in schematic_ports}
    magic = {port.lower(): port for port in extracted.ports}
    missing = [port for key, port in by_key.items() if key not in magic]
    if missing:
        raise FlowError(f"{cell.name}: the layout of {extracted.layout} has no port label for "
                        f"{', '.join(missing)} ({extracted.where})")
    extra = [port for key, port in magic.items() if key not in by_key]
    if extra:
        raise FlowError(f"{cell.name}: the layout of {extracted.layout} labels {', '.join(extra)}, which is no "
                        f"port of the schematic ({' '.join(schematic_ports)})")
    return {magic[key]: port for key, port in by_key.items()}


def renamed(extracted: Extracted, names: dict) -> Extracted:
    """Return the netlist with Magic's port nodes spelled as the schematic's ports."""
    def node(name):
        return names.get(name, name)

    return Extracted(extracted.layout, [node(port) for port in extracted.ports],
                     [Device(device.name, [node(n) for n in device.nodes], device.model, device.params)
                      for device in extracted.devices],
                     [(name, node(first), node(second), value) for name, first, second, value in
                      extracted.capacitors], extracted.where)


def subckt_lines(extracted: Extracted, name: str, ports: list, capacitors: bool = True) -> list:
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device in extracted.devices:
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {params}")
    if capacitors:
        lines += [f"{capacitor} {first} {second} {value * 1e15:.6g}f"
                  for capacitor, first, second, value in extracted.capacitors]
    lines.append(f".ends {name}")
    return lines


def figures(extracted: Extracted, ports: list) -> dict:
    """Return what the extraction added to the schematic: capacitance in all and on each port's net, and
    the drain and source junction areas and perimeters."""
    on_net = Counter()
    for _, first, second, value in extracted.capacitors:
        on_net[first] += value
        on_net[second] += value
    areas = sum(parse_value(device.params[key], device.name) for device in extracted.devices for key in ("ad", "as"))
    perimeters = sum(parse_value(device.params[key], device.name)
                     for device in extracted.devices for key in ("pd", "ps"))
    return {"devices": len(extracted.devices), "capacitors": len(extracted.capacitors),
            "wiring_fF": sum(value for *_, value in extracted.capacitors) * 1e15,
            "port_fF": {port: on_net[port] * 1e15 for port in ports},
            "junction_area_um2": areas, "junction_perimeter_um": perimeters}


def final_results(lines: list) -> list:
    """Return each of netgen's final results as its lines, from 'Final result:' to the next blank line or
    the '.' line that netgen ends a result with."""
    found = []
    for number, line in enumerate(lines):
        if line.startswith("Final result:"):
            block = [line.split(":", 1)[1].strip()]
            for text in lines[number + 1:]:
                if text.strip() in ("", "."):
                    break
                block.append(text.strip())
            found.append([text for text in block if text])
    return found


def netgen_results(extracted: Path, schematic: Path, name: str, kit: Kit, folder: Path,
                   netgen: str = "netgen") -> tuple[list, list, Path, Path]:
    """Compare the extracted netlist with the schematic in netgen; return its final results from the log and the
    report, the log's lines, the report and the log. Stop when netgen fails or gives no final result."""
    if shutil.which(netgen) is None:
        raise FlowError(f"netgen ({netgen}) is not on PATH")
    setup = kit.root / kit.name / "libs.tech/netgen" / f"{kit.name}_setup.tcl"
    if not setup.is_file():
        raise FlowError(f"kit {kit.name} lacks {setup}")
    folder, extracted, schematic = folder.resolve(), extracted.resolve(), schematic.resolve()
    report, log = folder / f"{name}.lvs.out", folder / f"{name}.netgen.log"
    with open(log, "w") as out:
        result = subprocess.run([netgen, "-batch", "lvs", f"{extracted} {name}", f"{schematic} {name}", str(setup),
                                 str(report)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    lines = log.read_text(errors="replace").splitlines()
    finals = final_results(lines) + (final_results(report.read_text(errors="replace").splitlines())
                                     if report.is_file() else [])
    if result.returncode != 0 or not finals:
        raise FlowError(f"{name}: netgen exited {result.returncode} without a final result; see {log}, which ends:\n"
                        f"{log_tail(log)}")
    return finals, lines, report, log


def run_netgen(extracted: Path, schematic: Path, name: str, kit: Kit, folder: Path,
               netgen: str = "netgen") -> str:
    """Compare the extracted netlist with the schematic in netgen; stop with its report unless the circuits
    match uniquely. Return the final result line."""
    finals, lines, report, _ = netgen_results(extracted, schematic, name, kit, folder, netgen)
    # Take a match only when every final result says nothing else, so property errors fail too
    if all(block == [NETGEN_MATCH] for block in finals):
        return NETGEN_MATCH
    verdict = " ".join(next(block for block in finals if block != [NETGEN_MATCH]))

    # Name each device class whose count differs, from netgen's contents of both circuits
    counts, circuit = [Counter(), Counter()], None
    for line in lines:
        if line.startswith("Contents of circuit 1"):
            circuit = 0
        elif line.startswith("Contents of circuit 2"):
            circuit = 1
        elif circuit is not None and NETGEN_CLASS.match(line):
            model, count = NETGEN_CLASS.match(line).groups()
            counts[circuit][model] += int(count)
    differ = [f"{model}: {counts[0][model]} in the extracted netlist, {counts[1][model]} in the schematic"
              for model in sorted(set(counts[0]) | set(counts[1])) if counts[0][model] != counts[1][model]]
    raise FlowError(f"{name}: netgen finds the extracted netlist and the schematic differ ({verdict})"
                    + (": " + "; ".join(differ) if differ else "")
                    + f"; see {report}, which ends:\n{log_tail(report, NETGEN_REPORT_LINES)}")
