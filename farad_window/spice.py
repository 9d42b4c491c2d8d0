"""SPICE subcircuit reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import FlowError

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?([a-zA-Z]*)$")
NAME = re.compile(r"^[A-Za-z0-9_#.\[\]<>:/$!-]+$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


@dataclass
class Instance:
    name: str
    nodes: list[str]
    target: str
    params: dict[str, str]
    where: str


@dataclass
class Capacitor:
    name: str
    nodes: list[str]
    value: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: list[Instance] = field(default_factory=list)
    where: str = ""
    capacitors: list[Capacitor] = field(default_factory=list)


def parse_value(text: str, where: str) -> float:
    """Return a SPICE number such as 1.12, 7.0u or 1.12e+06u as a float."""
    match = NUMBER.match(text)
    if not match:
        raise FlowError(f"{where}: cannot read the value {text!r}")
    suffix = match.group(3).lower()
    for unit in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(unit):
            return float(text[: len(text) - len(suffix)]) * SCALE[unit]
    if suffix:
        raise FlowError(f"{where}: unknown unit in {text!r}")
    return float(text)


def strip_comment(text: str) -> str:
    return text.split(";", 1)[0].split("$ ", 1)[0]


def logical_lines(path: Path):
    """Yield (line number, text) with '+' continuations joined and comments dropped.

    Comment and blank lines between a statement and its continuation lines
    are passed over and do not end the statement.
    """
    try:
        raw = path.read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read netlist {path}: {error.strerror}") from error
    start, text = 0, None
    for number, line in enumerate(raw, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if line.startswith("+"):
            if text is None:
                raise FlowError(f"{path}:{number}: continuation line with nothing to continue")
            text += " " + strip_comment(line[1:])
            continue
        if text is not None:
            yield start, text
        start, text = number, strip_comment(line)
    if text is not None:
        yield start, text


def parse_instance(tokens: list[str], where: str) -> Instance:
    """Parse an X line: name, nodes, subcircuit and key=value parameters."""
    params = {}
    while tokens and "=" in tokens[-1]:
        key, _, value = tokens.pop().partition("=")
        if not key or not value:
            raise FlowError(f"{where}: broken parameter {key}={value}")
        parse_value(value, where)
        params[key.lower()] = value
    if any("=" in token for token in tokens):
        raise FlowError(f"{where}: parameter before the subcircuit name")
    if len(tokens) < 3:
        raise FlowError(f"{where}: instance {tokens[0]} needs nodes and a subcircuit name")
    for token in tokens:
        if not NAME.match(token):
            raise FlowError(f"{where}: cannot read {token!r}")
    params = dict(reversed(list(params.items())))
    return Instance(tokens[0], tokens[1:-1], tokens[-1], params, where)


def parse_capacitor(tokens: list[str], where: str) -> Capacitor:
    """Parse a C line as Magic writes it: name, two nodes and a value."""
    if len(tokens) != 4:
        raise FlowError(f"{where}: capacitor {tokens[0]} needs two nodes and a value")
    for token in tokens[:3]:
        if not NAME.match(token):
            raise FlowError(f"{where}: cannot read {token!r}")
    parse_value(tokens[3], where)
    return Capacitor(tokens[0], tokens[1:3], tokens[3], where)


def read_subckts(path: Path) -> dict[str, Subckt]:
    """Read every subcircuit of a file; stop at the first line that does not parse."""
    path = Path(path)
    found: dict[str, Subckt] = {}
    current = None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        tokens = text.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise FlowError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise FlowError(f"{where}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subckt(tokens[1], ports, where=where)
        elif head == ".ends":
            if current is None:
                raise FlowError(f"{where}: .ends without .subckt")
            found[current.name.lower()] = current
            current = None
        elif head in (".end", ".global"):
            continue
        elif head.startswith("x"):
            if current is None:
                raise FlowError(f"{where}: instance outside a subcircuit")
            current.instances.append(parse_instance(tokens, where))
        elif head.startswith("c"):
            if current is None:
                raise FlowError(f"{where}: capacitor outside a subcircuit")
            current.capacitors.append(parse_capacitor(tokens, where))
        else:
            raise FlowError(f"{where}: cannot read line {text.strip()!r}")
    if current is not None:
        raise FlowError(f"{current.where}: subcircuit {current.name} has no .ends")
    return found


def format_subckt(subckt: Subckt, name: str | None = None) -> str:
    """Write a subcircuit back as ngspice text, optionally under a new name."""
    lines = [f".subckt {name or subckt.name} {' '.join(subckt.ports)}"]
    for inst in subckt.instances:
        params = " ".join(f"{key}={value}" for key, value in inst.params.items())
        lines.append(f"{inst.name} {' '.join(inst.nodes)} {inst.target} {params}".rstrip())
    for capacitor in subckt.capacitors:
        lines.append(f"{capacitor.name} {' '.join(capacitor.nodes)} {capacitor.value}")
    lines.append(f".ends {name or subckt.name}")
    return "\n".join(lines)
