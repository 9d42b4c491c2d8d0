"""Magic extraction tests"""

import csv
import json
import shutil
import time

import pytest

from farad_window import FlowError
from farad_window.kit import open_kit
from farad_window.extraction.magic import SUBSTRATE, extract_run, magic_version, read_magic_spice

MET1, MET2, MET3 = 68, 69, 70
LAYER_NAMES = {MET1: "met1", MET2: "met2", MET3: "met3"}
LENGTH = 20.0


@pytest.fixture(scope="module")
def kit():
    return open_kit()


def wire(name, layer, box):
    return {"name": name, "layer": layer, "box": box}


def write_window(run, window, wires, extra=(), labels=(), names=None):
    """Write one flat window GDS and its JSON, each wire labelled on its /5 datatype.

    Extra boxes go in without a label, and loose labels without a box. A list
    of names replaces the conductors of the JSON.
    """
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(window)
    for item in wires:
        left, bottom, right, top = item["box"]
        cell.shapes(layout.layer(item["layer"], 20)).insert(db.DBox(left, bottom, right, top))
        at = db.DVector((left + right) / 2, (bottom + top) / 2)
        cell.shapes(layout.layer(item["layer"], 5)).insert(db.DText(item["name"], db.DTrans(at)))
    for layer, box in extra:
        cell.shapes(layout.layer(layer, 20)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(layer, 5)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # Leave the time stamps out so that a copy of the run gives the same digest
    folder = run / "win"
    folder.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(folder / f"{window}.gds"), options)
    layers = {item["name"]: [LAYER_NAMES[item["layer"]]] for item in wires}
    names = names if names is not None else list(layers)
    conductors = [{"name": name, "layers": layers.get(name, ["met1"])} for name in names]
    (folder / f"{window}.json").write_text(json.dumps(
        {"id": window, "inputs": "test", "conductors": conductors}, indent=1))


def write_listing(run, windows):
    (run / "windows.json").write_text(json.dumps({"windows": [{"id": w} for w in windows]}))


def read_csv(path):
    """Return the comment lines and the rows of a result table."""
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    return comments, rows


def tech_coefficients(kit, variant):
    """Read the met1 area, perimeter and sidewall rules of one variant of the ngspice style."""
    tech = kit.root / kit.name / "libs.tech/magic" / f"{kit.name}.tech"
    found, active, inside = {}, set(), False
    for line in tech.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["style"] and len(fields) > 1:
            inside = fields[1] == "ngspice"
            active = {"*"}
        if not inside or not fields:
            continue
        if fields[0] == "variants":
            active = set(fields[1].split(","))
        elif ("*" in active or variant in active) and fields[1:3] == ["allm1", "metal1"]:
            if fields[0] in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
                assert fields[0] not in found, f"{fields[0]} twice for variant {variant}"
                found[fields[0]] = [float(value) for value in fields[3:]]
    print(f"magic: {tech.name} variant {variant}: {found}")
    return found


# Three parallel met1 wires of unequal width and spacing, and an isolated
# rectangle more than the 8 um side and fringe halo away from them
HAND = [
    wire("zeta", MET1, (30.0, 40.0, 30.0 + LENGTH, 41.2)),
    wire("alpha", MET1, (30.0, 41.6, 30.0 + LENGTH, 42.1)),
    wire("beta", MET1, (30.0, 38.5, 30.0 + LENGTH, 39.3)),
    wire("mid", MET1, (4.0, 4.0, 16.0, 7.0)),
]
SPACING = {("alpha", "zeta"): 0.4, ("beta", "zeta"): 0.7}


@pytest.mark.parametrize("order", [["zeta", "mid", "beta", "alpha"],
                                   ["alpha", "beta", "mid", "zeta"]])
