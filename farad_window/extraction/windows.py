"""Windows cut from the macro"""

import json
import math
import random
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .. import FlowError
from ..kit import MACRO, Kit
from ..runs import CLASSES, REGIONS, digest, read_study, read_windows, write_atomic

# Bump when the cut's output changes for the same inputs, so finished windows are cut again
CUT_VERSION = 5


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple
    label: tuple | None = None
    width: float = 0.0              # minimum width, um
    core_width: float | None = None  # minimum width inside areaid.ce
    below: str | None = None        # cuts: the conductors they join
    above: str | None = None


CONDUCTORS = (
    Layer("li1", (67, 20), (67, 5), 0.17, 0.14),
    Layer("met1", (68, 20), (68, 5), 0.14),
    Layer("met2", (69, 20), (69, 5), 0.14),
    Layer("met3", (70, 20), (70, 5), 0.30),
    Layer("met4", (71, 20), (71, 5), 0.30),
    Layer("met5", (72, 20), (72, 5), 1.60),
)
CUTS = (
    Layer("mcon", (67, 44), below="li1", above="met1"),
    Layer("via", (68, 44), below="met1", above="met2"),
    Layer("via2", (69, 44), below="met2", above="met3"),
    Layer("via3", (70, 44), below="met3", above="met4"),
    Layer("via4", (71, 44), below="met4", above="met5"),
)
CORE = (81, 2)    # areaid.ce, where the SRAM core rules apply
LAYERS = {layer.name: layer for layer in CONDUCTORS + CUTS}
ORDER = [layer.name for layer in CONDUCTORS]

# Size classes: side (um), top conductor, window origins inside a 30 um tile
TILE = 30.0
SIZES = {
    "large": (20.0, "met5", ((0.0, 0.0),)),
    "medium": (10.0, "met5", ((20.0, 0.0), (20.0, 10.0), (0.0, 20.0), (10.0, 20.0))),
    "small": (4.5, "met4", ((20.0, 20.0), (24.5, 20.0), (20.0, 24.5), (24.5, 24.5))),
}
SHRINK = 0.10     # usable area: the bounding box less 10% on each side
GRID = 0.005      # manufacturing grid, um

# Region cells of the macro, by name after the macro's prefix; a tile takes the first region holding its centre
REGION_CELLS = {
    "array": ("_bitcell_array",),
    "decoder": ("_port_address", "_port_address_0"),
    "column": ("_port_data", "_port_data_0"),
}

LEGAL = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# Crossing lines by name: word lines (wl_0_62, and wl_5 of the word-line drivers but not
# wl_en0), bit lines (bl_1_34, br_0_35) with the column-mux outputs that feed the sense
# amplifier (bl_out_8), and the sense-amplifier outputs, which the cut names after the
# macro's pins dout0[N] and dout1[N] (dout0_15_)
CROSSING = re.compile(r"^(wl_\d|b[lr]_(out_)?\d|dout\d+_\d)")
CROSSING_MASTERS = 8    # most crossing lines among one window's masters


def stack(size: str) -> tuple[list[str], list[str]]:
    """Return the conductor and cut layers of a size class."""
    top = SIZES[size][1]
    conductors = ORDER[:ORDER.index(top) + 1]
    cuts = [cut.name for cut in CUTS if cut.above in conductors]
    return conductors, cuts


def window_id(tile, size, slot) -> str:
    return f"t{tile[0]:02d}_{tile[1]:02d}_{size[0]}{slot}"


# Plan

def read_macro(kit: Kit):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(kit.macro_gds))
    except RuntimeError as error:
        raise FlowError(f"cannot read {kit.macro_gds}: {error}") from error
    top = layout.cell(MACRO)
    if top is None:
        raise FlowError(f"{kit.macro_gds} has no cell {MACRO}")
    return layout, top


