"""Magic extraction of the windows"""

import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .. import FlowError
from ..kit import Kit
from ..spice import logical_lines, parse_value
from ..runs import digest, read_windows, write_atomic
from .capmatrix import CapMatrix

SCRIPT = Path(__file__).resolve().parents[2] / "magic/extract_window.tcl"
SUBSTRATE = "VSUBS"
RESULT_VERSION = 1    # bump when the result files change for the same inputs
LOG_LINES = 12
HEADER = "conductor,kind,other,cap_fF"    # the columns of magic/ID.csv

ERROR_LINE = re.compile(r"^\s*(error|.*\berror:|cannot open|.*couldn't be read)", re.IGNORECASE)


def magic_version(magic: str = "magic") -> str:
    """Return the version that Magic prints, such as 8.3.629."""
    if shutil.which(magic) is None:
        raise FlowError(f"Magic ({magic}) is not on PATH")
    result = subprocess.run([magic, "--version"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    version = result.stdout.strip()
    if result.returncode != 0 or not version:
        raise FlowError(f"{magic} --version exited {result.returncode} and printed "
                        f"{(result.stdout + result.stderr).strip()!r}")
    return version


def kit_files(kit: Kit) -> tuple[Path, Path]:
    """Return the kit's Magic set-up file and the tech file that it loads."""
    folder = kit.root / kit.name / "libs.tech/magic"
    files = folder / f"{kit.name}.magicrc", folder / f"{kit.name}.tech"
    for path in files:
        if not path.is_file():
            raise FlowError(f"kit {kit.name} lacks {path}")
    return files


def input_digest(gds: Path, kit: Kit, version: str, script: str) -> str:
    """Hash everything that decides a window's result."""
    magicrc, tech = kit_files(kit)
    return digest(gds, magicrc, tech, version, script, RESULT_VERSION)


def read_magic_spice(path: Path) -> tuple[set, dict, dict]:
    """Return the nodes, ground capacitances and couplings (farads) of an ext2spice netlist.

    Couplings are keyed by the sorted node pair, and capacitors on the same
    pair or to the substrate are summed.
    """
    nodes, ground, coupling = set(), {}, {}
    for number, text in logical_lines(path):
        tokens = text.split()
        where = f"{path}:{number}"
        if not tokens:
            continue
        if tokens[0][0] not in "Cc" or len(tokens) != 4:
            raise FlowError(f"{where}: not a capacitor line: {text.strip()!r}")
        first, second = tokens[1], tokens[2]
        value = parse_value(tokens[3], where)
        if first == second:
            raise FlowError(f"{where}: capacitor from {first} to itself")
        nodes.update((first, second))
        if SUBSTRATE in (first, second):
            name = second if first == SUBSTRATE else first
            ground[name] = ground.get(name, 0.0) + value
        else:
            pair = tuple(sorted((first, second)))
            coupling[pair] = coupling.get(pair, 0.0) + value
    return nodes, ground, coupling


def read_ext(path: Path) -> str:
    """Return the extract style of a .ext file, and check its substrate node."""
    style = substrate = None
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if fields[:1] == ["style"] and len(fields) == 2:
            style = fields[1]
        elif fields[:1] == ["substrate"] and len(fields) > 1:
            substrate = fields[1].strip('"')
    if style is None:
        raise FlowError(f"{path} names no extract style")
    if substrate != SUBSTRATE:
        raise FlowError(f"{path} has substrate node {substrate}, expected {SUBSTRATE}")
    return style


def log_tail(log: Path, count: int = LOG_LINES) -> str:
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    return "\n".join("    " + line for line in lines[-count:])


def run_magic(magic: str, magicrc: Path, kit: Kit, work: Path, window: str, gds: Path) -> float:
    """Run Magic on one window in its work folder; return the wall time in seconds."""
    log = work / "magic.log"
    env = dict(os.environ, PDK_ROOT=str(kit.root), PDK=kit.name)
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc),
                                 "extract_window.tcl"], cwd=work, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    took = time.monotonic() - start
    if result.returncode != 0:
        raise FlowError(f"window {window}: Magic exited {result.returncode} on {gds}; "
                        f"see {log}, which ends:\n{log_tail(log)}")
    lines = log.read_text(errors="replace").splitlines()

    # Refuse a window that Magic moved onto its grid, since Magic would then
    # extract other shapes than the GDS holds
    snapped = [line.strip() for line in lines if "snapped to grid" in line]
    if snapped:
        raise FlowError(f"window {window}: Magic reported '{snapped[0]}' on {gds}, so it moved "
                        f"the window's shapes onto its internal grid; see {log}")
    errors = [line.strip() for line in lines if ERROR_LINE.match(line)]
    if errors:
        raise FlowError(f"window {window}: Magic reported '{errors[0]}' on {gds}; "
                        f"see {log}, which ends:\n{log_tail(log)}")
    return took