def test_hand_calculation_and_order(kit, tmp_path, order):
    run = tmp_path / "run"
    write_window(run, "hand", HAND, names=order)
    write_listing(run, ["hand"])
    records = extract_run(run, kit, jobs=1)
    assert [record["id"] for record in records] == ["hand"] and not records[0]["skipped"]
    comments, rows = read_csv(run / "magic/hand.csv")
    print("magic: " + " | ".join(comments))
    style = comments[1].split()[-1]
    assert comments[0] == f"# magic {magic_version()}"
    assert style == "ngspice()"
    assert comments[2] == "# window hand"
    value = {(row["conductor"], row["kind"], row["other"]): float(row["cap_fF"]) for row in rows}

    # Check the rows follow the JSON order, then total, ground and coupling
    assert [row["conductor"] for row in rows] == sorted(
        [row["conductor"] for row in rows], key=order.index)
    for name in order:
        kinds = [row["kind"] for row in rows if row["conductor"] == name]
        others = [row["other"] for row in rows if row["conductor"] == name and row["kind"] == "coupling"]
        assert kinds[:2] == ["total", "ground"] and set(kinds[2:]) <= {"coupling"}
        assert others == sorted(others, key=order.index)
    zeta_others = [row["other"] for row in rows if row["conductor"] == "zeta" and row["kind"] == "coupling"]
    assert zeta_others == sorted(["alpha", "beta"], key=order.index)

    # Compare the isolated rectangle with area x areacap + perimeter x perimeter cap
    rules = tech_coefficients(kit, style[len("ngspice"):])
    area_cap, = rules["defaultareacap"]
    perimeter_cap, = rules["defaultperimeter"]
    sidewall_cap, offset = rules["defaultsidewall"]
    hand = (12.0 * 3.0 * area_cap + 2 * (12.0 + 3.0) * perimeter_cap) / 1000
    measured = value[("mid", "ground", SUBSTRATE)]
    print(f"magic: mid ground hand {hand:.6f} fF, Magic {measured:.6f} fF")
    assert measured == pytest.approx(hand, rel=1e-4)
    assert value[("mid", "total", "")] == pytest.approx(measured, abs=2e-6)
    assert not [key for key in value if "mid" in key and key[1] == "coupling"]

    # Compare each coupling with Magic's sidewall rule, C = cap x length / (spacing + offset)
    # in aF with lengths in um, once for each facing pair of edges (Magic 8.3 extSideCommon)
    for (first, second), spacing in SPACING.items():
        sidewall = sidewall_cap * LENGTH / (spacing + offset) / 1000
        print(f"magic: {first}-{second} at {spacing} um hand {sidewall:.6f} fF, "
              f"Magic {value[(first, 'coupling', second)]:.6f} fF")
        assert value[(first, "coupling", second)] == pytest.approx(sidewall, rel=1e-4)
        assert value[(second, "coupling", first)] == value[(first, "coupling", second)]
    assert ("alpha", "coupling", "beta") not in value

    # Check total = ground + couplings in the table and against the netlist read directly
    nodes, ground, coupling = read_magic_spice(run / "magic/hand.spice")
    assert nodes == {"zeta", "alpha", "beta", "mid", SUBSTRATE}
    for name in order:
        couplings = sum(v for (n, kind, _), v in value.items() if n == name and kind == "coupling")
        total = value[(name, "total", "")]
        netlist = ground[name] + sum(v for pair, v in coupling.items() if name in pair)
        print(f"magic: {name} total {total:.6f} fF, ground {value[(name, 'ground', SUBSTRATE)]:.6f}"
              f" fF, couplings {couplings:.6f} fF")
        assert total == pytest.approx(value[(name, "ground", SUBSTRATE)] + couplings, abs=5e-6)
        assert total == pytest.approx(netlist * 1e15, abs=2e-6)

    # Check a wire's ground lies between its area part and its isolated value
    for name, width in (("zeta", 1.2), ("alpha", 0.5), ("beta", 0.8)):
        area_part = LENGTH * width * area_cap / 1000
        isolated = area_part + 2 * (LENGTH + width) * perimeter_cap / 1000
        assert area_part < value[(name, "ground", SUBSTRATE)] < isolated

    meta = json.loads((run / "magic/hand.json").read_text())
    print(f"magic: meta {meta}")
    assert meta["style"] == style and meta["conductors"] == 4 and meta["time_s"] > 0


GOOD_NETLIST = """\
* NGSPICE file created from w.ext - technology: sky130A

C0 b a 1.5f
C1 a b 0.25f
C2 a VSUBS 2f $ **FLOATING
C3 VSUBS a 0.5f
C4 b VSUBS 0.003p
"""

BAD_NETLISTS = {
    "no_value": ("* x\nC0 a VSUBS 1f\nC1 a b\n", 3, "not a capacitor line"),
    "extra_field": ("C0 a VSUBS 1f\n\nC1 a b 1f 2f\n", 3, "not a capacitor line"),
    "resistor": ("C0 a VSUBS 1f\nR1 a b 10\n", 2, "not a capacitor line"),
    "garbled_value": ("C0 a VSUBS 1f\nC1 a b 1..2f\n", 2, "cannot read the value"),
    "unknown_unit": ("C0 a VSUBS 1f\nC1 a b 3.2q\n", 2, "unknown unit"),
    "to_itself": ("C0 a a 1f\n", 1, "to itself"),
}


def test_netlist_sums_pairs_in_both_orders(tmp_path):
    path = tmp_path / "good.spice"
    path.write_text(GOOD_NETLIST)
    nodes, ground, coupling = read_magic_spice(path)
    print(f"magic: {nodes}, {ground}, {coupling}")
    assert nodes == {"a", "b", SUBSTRATE}
    assert coupling == {("a", "b"): pytest.approx(1.75e-15, rel=1e-12, abs=0)}
    assert ground == {"a": pytest.approx(2.5e-15, rel=1e-12, abs=0), "b": pytest.approx(3e-15, rel=1e-12, abs=0)}