def region_boxes(layout, top) -> dict:
    """Return the boxes (um, macro coordinates) of the cells that make each region."""
    import klayout.db as db

    boxes = {region: [] for region in REGION_CELLS}
    iterator = db.RecursiveInstanceIterator(layout, top)
    iterator.max_depth = 2
    while not iterator.at_end():
        name = iterator.inst_cell().name
        for region, endings in REGION_CELLS.items():
            if name in (MACRO + ending for ending in endings):
                box = iterator.inst_cell().dbbox().transformed(iterator.dtrans() * iterator.inst_dtrans())
                boxes[region].append([box.left, box.bottom, box.right, box.top])
        iterator.next()
    for region, found in boxes.items():
        if not found:
            raise FlowError(f"no cell of region {region} ({', '.join(REGION_CELLS[region])}) "
                            f"found in {MACRO}")
    return boxes


def tile_grid(bbox, boxes) -> list[dict]:
    """Return the 30 um tiles of the usable area, each with its region."""
    left, bottom, right, top = bbox
    shrink_x, shrink_y = SHRINK * (right - left), SHRINK * (top - bottom)
    usable = (left + shrink_x, bottom + shrink_y, right - shrink_x, top - shrink_y)

    # Start the tiles on the 5 nm grid, which Magic would otherwise snap every shape to
    start_x = math.ceil(round(usable[0] / GRID, 6)) * GRID
    start_y = math.ceil(round(usable[1] / GRID, 6)) * GRID
    columns = int((usable[2] - start_x) // TILE)
    rows = int((usable[3] - start_y) // TILE)
    tiles = []
    for i in range(columns):
        for j in range(rows):
            x0, y0 = start_x + i * TILE, start_y + j * TILE
            centre = (x0 + TILE / 2, y0 + TILE / 2)
            region = "control"
            for name in REGION_CELLS:
                if any(b[0] <= centre[0] <= b[2] and b[1] <= centre[1] <= b[3] for b in boxes[name]):
                    region = name
                    break
            tiles.append({"tile": [i, j], "x0": round(x0, 4), "y0": round(y0, 4), "region": region})
    return tiles, usable


def mark_empty(layout, top, tiles) -> None:
    """Mark the tiles that hold no conductor shape, which the draw passes over."""
    import klayout.db as db

    indexes = [index for index in (layout.find_layer(*layer.gds) for layer in CONDUCTORS)
               if index is not None]
    for tile in tiles:
        box = db.DBox(tile["x0"], tile["y0"], tile["x0"] + TILE, tile["y0"] + TILE).to_itype(layout.dbu)
        tile["empty"] = all(top.begin_shapes_rec_overlapping(index, box).at_end()
                            for index in indexes)


def make_window(tile: dict, size: str, slot: int) -> dict:
    side, _, origins = SIZES[size]
    if not 1 <= slot <= len(origins):
        raise FlowError(f"{size} windows have slots 1 to {len(origins)}, not {slot}")
    dx, dy = origins[slot - 1]
    conductors, cuts = stack(size)
    return {"id": window_id(tile["tile"], size, slot), "tile": tile["tile"], "size": size,
            "slot": slot, "side": side, "region": tile["region"],
            "x0": round(tile["x0"] + dx, 4), "y0": round(tile["y0"] + dy, 4),
            "conductors": conductors, "cuts": cuts}


def select_windows(study: dict, tiles: list[dict]) -> list[dict]:
    """Return the study's windows: fixed ones as listed, then sampled tiles by region."""
    by_index = {tuple(tile["tile"]): tile for tile in tiles}
    windows = []
    for fixed in study.get("window", []):
        tile = by_index.get(tuple(fixed["tile"]))
        if tile is None:
            raise FlowError(f"study {study['name']}: tile {fixed['tile']} is outside the usable area")
        window = make_window(tile, fixed["size"], fixed["slot"])
        if "masters" in fixed:
            window["masters"] = list(fixed["masters"])
        windows.append(window)

    # Draw tiles per region with the study's seed
    generator = random.Random(study["seed"])
    drawn = {}
    for region in REGIONS:
        count = study.get("tiles", {}).get(region, 0)
        pool = [tile for tile in tiles if tile["region"] == region and not tile.get("empty")]
        if count > len(pool):
            raise FlowError(f"study {study['name']}: {count} tiles asked of region {region}, "
                            f"which has {len(pool)} that hold any conductor")
        drawn[region] = generator.sample(pool, count)

    # Take windows round the regions in turn, so a count limit keeps every region
    for size in CLASSES:
        limit = study.get("limits", {}).get(size)
        queues = {region: [make_window(tile, size, slot) for tile in drawn[region]
                           for slot in range(1, len(SIZES[size][2]) + 1)]
                  for region in REGIONS}
        taken = 0
        while any(queues.values()) and (limit is None or taken < limit):
            for region in REGIONS:
                if queues[region] and (limit is None or taken < limit):
                    windows.append(queues[region].pop(0))
                    taken += 1

    ids = [window["id"] for window in windows]
    doubled = sorted({name for name in ids if ids.count(name) > 1})
    if doubled:
        raise FlowError(f"study {study['name']}: window chosen twice: {', '.join(doubled)}")
    return windows


def plan(kit: Kit, study_path: Path, run: Path, log=print) -> dict:
    """Write RUN/windows.json for a study."""
    study = read_study(study_path)
    layout, top = read_macro(kit)
    box = top.dbbox()
    bbox = [box.left, box.bottom, box.right, box.top]
    boxes = region_boxes(layout, top)
    tiles, usable = tile_grid(bbox, boxes)
    mark_empty(layout, top, tiles)
    windows = select_windows(study, tiles)

    # Copy the master count of each window's size class where the window names none
    for window in windows:
        window.setdefault("masters", study["masters"][window["size"]])

    import klayout.db as db

    plan = {"study": study["name"], "seed": study["seed"], "klayout": db.__version__, "unknowns": study["unknowns"],
            "spacing": study.get("spacing"), "memory": study.get("memory"), "ranks": study.get("ranks"),
            "over_limit": study["over_limit"],
            "macro": MACRO, "macro_gds": str(kit.macro_gds), "bbox": bbox,
            "usable": [round(v, 4) for v in usable],
            "tile": TILE, "regions": boxes, "tiles": tiles, "windows": windows}
    run.mkdir(parents=True, exist_ok=True)
    write_atomic(run / "windows.json", json.dumps(plan, indent=1) + "\n")

    # Write the long nets apart, so a new net list leaves the windows as they were
    nets = run / "nets.json"
    if "nets" in study:
        write_atomic(nets, json.dumps(study["nets"], indent=1) + "\n")
    else:
        nets.unlink(missing_ok=True)
    counts = {region: sum(tile["region"] == region for tile in tiles) for region in REGIONS}
    empty = sum(tile["empty"] for tile in tiles)
    log(f"plan: {len(tiles)} tiles ({', '.join(f'{n} {r}' for r, n in counts.items())}; "
        f"{empty} empty), {len(windows)} windows -> {run / 'windows.json'}")
    if "nets" in study:
        log(f"plan: {len(study['nets']['nets'])} long nets -> {nets}")
    return plan


# Masters

def is_crossing_line(conductor: dict, side: float) -> bool:
    """Tell whether a conductor is a word, bit or sense-amplifier output line from edge to edge."""
    if not CROSSING.match(conductor["name"]):
        return False
    left, bottom, right, top = conductor["bbox"]
    return any(abs(low) <= 1e-6 and abs(high - side) <= 1e-6
               for low, high in ((left, right), (bottom, top)))


def window_masters(conductors: list[dict], window: dict, seed: int) -> list[str]:
    """Return a window's masters in manifest order: those it names, or a draw of its master count."""
    if isinstance(window["masters"], int):
        return draw_masters(conductors, window["side"], window["masters"], seed, window["id"])
    names = [conductor["name"] for conductor in conductors]
    missing = [name for name in window["masters"] if name not in names]
    if missing:
        raise FlowError(f"window {window['id']}: master {missing[0]} is not a conductor of the window")
    return [name for name in names if name in window["masters"]]


def draw_masters(conductors: list[dict], side: float, count: int, seed: int, window_id: str) -> list[str]:
    """Return the names of a window's masters, in manifest order.

    Up to 8 crossing lines are drawn first, then the rest of the count round the
    main layers from li1 up. Every draw works on lists sorted by name, so the
    order of the manifest does not change the result. Crossing lines beyond the
    8 are drawn only when no other conductor is left.
    """
    names = [conductor["name"] for conductor in conductors]
    if len(set(names)) != len(names):
        raise FlowError(f"window {window_id}: conductor names repeat")
    if count < 1:
        return []

    # Seed from a string, which random hashes the same way in every process
    generator = random.Random(f"{seed}/{window_id}")
    ordered = sorted(conductors, key=lambda conductor: conductor["name"])

    # Draw the crossing lines
    crossing = [conductor["name"] for conductor in ordered if is_crossing_line(conductor, side)]
    limit = min(CROSSING_MASTERS, count)
    chosen = set(crossing if len(crossing) <= limit else generator.sample(crossing, limit))

    # Pool the other conductors by main layer
    pools = {layer: [] for layer in ORDER}
    for conductor in ordered:
        if conductor["name"] in crossing:
            continue
        if conductor["main_layer"] not in pools:
            raise FlowError(f"window {window_id}: conductor {conductor['name']} has unknown main "
                            f"layer {conductor['main_layer']}")
        pools[conductor["main_layer"]].append(conductor["name"])
    for layer in ORDER:
        generator.shuffle(pools[layer])

    # Take one conductor per layer in turn
    while len(chosen) < count and any(pools.values()):
        for layer in ORDER:
            if pools[layer] and len(chosen) < count:
                chosen.add(pools[layer].pop(0))

    # Fill the count from the crossing lines left over
    spare = [name for name in crossing if name not in chosen]
    generator.shuffle(spare)
    chosen.update(spare[:count - len(chosen)])
    return [name for name in names if name in chosen]


# Cut

def macro_netlist(layout, top, run: Path, source: Path, log=print):
    """Return the macro's hierarchical LayoutToNetlist, cached in the run folder."""
    import klayout.db as db

    cache, stamp = run / "macro.l2n", run / "macro.l2n.json"
    inputs = digest(source, CUT_VERSION)
    if cache.is_file() and stamp.is_file() and stamp.read_text().strip() == json.dumps({"inputs": inputs}):
        l2n = db.LayoutToNetlist()
        try:
            l2n.read_l2n(str(cache))
            layers = [l2n.layer_by_name(name) for name in ORDER]
            problem = None if all(layer is not None for layer in layers) else "layers missing"
        except RuntimeError as error:
            problem = str(error)
        if problem is None:
            log(f"cut: macro connectivity read from {cache}")
            return l2n
        log(f"cut: cannot read {cache} ({problem}); extracting the macro's connectivity again")

    start = time.monotonic()
    l2n = connectivity(layout, top)
    stamp.unlink(missing_ok=True)
    temporary = cache.with_name(f".{cache.name}.part")
    l2n.write_l2n(str(temporary))
    temporary.replace(cache)
    write_atomic(stamp, json.dumps({"inputs": inputs}) + "\n")
    log(f"cut: macro connectivity extracted in {time.monotonic() - start:.1f} s -> {cache}")
    return l2n


def connectivity(layout, top):
    """Extract the hierarchical connectivity of li1 to met5 with the /5 labels attached."""
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = connect_stack(l2n, layout, [layer.name for layer in CONDUCTORS + CUTS])
    for layer in CONDUCTORS:
        index = layout.find_layer(*layer.label)
        if index is not None:
            text = l2n.make_text_layer(index, f"{layer.name}_label")
            l2n.connect(regions[layer.name], text)
    l2n.extract_netlist()
    return l2n


def connect_stack(l2n, layout, names) -> dict:
    """Make the named layers in a LayoutToNetlist and connect them through their cuts."""
    regions = {}
    for name in names:
        index = layout.find_layer(*LAYERS[name].gds)
        if index is None:
            index = layout.layer(*LAYERS[name].gds)
        regions[name] = l2n.make_layer(index, name)
        if name in ORDER:
            l2n.connect(regions[name])
    for cut in CUTS:
        if cut.name in regions:
            l2n.connect(regions[cut.name])
            l2n.connect(regions[cut.below], regions[cut.name])
            l2n.connect(regions[cut.name], regions[cut.above])
    return regions


def fetch(layout, top, gds, box, merged=True):
    """Return the macro's shapes on one layer that overlap a box (dbu), whole and unclipped."""
    import klayout.db as db

    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec_overlapping(index, box))
    if merged:
        region.merge()
    else:
        region.merged_semantics = False
    return region


def narrow(region, width_dbu, metrics="Projection"):
    """Return the parts of a region narrower than width_dbu, as polygons.

    The projection check pairs parallel edges only, so the strip between them
    has its corners on the grid. The true-distance check pairs any two edges.
    """
    import klayout.db as db

    if metrics == "Projection":
        pairs = region.width_check(width_dbu, False, db.Metrics.Projection, 1)
    else:
        pairs = region.width_check(width_dbu, False, db.Metrics.Euclidian)
    return pairs.polygons()


def remove_slivers(before, window, width_dbu, core=None, core_width_dbu=None, grid_dbu=5):
    """Clip a layer to the window and remove the slivers that the clip created.

    A sliver lies within one minimum width of the window edge, is narrower than
    the minimum width after the clip (a width of at most the width less 1 dbu
    fails), and was not narrow before it. Inside areaid.ce the core width applies.
    Returns the kept region and the removed one.

    Narrow strips are cut away between facing parallel edges, which keeps every new
    corner on the grid and every edge at 0, 45 or 90 degrees. A piece that the
    clip leaves narrow everywhere, such as the corner of a 45 degree wire, is
    removed whole, for the same reason: Magic can read no other shape exactly.
    """
    import klayout.db as db

    area = db.Region(window)
    clipped = before & area

    rules = [(width_dbu, None)]
    if core is not None and not core.is_empty() and core_width_dbu:
        rules = [(width_dbu, "outside"), (core_width_dbu, "inside")]
    created = db.Region()
    for width, part in rules:
        band = area - area.sized(-width)
        new = (narrow(clipped, width) - narrow(before, width)) & band
        if part == "outside":
            new -= core
        elif part == "inside":
            new &= core
        created += new
    kept = clipped - created

    # Remove whole pieces at the edge that are narrow everywhere and were not before
    edge = area - area.sized(-1)
    for width, part in rules:
        drawn = narrow(before, width, "Euclidian")
        for polygon in kept.interacting(edge).each():
            piece = db.Region(polygon)
            if part == "outside":
                piece -= core
            elif part == "inside":
                piece &= core
            if piece.is_empty() or not (piece & drawn).is_empty():
                continue
            # Allow round-off of less than one grid square at the ends of the check's strips
            if (piece - narrow(piece, width, "Euclidian")).area() < grid_dbu * grid_dbu:
                kept -= db.Region(polygon)
    return kept, clipped - kept


def inner_point(region, grid_dbu=5):
    """Return a grid point (dbu) strictly inside the largest polygon of a region."""
    import klayout.db as db

    polygons = sorted(region.each(), key=lambda polygon: (-polygon.area(), polygon.bbox().left,
                                                          polygon.bbox().bottom))
    if not polygons:
        raise FlowError("no shape to place a label in")
    pieces = polygons[0].decompose_trapezoids()
    piece = max(pieces, key=lambda trapezoid: (trapezoid.area(), -trapezoid.bbox().left))
    box = piece.bbox()
    middle = (box.bottom + box.top) / 2
    crossings = []
    points = list(piece.each_point())
    for first, second in zip(points, points[1:] + points[:1]):
        if first.y != second.y and min(first.y, second.y) <= middle <= max(first.y, second.y):
            crossings.append(first.x + (second.x - first.x) * (middle - first.y) / (second.y - first.y))
    centre = ((min(crossings) + max(crossings)) / 2, middle)

    # Take the grid point nearest the centre that lies inside the piece
    x, y = (round(value / grid_dbu) * grid_dbu for value in centre)
    near = sorted((abs(x + dx - centre[0]) + abs(y + dy - centre[1]), dx, dy)
                  for dx in range(-2 * grid_dbu, 3 * grid_dbu, grid_dbu)
                  for dy in range(-2 * grid_dbu, 3 * grid_dbu, grid_dbu))
    for _, dx, dy in near:
        point = db.Point(x + dx, y + dy)
        if piece.inside(point) and not any(edge.contains(point) for edge in piece.each_edge()):
            return point
    raise FlowError(f"no grid point inside {piece} to place a label")


def legal_name(name: str) -> str:
    return re.sub(r"[/\[\]]", "_", name)


def name_pieces(pieces: list[dict]) -> None:
    """Name the conductors of one window in place from their macro nets.

    A net in one piece keeps its name. A net in several pieces gives NAME_1,
    NAME_2 and so on, in order of each piece's lowest layer, then the lower and
    then the left edge of its bounding box.
    """
    by_net = {}
    for piece in pieces:
        by_net.setdefault(piece["key"], []).append(piece)
    for group in by_net.values():
        if len(group) == 1:
            group[0]["name"] = group[0]["base"]
            continue
        group.sort(key=lambda p: (ORDER.index(p["layers"][0]), p["bbox"][1], p["bbox"][0]))
        for number, piece in enumerate(group, 1):
            piece["name"] = f"{piece['base']}_{number}"

    # Two macro nets may share a name in different circuits; keep every conductor apart
    names = {}
    for piece in pieces:
        names.setdefault(piece["name"], []).append(piece)
    for name, group in names.items():
        if len(group) > 1:
            for piece in group:
                piece["name"] = f"{name}_n{piece['index']}"
    for piece in pieces:
        if not LEGAL.match(piece["name"]):
            raise FlowError(f"conductor name {piece['name']!r} (net {piece['net']}) is not legal "
                            f"for Magic and SPICE")
    final = [piece["name"] for piece in pieces]
    if len(set(final)) != len(final):
        raise FlowError(f"conductor names repeat: {sorted(n for n in set(final) if final.count(n) > 1)}")


def short_circuit_name(name: str) -> str:
    for prefix in (MACRO + "_", "sky130_fd_bd_sram__"):
        if name.startswith(prefix):
            return name[len(prefix):]
    return "top" if name == MACRO else name


def is_labelled(net) -> bool:
    # Unnamed nets read back from the cache carry their expanded name, $N
    return bool(net.name) and not net.name.startswith("$")


def deep_label(net, depth=3):
    """Return (cell, label) of the shallowest labelled net that a net reaches through subcircuit pins."""
    frontier = [net]
    for _ in range(depth):
        found, below = [], []
        for outer in frontier:
            for reference in outer.each_subcircuit_pin():
                circuit = reference.subcircuit().circuit_ref()
                inner = circuit.net_for_pin(reference.pin_id())
                if inner is None:
                    continue
                if is_labelled(inner):
                    found.append((short_circuit_name(circuit.name), inner.name))
                else:
                    below.append(inner)
        if found:
            return min(found, key=lambda item: (-len(item[1]), item))
        frontier = below
    return None


def describe_net(net, path) -> dict:
    """Return the macro net of a conductor: its key, name and where the name came from.

    The top-most net names the conductor when it carries a label. Otherwise the
    shallowest label on the same net inside a subcircuit names it (a word line of
    the bank takes wl_0_62 from the bit-cell array), and a net with no label at
    all takes n and its index, with the leaf instance's index where it lies in one.
    """
    circuit = short_circuit_name(net.circuit().name)
    number = net.expanded_name().lstrip("$")
    instance = [str(subcircuit.id()) for subcircuit in path]
    index = "_".join([number] + instance[-1:])
    where = "/".join([circuit, net.expanded_name()] + ([f"@{'.'.join(instance)}"] if instance else []))
    if is_labelled(net):
        base, source = legal_name(net.name), circuit
    elif (found := deep_label(net)) is not None:
        base, source = legal_name(found[1]), found[0]
    else:
        base, source = f"n{index}", None
    return {"key": (net.circuit().name, net.expanded_name(), tuple(instance)), "base": base,
            "index": index, "net": where, "label_from": source}


def cut_window(layout, top, l2n, window: dict) -> tuple:
    """Clip one window from the macro; return its flat layout and its manifest."""
    import klayout.db as db

    dbu = layout.dbu
    grid = round(GRID / dbu)
    x0, y0 = round(window["x0"] / dbu), round(window["y0"] / dbu)
    side = round(window["side"] / dbu)
    box = db.Box(x0, y0, x0 + side, y0 + side)
    area = db.Region(box)
    conductors, cuts = window["conductors"], window["cuts"]

    # Search a margin round the window, so narrow parts are judged on whole shapes
    margin = round(2 * max(LAYERS[name].width for name in conductors) / dbu)
    search = box.enlarged(margin, margin)
    core = fetch(layout, top, CORE, search) & area

    kept, removed_area = {}, {}
    for name in conductors:
        layer = LAYERS[name]
        before = fetch(layout, top, layer.gds, search)
        core_width = round(layer.core_width / dbu) if layer.core_width else None
        kept[name], removed = remove_slivers(before, box, round(layer.width / dbu), core, core_width,
                                             grid)
        removed_area[name] = round(removed.area() * dbu * dbu, 6)

    # Keep cuts wholly inside the window and landed on both their conductors
    kept_cuts, dropped = {}, {}
    for name in cuts:
        cut = LAYERS[name]
        found = fetch(layout, top, cut.gds, box, merged=False)
        inside = found.inside(area).inside(kept[cut.below]).inside(kept[cut.above])
        kept_cuts[name] = inside
        dropped[name] = found.count() - inside.count()

    # Build the flat window in window coordinates
    out = db.Layout()
    out.dbu = dbu
    cell = out.create_cell(window["id"])
    shift = db.Trans(-x0, -y0)
    for name in conductors:
        cell.shapes(out.layer(*LAYERS[name].gds)).insert(kept[name].transformed(shift))
    for name in cuts:
        cell.shapes(out.layer(*LAYERS[name].gds)).insert(kept_cuts[name].transformed(shift))
    if not core.is_empty():
        cell.shapes(out.layer(*CORE)).insert(core.transformed(shift))

    # Find the conductors: connected pieces of the clipped stack
    local = db.LayoutToNetlist(db.RecursiveShapeIterator(out, cell, []))
    regions = connect_stack(local, out, conductors + cuts)
    local.extract_netlist()
    circuit = local.netlist().circuit_by_name(window["id"])
    probe = {name: l2n.layer_by_name(name) for name in conductors}
    pieces = []
    for net in (circuit.each_net() if circuit else []):
        shapes = {name: local.shapes_of_net(net, regions[name], True) for name in conductors + cuts}
        layers = [name for name in conductors if not shapes[name].is_empty()]
        if not layers:
            continue
        lowest = shapes[layers[0]]
        point = inner_point(lowest, grid)
        path = []
        found = l2n.probe_net(probe[layers[0]], db.DPoint((point.x + x0) * dbu, (point.y + y0) * dbu), path)
        if found is None:
            raise FlowError(f"window {window['id']}: no macro net at ({(point.x + x0) * dbu:.3f}, "
                            f"{(point.y + y0) * dbu:.3f}) on {layers[0]}")
        net = describe_net(found, path)
        everything = db.Region()
        for name in layers:
            everything += shapes[name]
        bounds = everything.bbox()
        areas = {name: round(shapes[name].area() * dbu * dbu, 6) for name in layers}
        pieces.append(net | {
            "layers": layers, "main_layer": max(layers, key=lambda name: (areas[name], -ORDER.index(name))),
            "bbox": [round(v * dbu, 4) for v in (bounds.left, bounds.bottom, bounds.right, bounds.top)],
            "area": areas, "label_at": [round(point.x * dbu, 4), round(point.y * dbu, 4)],
            "polygons": {name: trapezoids(shapes[name], dbu) for name in layers + cuts
                         if not shapes[name].is_empty()},
        })
    name_pieces(pieces)
    pieces.sort(key=lambda p: (ORDER.index(p["layers"][0]), p["bbox"][1], p["bbox"][0], p["name"]))

    # Label each conductor once, on its lowest layer
    for piece in pieces:
        label = LAYERS[piece["layers"][0]].label
        x, y = (round(v / dbu) for v in piece["label_at"])
        cell.shapes(out.layer(*label)).insert(db.Text(piece["name"], db.Trans(x, y)))
        for key in ("key", "base", "index"):
            del piece[key]

    manifest = {"id": window["id"], "window": {k: window[k] for k in
                                                ("tile", "size", "slot", "side", "region", "x0", "y0")},
                "conductor_layers": conductors, "cut_layers": cuts, "dbu": dbu,
                "removed_area": removed_area, "dropped_cuts": dropped,
                "kept_cuts": {name: kept_cuts[name].count() for name in cuts},
                "conductors": pieces}
    return out, manifest


def trapezoids(region, dbu) -> list:
    """Return a region as simple trapezoids (rectangles on Manhattan layout), in um."""
    pieces = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            pieces.append([[round(p.x * dbu, 4), round(p.y * dbu, 4)] for p in piece.each_point()])
    return sorted(pieces)


def gds_options():
    """GDS writer options without time stamps, so a cut is repeatable byte for byte."""
    import klayout.db as db

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    return options


def cut(kit: Kit, run: Path, log=print) -> list[dict]:
    """Cut every window of a run; skip windows already cut from the same inputs."""
    import klayout.db as db

    plan = read_windows(run)
    folder = run / "win"
    folder.mkdir(parents=True, exist_ok=True)
    layout = top = l2n = None
    results = []
    source_digest = digest(kit.macro_gds)
    for number, window in enumerate(plan["windows"], 1):
        # Leave the master count out of the inputs, so a new count does not cut the same window again
        inputs = digest(source_digest, {key: value for key, value in window.items() if key != "masters"},
                        CUT_VERSION)
        gds, manifest_path = folder / f"{window['id']}.gds", folder / f"{window['id']}.json"
        if gds.is_file() and manifest_path.is_file():
            try:
                old = json.loads(manifest_path.read_text())
            except json.JSONDecodeError:
                old = {}
            # Check the GDS too, so a damaged or replaced window is cut again
            if old.get("inputs") == inputs and old.get("gds") == digest(gds.read_bytes()):
                log(f"cut: [{number}/{len(plan['windows'])}] {window['id']} skipped, finished")
                results.append(old | {"skipped": True})
                continue

        # Read the macro and its connectivity once, only when a window needs them
        if layout is None:
            layout, top = read_macro(kit)
            l2n = macro_netlist(layout, top, run, kit.macro_gds, log)
        start = time.monotonic()
        out, manifest = cut_window(layout, top, l2n, window)
        manifest["inputs"] = inputs
        temporary = folder / f".{window['id']}.gds.part"
        out.write(str(temporary), gds_options())
        temporary.replace(gds)
        manifest["gds"] = digest(gds.read_bytes())
        write_atomic(manifest_path, json.dumps(manifest, indent=1) + "\n")
        removed = sum(manifest["removed_area"].values())
        log(f"cut: [{number}/{len(plan['windows'])}] {window['id']} ({window['region']}, "
            f"{window['size']}): {len(manifest['conductors'])} conductors, removed "
            f"{removed:.4f} um2, dropped {sum(manifest['dropped_cuts'].values())} cuts, "
            f"{time.monotonic() - start:.1f} s")
        results.append(manifest | {"skipped": False})
    return results


def summary_lines(run: Path, records: list[dict]) -> list[str]:
    """Return a table of each window's conductors, removed area by layer and Magic's time."""
    lines = [f"{'window':<12} {'region':<8} {'conductors':>10}  {'removed area by layer (um2)':<52}"
             f" {'Magic (s)':>9}"]
    for record in records:
        manifest = json.loads((run / "win" / f"{record['id']}.json").read_text())
        removed = " ".join(f"{name} {area:.4f}" for name, area in manifest["removed_area"].items())
        took = f"{record['time_s']:.2f}" if record.get("time_s") is not None else "-"
        lines.append(f"{record['id']:<12} {manifest['window']['region']:<8} "
                     f"{len(manifest['conductors']):>10}  {removed:<52} {took:>9}")
    return lines
