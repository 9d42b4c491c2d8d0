"""Word-line nets against sheet resistance and windows"""

import argparse
import csv
import json
import re
import shutil
import sys
import tempfile
from pathlib import Path

from farad_window import FlowError
from farad_window.extraction.magic import kit_files
from farad_window.kit import MACRO, open_kit
from farad_window.timing import nets
from farad_window.timing.band import legal_name

ARRAY = MACRO + "_replica_bitcell_array"     # the bit cells with their replica and dummy columns
STYLE, VARIANT = "ngspice", "()"              # Magic's default extraction style, the one the runs report
EDGE = 1.0      # um a word line keeps from its window's bottom and top, so its neighbours lie inside
WORD_LINE = re.compile(r"^wl_([01])_\d+$")
CLASSES = (
    ("word lines", re.compile(r"^wl_")),
    ("bit lines", re.compile(r"^(rbl_)?b[lr]_")),
    ("vssd1", re.compile(r"^vssd1(_\d+)?$")),
    ("vccd1", re.compile(r"^vccd1(_\d+)?$")),
    ("cell nodes", re.compile(r"^(unnamed|n\d+(_\d+)?)$")),
    ("substrate", re.compile(r"^(substrate|VSUBS)$")),
)


def log(text: str) -> None:
    print(f"nets_hand_check: {text}", file=sys.stderr, flush=True)


# Arithmetic

def squares(boxes: list, start: float, stop: float) -> tuple[float, list]:
    """Count the squares of a strip along x from start to stop: length over width, piece by piece.

    Boxes are (left, bottom, right, top) in um. A piece runs between two neighbouring box edges in x, and its
    width is the length in y that the boxes covering it hold together. Return the squares and the pieces as
    (left, right, width).
    """
    cuts = sorted({start, stop} | {edge for box in boxes for edge in (box[0], box[2]) if start < edge < stop})
    total, pieces = 0.0, []
    for left, right in zip(cuts, cuts[1:]):
        spans = sorted((box[1], box[3]) for box in boxes if box[0] <= left and box[2] >= right)
        if not spans:
            raise FlowError(f"the strip has a gap from x = {left:.3f} to {right:.3f} um")

        # Join the overlapping spans in y
        width, low, high = 0.0, spans[0][0], spans[0][1]
        for bottom, top in spans[1:]:
            if bottom > high:
                width += high - low
                low = bottom
            high = max(high, top)
        width += high - low
        total += (right - left) / width
        pieces.append((left, right, width))
    return total, pieces


def scaled(samples: list, length: float) -> tuple[float, float]:
    """Return the capacitance per length of (capacitance, length) samples taken together, and that value
    over a net of the given length."""
    lengths = sum(sample_length for _, sample_length in samples)
    if not lengths > 0:
        raise FlowError("no window length to scale by")
    per_length = sum(capacitance for capacitance, _ in samples) / lengths
    return per_length, per_length * length


def on_boxes(place: tuple, boxes: list) -> bool:
    x, y = place
    return any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in boxes)


def other_class(name: str) -> str:
    for label, pattern in CLASSES:
        if pattern.match(name):
            return label
    return "other"


# Kit and run files