@pytest.mark.parametrize("case", sorted(BAD_NETLISTS))
def test_bad_netlist_names_file_and_line(tmp_path, case):
    text, line, message = BAD_NETLISTS[case]
    path = tmp_path / f"{case}.spice"
    path.write_text(text)
    with pytest.raises(FlowError) as caught:
        read_magic_spice(path)
    print(f"magic: {case} -> {caught.value}")
    assert f"{path}:{line}:" in str(caught.value)
    assert message in str(caught.value)


@pytest.mark.parametrize("missing", ["gds", "json"])
def test_missing_window_file_fails(kit, tmp_path, missing):
    run = tmp_path / "run"
    write_window(run, "present", [wire("a", MET1, (1, 1, 5, 2))])
    write_window(run, "absent", [wire("a", MET1, (1, 1, 5, 2))])
    (run / "win" / f"absent.{missing}").unlink()
    write_listing(run, ["present", "absent"])
    with pytest.raises(FlowError) as caught:
        extract_run(run, kit)
    print(f"magic: missing {missing} -> {caught.value}")
    assert str(run / "win" / f"absent.{missing}") in str(caught.value)
    assert "window absent" in str(caught.value)
    assert not (run / "magic/present.csv").exists()


def test_magic_not_on_path_fails(kit, tmp_path):
    run = tmp_path / "run"
    write_window(run, "one", [wire("a", MET1, (1, 1, 5, 2))])
    write_listing(run, ["one"])
    with pytest.raises(FlowError) as caught:
        extract_run(run, kit, magic=str(tmp_path / "no_such_magic"))
    print(f"magic: {caught.value}")
    assert "not on PATH" in str(caught.value)


def fake_magic(tmp_path, body):
    path = tmp_path / "fake_magic"
    real = shutil.which("magic")
    path.write_text(f"#!/bin/sh\n{body.replace('REAL', real)}\n")
    path.chmod(0o755)
    return str(path)


# Map each fake Magic run to what the error must say
FAKE_RUNS = {
    "exit_code": ('echo "fake magic: cannot read the window"\nexit 3',
                  ["exited 3", "fake magic: cannot read the window"]),
    "error_in_log": ('echo "Error while reading cell \\"one\\" (byte position 4)"\nexit 0',
                     ["Magic reported 'Error while reading cell"]),
    "no_netlist": ('echo "exttospice finished."\nexit 0', ["ext2spice wrote no netlist"]),
}


@pytest.mark.parametrize("case", sorted(FAKE_RUNS))
def test_failed_magic_names_window_and_log(kit, tmp_path, case):
    run = tmp_path / "run"
    write_window(run, "one", [wire("a", MET1, (1, 1, 5, 2))])
    write_listing(run, ["one"])
    body, expected = FAKE_RUNS[case]
    magic = fake_magic(tmp_path, f'if [ "$1" = --version ]; then exec REAL --version; fi\n{body}')
    with pytest.raises(FlowError) as caught:
        extract_run(run, kit, magic=magic)
    print(f"magic: {case} -> {caught.value}")
    message = str(caught.value)
    assert "window one" in message
    assert str(run / "magic/work/one/magic.log") in message
    for text in expected:
        assert text in message
    assert not (run / "magic/one.csv").exists()


def test_window_off_magic_grid_fails(kit, tmp_path):
    # Put one edge 2 nm off the 5 nm grid of the kit
    run = tmp_path / "run"
    write_window(run, "one", [wire("a", MET1, (1.0, 1.0, 5.002, 2.0))])
    write_listing(run, ["one"])
    with pytest.raises(FlowError) as caught:
        extract_run(run, kit)
    print(f"magic: off grid -> {caught.value}")
    assert "window one" in str(caught.value) and "snapped to grid" in str(caught.value)
    assert str(run / "magic/work/one/magic.log") in str(caught.value)
    assert not (run / "magic/one.csv").exists()


@pytest.mark.parametrize("case", ["garbage", "other_cell"])
def test_unreadable_window_fails_with_magic_log(kit, tmp_path, case):
    run = tmp_path / "run"
    write_window(run, "other" if case == "other_cell" else "one", [wire("a", MET1, (1, 1, 5, 2))])
    gds = run / "win/one.gds"
    if case == "garbage":
        gds.write_bytes(bytes(range(7, 250)))
    else:
        (run / "win/other.gds").rename(gds)
        (run / "win/other.json").rename(run / "win/one.json")
    write_listing(run, ["one"])
    with pytest.raises(FlowError) as caught:
        extract_run(run, kit)
    print(f"magic: {case} -> {caught.value}")
    message = str(caught.value)
    assert "window one" in message and str(gds) in message
    assert str(run / "magic/work/one/magic.log") in message
    assert "extract_window: error: no cell one" in message
    assert not (run / "magic/one.csv").exists()