def check_nodes(spice: Path, names: list, nodes: set):
    """Fail unless the netlist's nodes are the window's conductors and the substrate."""
    missing = [name for name in names if name not in nodes]
    extra = sorted(nodes - set(names) - {SUBSTRATE})
    problems = []
    if missing:
        # ext2spice writes no line for a node without capacitance, so a
        # conductor that Magic found with none is listed here too
        problems.append(f"conductors that Magic did not report: {', '.join(missing)}")
    if extra:
        problems.append(f"nodes that are no conductor: {', '.join(extra)}")
    if problems:
        raise FlowError(f"Magic's connectivity differs from the cut in {spice}; "
                        f"{'; '.join(problems)}")


def csv_text(window: str, names: list, matrix: CapMatrix, version: str, style: str,
             digest: str) -> str:
    """Write every conductor's total, ground and couplings in femtofarads."""
    order = {name: number for number, name in enumerate(names)}
    lines = [f"# magic {version}", f"# style {style}", f"# window {window}",
             f"# inputs {digest}", HEADER]
    for name in names:
        lines.append(f"{name},total,,{matrix.total(name) * 1e15:.6f}")
        lines.append(f"{name},ground,{SUBSTRATE},{matrix.ground(name) * 1e15:.6f}")
        couplings = matrix.couplings(name)
        for other in sorted(couplings, key=order.get):
            lines.append(f"{name},coupling,{other},{couplings[other] * 1e15:.6f}")
    return "\n".join(lines) + "\n"


