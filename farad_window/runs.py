"""Run folders and study files"""

import hashlib
import json
import os
import re
import tomllib
from pathlib import Path

from . import FlowError

REGIONS = ("array", "decoder", "column", "control")
CLASSES = ("large", "medium", "small")

# Compare and its report list the size classes from small to large. Keep this order apart from
# CLASSES, because the plan takes its windows in that order.
SIZES = ("small", "medium", "large")

# Masters per window of each size class, and the solver's largest domain in unknowns
MASTERS = {"large": 4, "medium": 4, "small": 4}
UNKNOWNS = 15_000_000
OVER_LIMIT = ("stop", "leave out")     # what the label step does with a window over its limit or budget


def unknown_limit(plan: dict, size: str) -> int:
    """Return a plan's unknown limit for the domains of a size class."""
    limit = plan.get("unknowns", UNKNOWNS)
    return limit.get(size, UNKNOWNS) if isinstance(limit, dict) else limit


def read_toml(path: Path, what: str) -> dict:
    """Read a TOML file, or stop naming what it should have been."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"cannot read {what} {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{what} {path}: {error}") from error


def read_study(path: Path) -> dict:
    """Read a study file and check its keys; stop on anything it cannot use."""
    path = Path(path)
    study = read_toml(path, "study")

    known = {"name", "seed", "tiles", "limits", "masters", "unknowns", "spacing", "memory", "ranks", "over_limit",
             "window", "nets"}
    unknown = sorted(set(study) - known)
    if unknown:
        raise FlowError(f"study {path}: unknown key {', '.join(unknown)}")
    study.setdefault("name", path.stem)
    if not isinstance(study.get("seed"), int):
        raise FlowError(f"study {path}: seed must be an integer")

    # Check the sampled tiles, the count limits and the masters per window
    for table, allowed, what, least in (("tiles", REGIONS, "region", 0),
                                        ("limits", CLASSES, "size class", 0),
                                        ("masters", CLASSES, "size class", 1)):
        if not isinstance(study.get(table, {}), dict):
            raise FlowError(f"study {path}: {table} must be a table")
        for key, count in study.get(table, {}).items():
            if key not in allowed:
                raise FlowError(f"study {path}: unknown {what} {key} (known: {', '.join(allowed)})")
            if not isinstance(count, int) or isinstance(count, bool) or count < least:
                floor = f" of at least {least}" if least else ""
                raise FlowError(f"study {path}: {table}.{key} must be a count{floor}")

    # Fill in the default master count of each size class
    study["masters"] = MASTERS | study.get("masters", {})

    # Check the solver's unknown limit, one for every class or a table by size class
    unknowns = study.setdefault("unknowns", UNKNOWNS)
    limits = unknowns.items() if isinstance(unknowns, dict) else [("", unknowns)]
    for size, limit in limits:
        if size and size not in CLASSES:
            raise FlowError(f"study {path}: unknown size class {size} in unknowns (known: {', '.join(CLASSES)})")
        if not isinstance(limit, int) or isinstance(limit, bool) or limit < 1:
            raise FlowError(f"study {path}: unknowns{'.' + size if size else ''} must be an integer of at least 1")

    # Check the solver's grid spacing, which defaults to the solver's h_max
    spacing = study.get("spacing")
    if spacing is not None and (isinstance(spacing, bool) or not isinstance(spacing, (int, float))
                                or not 0.001 <= spacing <= 1.0):
        raise FlowError(f"study {path}: spacing must be a length in um from 0.001 to 1")

    # Check the label workers' memory budget in bytes, whose default the label step sets from the machine
    memory = study.get("memory")
    if memory is not None and (not isinstance(memory, int) or isinstance(memory, bool) or memory < 1):
        raise FlowError(f"study {path}: memory must be a count of bytes, an integer of at least 1")

    # Check the most ranks of one window, whose default is every core of the machine
    ranks = study.get("ranks")
    if ranks is not None and (not isinstance(ranks, int) or isinstance(ranks, bool) or ranks < 1):
        raise FlowError(f"study {path}: ranks must be a count of at least 1, not {ranks!r}")

    # Check what the label step does with a window that it cannot hold
    over_limit = study.setdefault("over_limit", OVER_LIMIT[0])
    if over_limit not in OVER_LIMIT:
        raise FlowError(f"study {path}: over_limit must be \"stop\" or \"leave out\", not {over_limit!r}")

    # Check the fixed windows, which may name their masters
    for number, window in enumerate(study.get("window", []), 1):
        if not {"tile", "size", "slot"} <= set(window) <= {"tile", "size", "slot", "masters"}:
            raise FlowError(f"study {path}: window {number} needs tile, size and slot, and may give masters")
        if window["size"] not in CLASSES:
            raise FlowError(f"study {path}: window {number} has unknown size class {window['size']}")
        named = window.get("masters")
        if named is not None and (not isinstance(named, list) or not named or len(set(named)) != len(named)
                                  or not all(isinstance(name, str) and name for name in named)):
            raise FlowError(f"study {path}: window {number} must name its masters as a list of distinct names")
    if not study.get("tiles") and not study.get("window"):
        raise FlowError(f"study {path}: selects no tiles and no windows")

    # Check the long nets, which the nets step extracts whole
    if "nets" in study:
        if not isinstance(study["nets"], dict):
            raise FlowError(f"study {path}: nets must be a table")
        study["nets"] = read_net_list(study["nets"], f"study {path}")
    return study


# Net names of the study file: word lines wl_0_R, bit lines bl_0_C, sense-amplifier outputs dout0[N]
NET_KINDS = (("word line", re.compile(r"^wl_[01]_(\d+)$")),
             ("bit line", re.compile(r"^b[lr]_[01]_(\d+)$")),
             ("sense output", re.compile(r"^dout[01]\[(\d+)\]$")))
NET_MARGIN = 2.0    # um around a net's box, when the study gives none


def net_kind(name: str) -> tuple[str, int]:
    """Return the kind and the row, column or bit of a net name, or stop naming the forms."""
    for kind, pattern in NET_KINDS:
        match = pattern.fullmatch(name)
        if match:
            return kind, int(match.group(1))
    raise FlowError(f"net {name!r} is no word line (wl_0_R, wl_1_R), bit line (bl_0_C, br_0_C, bl_1_C, br_1_C) "
                    f"or sense-amplifier output (dout0[N], dout1[N])")


def read_net_list(section: dict, where: str) -> dict:
    """Check a study's [nets] table and return it with its nets in order, each with its place in held_out."""
    known = {"margin", "word_lines", "bit_lines", "sense_outputs", "held_out"}
    unknown = sorted(set(section) - known)
    if unknown:
        raise FlowError(f"{where}: unknown key {', '.join(unknown)} in nets")
    margin = section.get("margin", NET_MARGIN)
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not 0 < margin <= 20:
        raise FlowError(f"{where}: nets.margin must be a length in um above 0 and at most 20")
    nets = []
    for key, kind in (("word_lines", "word line"), ("bit_lines", "bit line"), ("sense_outputs", "sense output")):
        names = section.get(key, [])
        if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
            raise FlowError(f"{where}: nets.{key} must be a list of net names")
        for name in names:
            found, index = net_kind(name)
            if found != kind:
                raise FlowError(f"{where}: {name} in nets.{key} is a {found}, not a {kind}")
            nets.append((name, kind, index))
    names = [name for name, _, _ in nets]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise FlowError(f"{where}: nets lists {', '.join(twice)} twice")
    held_out = section.get("held_out", [])
    if not isinstance(held_out, list) or not all(isinstance(name, str) for name in held_out):
        raise FlowError(f"{where}: nets.held_out must be a list of net names")
    strangers = [name for name in held_out if name not in names]
    if strangers:
        raise FlowError(f"{where}: nets.held_out names {', '.join(strangers)}, which no list of nets holds")

    # Hold out every row, column and bit whose index is a multiple of 5, and only those
    for name, kind, index in nets:
        if index % 5 == 0 and name not in held_out:
            raise FlowError(f"{where}: {name} has index {index}, a multiple of 5, so nets.held_out must mark it")
        if index % 5 and name in held_out:
            raise FlowError(f"{where}: {name} is listed in nets.held_out, but its index {index} is no multiple of 5")
    return {"margin": float(margin),
            "nets": [{"name": name, "kind": kind, "index": index, "held_out": name in held_out}
                     for name, kind, index in nets]}