def resume_windows(run):
    write_window(run, "first", [wire("p", MET1, (1, 1, 9, 1.5)), wire("q", MET1, (1, 2, 9, 3))])
    write_window(run, "second", [wire("r", MET2, (2, 2, 6, 2.4)), wire("s", MET1, (2, 1, 6, 1.8))])
    write_window(run, "third", [wire("t", MET3, (1, 1, 3, 4))])
    write_listing(run, ["first", "second", "third"])


def compare_results(clean, other):
    for window in ("first", "second", "third"):
        for suffix in (".spice", ".csv"):
            assert (clean / "magic" / f"{window}{suffix}").read_bytes() == \
                (other / "magic" / f"{window}{suffix}").read_bytes(), f"{window}{suffix} differs"


def test_interrupted_extract_resumes_to_identical_files(kit, tmp_path):
    clean, resumed = tmp_path / "clean", tmp_path / "resumed"
    resume_windows(clean)
    shutil.copytree(clean, resumed)
    start = time.monotonic()
    lines = []
    records = extract_run(clean, kit, jobs=3, log=lines.append)
    print("\n".join(lines))
    assert [record["id"] for record in records] == ["first", "second", "third"]
    assert not any(record["skipped"] for record in records)

    # Stop the second window with a Magic that fails there
    magic = fake_magic(tmp_path, 'if [ "$(basename "$PWD")" = second ]; then\n'
                                 '    echo "fake magic: stopped"; exit 9\nfi\nexec REAL "$@"')
    with pytest.raises(FlowError) as caught:
        extract_run(resumed, kit, jobs=1, magic=magic, log=print)
    print(f"magic: interrupted -> {str(caught.value).splitlines()[0]}")
    assert "window second" in str(caught.value)
    assert [path.name for path in sorted((resumed / "magic").glob("*.csv"))] == ["first.csv"]

    # Resume and skip the finished window
    lines = []
    records = extract_run(resumed, kit, jobs=2, log=lines.append)
    print("\n".join(lines))
    assert [record["skipped"] for record in records] == [True, False, False]
    assert "extract: [1/3] first skipped, finished" in lines
    compare_results(clean, resumed)

    # Damage one finished table and extract only that window again
    table = resumed / "magic/third.csv"
    table.write_bytes(table.read_bytes()[:-20])
    lines = []
    records = extract_run(resumed, kit, jobs=2, log=lines.append)
    print("\n".join(lines))
    assert [record["skipped"] for record in records] == [True, True, False]
    compare_results(clean, resumed)
    print(f"magic: resume test took {time.monotonic() - start:.1f} s")


@pytest.mark.parametrize("case", ["unlabelled_piece", "two_labels_one_piece"])
def test_node_that_is_no_conductor_fails(kit, tmp_path, case):
    run = tmp_path / "run"
    if case == "unlabelled_piece":
        write_window(run, "odd", [wire("a", MET1, (1, 1, 5, 2))], extra=[(MET2, (1, 5, 5, 5.5))])
        expected = ["nodes that are no conductor: m2_"]
    else:
        write_window(run, "odd", [wire("a", MET1, (1, 1, 5, 2))], labels=[(MET1, "b", 4.5, 1.5)],
                     names=["a", "b"])
        expected = ["did not report: b"]
    write_listing(run, ["odd"])
    with pytest.raises(FlowError) as caught:
        extract_run(run, kit)
    print(f"magic: {case} -> {caught.value}")
    for text in expected:
        assert text in str(caught.value)
    assert "window odd" in str(caught.value)
    assert not (run / "magic/odd.csv").exists()


def test_window_without_conductors_is_recorded_without_magic(kit, tmp_path):
    run = tmp_path / "run"
    write_window(run, "empty", [])
    write_listing(run, ["empty"])
    magic = fake_magic(tmp_path, 'if [ "$1" = --version ]; then exec REAL --version; fi\n'
                                 'echo "fake magic: must not run"\nexit 3')
    records = extract_run(run, kit, magic=magic)
    print(f"magic: empty window -> {records}")
    assert records == [{"id": "empty", "conductors": 0, "time_s": None, "skipped": False}]
    comments, rows = read_csv(run / "magic/empty.csv")
    assert rows == [] and "# window empty" in comments
    assert "no conductor" in (run / "magic/empty.spice").read_text()
    assert extract_run(run, kit, magic=magic)[0]["skipped"]
