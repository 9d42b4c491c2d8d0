"""Predecoder mapping onto the driver libraries"""

import json
import os
import subprocess
import time
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "map" / "predecode2x4.v"
TOP = "predecode2x4"
CORNERS = ["tt", "ss", "ff"]
CELLS = {"pinv_dec_0", "openram_dp_nand2_dec", "wordline_driver"}
OUTPUTS = ["out_0", "out_1", "out_2", "out_3"]
TIMEOUT = 120

# ABC's default &nf mapper crashes on a library without a buffer cell, and
# these libraries have none, so the classic mapper is used instead.
ABC_SCRIPT = "strash\ndc2\nmap\n"


def library(corner):
    path = ROOT / "lib" / f"sram_drivers_{corner}.lib"
    assert path.is_file(), f"missing library {path}"
    return path


def yosys(folder, name, commands):
    script = folder / f"{name}.ys"
    log = folder / f"{name}.log"
    script.write_text("\n".join(commands) + "\n")

    # Keep TMPDIR short because abc hangs under a long temporary path.
    environment = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)],
                                cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"yosys {name} timed out after {TIMEOUT} s\n{tail(log)}")
    if result.returncode != 0:
        pytest.fail(f"yosys {name} exited with {result.returncode}\n"
                    f"{tail(log)}\n{result.stderr[-2000:]}")
    return time.monotonic() - start


def tail(log, lines=30):
    if not log.is_file():
        return "(no log)"
    return "\n".join(log.read_text(errors="replace").splitlines()[-lines:])


def map_corner(corner, folder):
    lib = library(corner)
    (folder / "map.abc").write_text(ABC_SCRIPT)
    seconds = yosys(folder, "map", [
        f"read_verilog {CASE}",
        f"read_liberty -lib {lib}",
        f"synth -top {TOP} -flatten",
        f"abc -liberty {lib} -script map.abc",
        "opt_clean",
        f"stat -liberty {lib}",
        "write_verilog -noattr out.v",
        "write_json out.json",
    ])
    module = json.loads((folder / "out.json").read_text())["modules"][TOP]
    counts = Counter(cell["type"] for cell in module["cells"].values())
    listing = ", ".join(f"{count} {name}" for name, count in sorted(counts.items()))
    print(f"\n{corner}: mapped in {seconds:.2f} s to {listing}")
    return folder, lib, module, counts


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    runs = {}

    def run(corner):
        if corner not in runs:
            runs[corner] = map_corner(corner, tmp_path_factory.mktemp(f"map_{corner}"))
        return runs[corner]

    return run


@pytest.mark.parametrize("corner", CORNERS)
def test_only_library_cells(mapped, corner):
    _, _, _, counts = mapped(corner)
    assert sum(counts.values()) > 0, "no cell was mapped"
    foreign = sorted(set(counts) - CELLS)
    assert not foreign, f"cells outside the library: {foreign}"


@pytest.mark.parametrize("corner", CORNERS)
def test_ports(mapped, corner):
    _, _, module, _ = mapped(corner)
    outputs = {name: len(port["bits"]) for name, port in module["ports"].items()
               if port["direction"] == "output"}
    assert outputs == dict.fromkeys(OUTPUTS, 1)


@pytest.mark.parametrize("corner", CORNERS)
def test_mapped_function(mapped, corner):
    folder, lib, _, _ = mapped(corner)

    # Prove the netlist against the source over every input vector.
    # Reading the library without -lib gives each cell its function.
    yosys(folder, "prove", [
        f"read_verilog {CASE}",
        "proc",
        f"rename {TOP} gold",
        f"read_liberty {lib}",
        "read_verilog out.v",
        f"rename {TOP} gate",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts miter",
    ])
    print(f"\n{corner}: mapped netlist equals {TOP}")