def digest(*parts) -> str:
    """Return a sha256 over bytes, paths (their contents) and JSON-able values."""
    hasher = hashlib.sha256()
    for part in parts:
        if isinstance(part, Path):
            hasher.update(part.read_bytes())
        elif isinstance(part, bytes):
            hasher.update(part)
        else:
            hasher.update(json.dumps(part, sort_keys=True).encode())
        hasher.update(b"\0")
    return "sha256:" + hasher.hexdigest()


def write_atomic(path: Path, data) -> None:
    """Write a file under a temporary name and rename it, so a crash leaves no half file."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.part")
    if isinstance(data, bytes):
        temporary.write_bytes(data)
    else:
        temporary.write_text(data)
    os.replace(temporary, path)


def read_windows(run: Path) -> dict:
    """Read a run folder's windows.json."""
    path = Path(run) / "windows.json"
    if not path.is_file():
        raise FlowError(f"{path} not found; run 'farad-window plan' first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error


RECORD = "study.json"      # the study command's sessions and their steps' wall times


def read_sessions(run: Path) -> list:
    """Return the sessions of the study command recorded in RUN/study.json, none where there is no file."""
    path = Path(run) / RECORD
    if not path.is_file():
        return []
    try:
        sessions = json.loads(path.read_text())["sessions"]
        for session in sessions:
            for step in session["steps"]:
                if not isinstance(step["step"], str) or not float(step["seconds"]) >= 0:
                    raise ValueError(f"step {step!r}")
            str(session["study_file"]), str(session["started"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: not a record of the study's sessions ({error})") from error
    return sessions