def sheet_resistance(tech: Path, plane: str = "metal2") -> tuple[float, int, str]:
    """Return ohms per square of a metal plane from the extract section of a Magic tech file, for the style
    and variant the runs use, with the line number and text it came from."""
    section, style, active = False, None, set()
    for number, line in enumerate(tech.read_text(errors="replace").splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue
        if not section:
            section = tokens == ["extract"]
            continue
        if tokens == ["end"]:
            break
        if tokens[0] == "style":
            style = tokens[1]
            active = set(tokens[3].split(",")) if len(tokens) > 3 and tokens[2] == "variants" else {"()"}
        elif tokens[0] == "variants":
            active = {"*"} if tokens[1] == "*" else set(tokens[1].split(","))
        elif (tokens[0] == "resist" and len(tokens) >= 3 and style == STYLE and ("*" in active or VARIANT in active)
              and tokens[1].split("/")[-1] == plane):
            return float(tokens[2]) / 1000, number, line.strip()
    raise FlowError(f"{tech}: no resist line for {plane} in extract style {STYLE}{VARIANT}")


def read_json(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def read_magic_csv(path: Path) -> list:
    """Return the rows of a window's Magic capacitance table as (conductor, kind, other, fF)."""
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = []
    for row in csv.DictReader(lines):
        rows.append((row["conductor"], row["kind"], row["other"], float(row["cap_fF"])))
    return rows


# Geometry

def macro_met2(kit, run: Path, net: str) -> dict:
    """Return the net's met2 as boxes (um), its length in x inside the array, the array's box, and the layers
    and x range of the net's wiring outside the array."""
    import klayout.db as db

    from farad_window.extraction.windows import macro_netlist, read_macro
    from farad_window.timing.band import find_net, net_shapes

    layout, top = read_macro(kit)
    dbu = layout.dbu

    # Read the connectivity from a copy of the run's cache, so the run folder is never written
    with tempfile.TemporaryDirectory() as folder:
        for name in ("macro.l2n", "macro.l2n.json"):
            shutil.copy2(run / name, Path(folder) / name)
        l2n = macro_netlist(layout, top, Path(folder), kit.macro_gds, log)
        found, placement = find_net(l2n, net)
        shapes = net_shapes(l2n, found, placement, dbu)
    if "met2" not in shapes:
        raise FlowError(f"net {net} has no met2 in the macro")
    met2 = shapes["met2"].merged()

    # Find the array's box
    array = layout.cell(ARRAY)
    if array is None:
        raise FlowError(f"the macro has no cell {ARRAY}")
    iterator = db.RecursiveInstanceIterator(layout, top)
    iterator.targeted = True
    iterator.targets = [array.cell_index()]
    if iterator.at_end():
        raise FlowError(f"{ARRAY} is not placed in {MACRO}")
    box = array.dbbox().transformed(iterator.dtrans() * iterator.inst_dtrans())
    area = db.Region(box.to_itype(dbu))
    inside = met2 & area
    length = inside.bbox().width() * dbu if not inside.is_empty() else 0.0

    # Note what of the net lies outside the array
    outside = {name: region - area for name, region in shapes.items() if name in ("li1", "met1", "met2")}
    outside = {name: region for name, region in outside.items() if not region.is_empty()}
    reach = db.Box()
    for region in outside.values():
        reach += region.bbox()
    beyond = (sorted(outside), reach.left * dbu, reach.right * dbu) if outside else ([], 0.0, 0.0)

    boxes = [(piece.left * dbu, piece.bottom * dbu, piece.right * dbu, piece.top * dbu)
             for piece in (polygon.bbox() for polygon in met2.decompose_trapezoids_to_region().each())]
    return {"boxes": boxes, "length": length, "array": (box.left, box.bottom, box.right, box.top),
            "beyond": beyond}


# Resistance

def met2_run(record: dict, res_ext: nets.ResExt, boxes: list) -> tuple[str, str]:
    """Return the network's nodes at the two ends of the met2 run, the driver's end first: of the nodes on the
    net's met2 that are no device terminal, the ones with the least and the greatest x."""
    label, places = record["label"], res_ext.places
    terminals = {pin["node"] for pin in record["pins"]}
    candidates = [node for node, place in places.items()
                  if node not in terminals and nets.on_net(node, label) and on_boxes(place, boxes)]
    if not candidates:
        raise FlowError(f"net {record['net']}: no network node lies on its met2")
    left = min(candidates, key=lambda node: (places[node][0], node != label, node))
    right = max(candidates, key=lambda node: (places[node][0], node == label, node))

    # Put the end nearer the driver first
    drivers = [places[pin["node"]][0] for pin in record["pins"] if pin["role"] == "driver"]
    if not drivers:
        raise FlowError(f"net {record['net']} has no driver pin")
    middle = sum(drivers) / len(drivers)
    return (left, right) if abs(middle - places[left][0]) <= abs(middle - places[right][0]) else (right, left)


def resistance(run: Path, record: dict, boxes: list, tech: Path) -> list:
    """Return the report lines of the resistance check, on the network that the nets step wrote."""
    name = legal_name(record["net"])
    res_ext = nets.read_res_ext(run / "nets/work" / name / "rc/band.res.ext")
    resistors = nets.read_netlist(run / "nets" / f"{name}.spice").resistors
    if len(resistors) != record["resistors"]:
        raise FlowError(f"{run / 'nets' / (name + '.spice')} holds {len(resistors)} resistors, "
                        f"{name}.json {record['resistors']}")
    drivers = [pin["node"] for pin in record["pins"] if pin["role"] == "driver"]
    sinks = [pin["node"] for pin in record["pins"] if pin["role"] == "sink"]

    # Measure the network between the run's ends
    near, far = met2_run(record, res_ext, boxes)
    whole, _ = nets.far_resistance(resistors, drivers, [far])
    stub, _ = nets.far_resistance(resistors, drivers, [near])
    run_ohms, _ = nets.far_resistance(resistors, [near], [far])
    (x_near, y_near), (x_far, y_far) = res_ext.places[near], res_ext.places[far]

    # Count the drawn squares between them
    ohms_per_square, number, text = sheet_resistance(tech)
    count, pieces = squares(boxes, min(x_near, x_far), max(x_near, x_far))
    sheet = ohms_per_square * count
    widths = sorted({round(width, 3) for _, _, width in pieces})
    by_width = {width: sum(right - left for left, right, piece_width in pieces if round(piece_width, 3) == width)
                for width in widths}
    sink_ohms = sorted(nets.far_resistance(resistors, drivers, [sink])[0] for sink in sinks)
    loops = len(resistors) - len({node for first, second, _ in resistors for node in (first, second)}) + 1
    dropped = "; ".join(f"{hub['dropped']} resistors from {hub['hub']} dropped as duplicate paths, up to "
                        f"{hub['worst_mismatch']:.1%} off the path that replaces them"
                        for hub in record.get("duplicate_paths", [])) or "none dropped"

    return ["Resistance",
            f"  sheet resistance      {ohms_per_square:.3f} ohm/sq, {tech.name} line {number}: "
            f"{' '.join(text.split())}",
            f"  met2 run              {near} at ({x_near:.3f}, {y_near:.3f}) um to {far} at ({x_far:.3f}, "
            f"{y_far:.3f}) um; the drawn met2 spans x = {min(box[0] for box in boxes):.3f} to "
            f"{max(box[2] for box in boxes):.3f} um",
            f"  drawn met2            {abs(x_far - x_near):.3f} um in {len(pieces)} pieces: "
            + ", ".join(f"{length:.3f} um at {width:.3f} um wide" for width, length in by_width.items()),
            f"  squares               {count:.1f}",
            f"  from sheet resistance {sheet:.2f} ohm",
            f"  network, met2 run     {run_ohms:.2f} ohm, {(run_ohms - sheet) / sheet:+.1%} against the sheet "
            f"estimate",
            f"  network, driver stub  {stub:.2f} ohm, driver terminals joined to {near}: contacts, li1, mcon, met1, "
            f"via and the met2 jog, kept out of the comparison",
            f"  network, pin to far   {whole:.2f} ohm (stub plus met2 run {stub + run_ohms:.2f} ohm)",
            f"  sinks                 {len(sinks)}, {sink_ohms[0]:.1f} to {sink_ohms[-1]:.1f} ohm from the pin "
            f"(far_ohms {record['far_ohms']:.1f})",
            f"  network shape         {record['resistors']} of the {record.get('resistors_written', '?')} resistors "
            f"that extresist wrote, {loops} loops; {dropped}"]


# Capacitance

def window_samples(run: Path, port: str) -> list:
    """Return the crossing word lines of the port in the array's windows, each with its window, length and
    Magic's capacitance by class."""
    plan = read_json(run / "windows.json")
    found = []
    for window in plan["windows"]:
        if window["region"] != "array":
            continue
        manifest_path = run / "win" / f"{window['id']}.json"
        table = run / "magic" / f"{window['id']}.csv"
        if not (manifest_path.is_file() and table.is_file()):
            continue
        side = window["side"]
        rows = None
        for conductor in read_json(manifest_path)["conductors"]:
            match = WORD_LINE.match(conductor["name"])
            left, bottom, right, top = conductor["bbox"]
            crossing = left <= 0.0 and right >= side
            inside = bottom >= EDGE and top <= side - EDGE
            if not (match and match.group(1) == port and crossing and inside):
                continue
            rows = rows if rows is not None else read_magic_csv(table)
            parts = {}
            total = None
            for name, kind, other, value in rows:
                if name != conductor["name"]:
                    continue
                if kind == "total":
                    total = value
                elif kind == "ground":
                    parts["substrate"] = parts.get("substrate", 0.0) + value
                elif kind == "coupling":
                    key = other_class(other)
                    parts[key] = parts.get(key, 0.0) + value
            if total is None:
                raise FlowError(f"{table} has no total for {conductor['name']}")
            parts["other"] = parts.get("other", 0.0) + total - sum(parts.values())
            found.append({"window": window["id"], "size": window["size"], "conductor": conductor["name"],
                          "length": right - left, "total": total, "parts": parts})
    return found


def capacitance(run: Path, record: dict, geometry: dict) -> list:
    """Return the report lines of the capacitance check."""
    port = WORD_LINE.match(record["net"]).group(1)
    samples = window_samples(run, port)
    if not samples:
        raise FlowError(f"no array window of {run} holds a crossing word line of port {port}")
    length, array_box = geometry["length"], geometry["array"]
    lines = ["Capacitance",
             f"  windows               array windows, crossing wl_{port}_N kept {EDGE:g} um or more from the "
             f"window's bottom and top"]
    for window in dict.fromkeys(sample["window"] for sample in samples):
        rows = [sample for sample in samples if sample["window"] == window]
        per_length, _ = scaled([(row["total"], row["length"]) for row in rows], 0.0)
        count = f"{len(rows):>2} line{'s' if len(rows) > 1 else ' '}"
        lines.append(f"    {window:<11} {rows[0]['size']:<6} {count} x {rows[0]['length']:>4g} um  "
                     f"{per_length:.5f} fF/um")
    per_length, estimate = scaled([(sample["total"], sample["length"]) for sample in samples], length)
    c_only = record["c_only_fF"]
    layers, left, right = geometry["beyond"]
    lines += [f"  all windows           {len(samples)} lines, {per_length:.5f} fF/um",
              f"  met2 in the array     {length:.3f} um, in {ARRAY} (x {array_box[0]:.3f} to "
              f"{array_box[2]:.3f} um)",
              f"  window estimate       {estimate:.3f} fF",
              f"  nets C-only total     {c_only:.3f} fF, {(c_only - estimate) / estimate:+.1%} against the window "
              f"estimate ({c_only - estimate:+.3f} fF)"]
    if layers:
        lines.append(f"  outside the array     {', '.join(layers)} from x {left:.3f} to {right:.3f} um, in the "
                     f"C-only total only")

    # Compare class by class
    net_parts = {}
    for capacitor in record["capacitors"]:
        key = other_class(capacitor["other"])
        net_parts[key] = net_parts.get(key, 0.0) + capacitor["fF"]
    lines.append(f"  {'by other net':<21} {'net fF':>8} {'window fF':>10} {'net - window':>13}")
    for key in [label for label, _ in CLASSES] + ["other"]:
        _, window_part = scaled([(sample["parts"].get(key, 0.0), sample["length"]) for sample in samples], length)
        net_part = net_parts.get(key, 0.0)
        if abs(net_part) >= 5e-4 or abs(window_part) >= 5e-4:
            lines.append(f"    {key:<19} {net_part:>8.3f} {window_part:>10.3f} {net_part - window_part:>+13.3f}")
    lines += [f"  not seen by a window  {c_only - estimate:+.3f} fF in all, by other net as above; NET.json and the "
              f"C-only netlist carry",
              "                        no layers, so poly and diffusion cannot be split from li1 to met2 within one "
              "class"]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder with a finished nets step and windows")
    parser.add_argument("--net", default="wl_0_60", help="word line to check (default wl_0_60)")
    args = parser.parse_args(argv)
    try:
        if not WORD_LINE.match(args.net):
            raise FlowError(f"{args.net} is no word line (wl_0_R or wl_1_R)")
        run = args.run
        record = read_json(run / "nets" / f"{legal_name(args.net)}.json")
        kit = open_kit()
        _, tech = kit_files(kit)

        log(f"reading the macro and the drawn met2 of {args.net}")
        geometry = macro_met2(kit, run, args.net)
        log("measuring the network")
        lines = [f"{args.net} in {run}", ""] + resistance(run, record, geometry["boxes"], tech)
        log("reading the windows")
        lines += [""] + capacitance(run, record, geometry)
    except FlowError as error:
        print(f"nets_hand_check: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