def sha256(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def finished(out: Path, window: str, digest: str) -> dict | None:
    """Return the meta of a window whose whole result was made from the same inputs."""
    table, netlist, meta = (out / f"{window}{suffix}" for suffix in (".csv", ".spice", ".json"))
    if not (table.is_file() and netlist.is_file() and meta.is_file()):
        return None
    data = table.read_bytes()
    if f"# inputs {digest}".encode() not in data.splitlines():
        return None
    try:
        record = json.loads(meta.read_text())
    except ValueError:
        return None
    # Check the files against the meta, so a damaged result is extracted again
    if (record.get("inputs") != digest or record.get("csv_sha256") != sha256(data)
            or record.get("spice_sha256") != sha256(netlist.read_bytes())):
        return None
    return record


def window_files(run: Path, window: str) -> tuple[Path, Path]:
    """Return the GDS and the JSON of a window, or stop with the one that is missing."""
    files = run / "win" / f"{window}.gds", run / "win" / f"{window}.json"
    for path in files:
        if not path.is_file():
            raise FlowError(f"window {window}: {path} is missing")
    return files


def extract_window(run: Path, window: str, kit: Kit, magic: str, version: str,
                   script: str) -> dict:
    """Extract one window, or skip it when its result is finished."""
    gds, meta = window_files(run, window)
    try:
        names = [conductor["name"] for conductor in json.loads(meta.read_text())["conductors"]]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"window {window}: cannot read the conductors of {meta}: {error}") from error
    if SUBSTRATE in names or len(set(names)) != len(names):
        raise FlowError(f"window {window}: {meta} names {SUBSTRATE} or a conductor twice")

    # Skip a window finished from the same inputs
    out = run / "magic"
    digest = input_digest(gds, kit, version, script)
    record = finished(out, window, digest)
    if record is not None:
        return {"id": window, "conductors": len(names), "time_s": record.get("time_s"),
                "skipped": True}

    # Record a window without conductors as such, since Magic finds nothing to extract in it
    (out / f"{window}.csv").unlink(missing_ok=True)
    if not names:
        netlist = f"* window {window} holds no conductor, so Magic was not run\n".encode()
        return write_result(out, window, names, CapMatrix([], np.zeros((0, 0))), netlist,
                            version, "none", digest, None)

    # Run Magic in a fresh work folder
    work = out / "work" / window
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "extract_window.tcl").write_text(
        f"set cell {{{window}}}\nset gds {{{gds.resolve()}}}\n\n{script}")
    magicrc, _ = kit_files(kit)
    took = run_magic(magic, magicrc, kit, work, window, gds)

    # Read the netlist and check its nodes
    log = work / "magic.log"
    spice, ext = work / f"{window}.spice", work / f"{window}.ext"
    for path, what in ((spice, "ext2spice wrote no netlist"), (ext, "Magic wrote no extraction")):
        if not path.is_file():
            raise FlowError(f"window {window}: {what} {path}; see {log}")
    try:
        style = read_ext(ext)
        nodes, ground, coupling = read_magic_spice(spice)
        check_nodes(spice, names, nodes)
        matrix = CapMatrix.from_parts(names, ground, coupling)
    except FlowError as error:
        raise FlowError(f"window {window}: {error}; see {log}") from error

    return write_result(out, window, names, matrix, spice.read_bytes(), version, style, digest,
                        round(took, 3))


def write_result(out: Path, window: str, names: list, matrix: CapMatrix, netlist: bytes,
                 version: str, style: str, digest: str, took) -> dict:
    """Write the netlist, the meta and the table last; return the window's record."""
    table = csv_text(window, names, matrix, version, style, digest).encode()
    write_atomic(out / f"{window}.spice", netlist)
    write_atomic(out / f"{window}.json", json.dumps({
        "id": window, "magic": version, "style": style, "conductors": len(names),
        "inputs": digest, "time_s": took, "spice_sha256": sha256(netlist),
        "csv_sha256": sha256(table)}, indent=1).encode() + b"\n")
    write_atomic(out / f"{window}.csv", table)
    return {"id": window, "conductors": len(names), "time_s": took, "skipped": False}


def window_ids(run: Path) -> list:
    windows = [window["id"] for window in read_windows(run)["windows"]]
    if len(set(windows)) != len(windows):
        raise FlowError(f"{run / 'windows.json'} lists a window twice")
    return windows


def extract_run(run: Path, kit: Kit, jobs: int = 0, magic: str = "magic", log=print) -> list:
    """Extract every window of a run, jobs Magic processes at once; return one record a window."""
    run = Path(run)
    windows = window_ids(run)
    for window in windows:
        window_files(run, window)
    version = magic_version(magic)
    script = SCRIPT.read_text()
    (run / "magic").mkdir(parents=True, exist_ok=True)
    stop = threading.Event()

    # Start no further window once one has failed
    def extract(window):
        if stop.is_set():
            return None
        try:
            return extract_window(run, window, kit, magic, version, script)
        except BaseException:
            stop.set()
            raise

    records = {}
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        for future in as_completed([pool.submit(extract, window) for window in windows]):
            record = future.result()
            if record is None:
                continue
            records[record["id"]] = record
            done = f"extract: [{len(records)}/{len(windows)}] {record['id']}"
            if record["skipped"]:
                log(f"{done} skipped, finished")
            elif record["time_s"] is None:
                log(f"{done}: no conductor, Magic not run")
            else:
                log(f"{done}: {record['conductors']} conductors, Magic {record['time_s']:.1f} s")
    return [records[window] for window in windows]
