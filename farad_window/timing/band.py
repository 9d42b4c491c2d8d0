"""Band copies of the macro's long nets"""

import time
from dataclasses import dataclass
from pathlib import Path

from .. import FlowError
from ..kit import MACRO
from ..runs import net_kind
from ..extraction.windows import (CONDUCTORS, CUTS, LAYERS, ORDER, connect_stack, describe_net, gds_options,
                                  inner_point, legal_name)

ARRAY = MACRO + "_bitcell_array"
BITCELL = "sky130_fd_bd_sram__openram_dp_cell"
DIFF, TAP, LICON, NWELL = (65, 20), (65, 44), (66, 44), (64, 20)
# Leave out the boundary layers (prBoundary and areaid.sc), which Magic reads as cell boundaries and warns
# about once the copy is flat, and the marker layers 22 and 33, which Magic's GDS input does not know
LEFT_OUT = ((235, None), (81, 4), (22, None), (33, None))
LABEL_DATATYPE = 5
BAD_LABEL_DATATYPE = 16   # the bit cell's upper-case pin copies, which crash extresist


@dataclass
class NetSpec:
    name: str
    kind: str
    index: int
    held_out: bool


def find_net(l2n, name: str):
    """Return the macro net of a study net, in the circuit where it is whole, and that circuit's placement."""
    import klayout.db as db

    netlist = l2n.netlist()
    kind, _ = net_kind(name)
    circuit = netlist.circuit_by_name(MACRO if kind == "sense output" else ARRAY)
    net = circuit.net_by_name(name) if circuit is not None else None
    if net is None:
        raise FlowError(f"net {name} is not in the macro's netlist (looked in {circuit.name if circuit else ARRAY})")

    # Walk up while the net leaves its circuit through a pin
    while circuit.name != MACRO:
        pins = [reference.pin() for reference in net.each_pin()]
        references = list(circuit.each_ref())
        if not pins:
            break
        if len(references) != 1:
            raise FlowError(f"net {name}: circuit {circuit.name} is placed {len(references)} times")
        net = references[0].net_for_pin(pins[0].id())
        circuit = references[0].circuit()
        if net is None:
            raise FlowError(f"net {name}: pin {pins[0].name()} is not connected in {circuit.name}")

    # Place that circuit in the macro
    placement = db.DCplxTrans()
    outer = circuit
    while outer.name != MACRO:
        references = list(outer.each_ref())
        if len(references) != 1:
            raise FlowError(f"net {name}: circuit {outer.name} is placed {len(references)} times")
        placement = references[0].trans * placement
        outer = references[0].circuit()
    return net, placement


def net_shapes(l2n, net, placement, dbu) -> dict:
    """Return the net's shapes on each conductor and cut layer in macro coordinates (dbu)."""
    import klayout.db as db

    trans = db.ICplxTrans(placement, dbu)
    shapes = {}
    for name in ORDER + [cut.name for cut in CUTS]:
        layer = l2n.layer_by_name(name)
        if layer is None:
            continue
        region = l2n.shapes_of_net(net, layer, True, trans)
        if not region.is_empty():
            shapes[name] = region
    if not shapes:
        raise FlowError(f"net {net.expanded_name()} has no shapes in the macro")
    return shapes


def device_cells(layout) -> set:
    """Return the cells that draw diffusion or tap themselves; their instances are copied whole."""
    layers = [layout.find_layer(*gds) for gds in (DIFF, TAP)]
    found = set()
    for cell in layout.each_cell():
        if any(index is not None and not cell.shapes(index).is_empty() for index in layers):
            found.add(cell.cell_index())
    return found


def copy_layers(layout) -> list:
    def left_out(info):
        return any(info.layer == layer and datatype in (None, info.datatype) for layer, datatype in LEFT_OUT)

    return [index for index in layout.layer_indexes() if not left_out(layout.get_info(index))]


def flat_shapes(layout, cell, layers) -> dict:
    """Return a cell's shapes with its children's, per layer, texts left out."""
    import klayout.db as db

    found = {}
    for index in layers:
        region = db.Region(cell.begin_shapes_rec(index))
        region.merged_semantics = False
        if not region.is_empty():
            found[index] = region
    return found


def leaf_name(cell_name: str, box, array) -> str:
    """Name a whole-copied instance: a bit cell of the array by row and column, others by cell and place."""
    short = cell_name
    for prefix in (MACRO + "_", "sky130_fd_bd_sram__"):
        if short.startswith(prefix):
            short = short[len(prefix):]
    centre = box.center()
    if cell_name == BITCELL and array is not None and array["box"].contains(centre):
        column = round((centre.x - array["first"].x) / array["pitch"][0])
        row = round((centre.y - array["first"].y) / array["pitch"][1])
        return f"bitcell_r{row}_c{column}"
    return f"{short}_x{round(box.left * 1000)}_y{round(box.bottom * 1000)}"


def array_grid(layout, top) -> dict | None:
    """Return the bit-cell array's box, the centre of its first cell and the cell pitch (um)."""
    import klayout.db as db

    array = layout.cell(ARRAY)
    bitcell = layout.cell(BITCELL)
    if array is None or bitcell is None:
        return None
    iterator = db.RecursiveInstanceIterator(layout, top)
    iterator.targeted = True
    iterator.targets = [array.cell_index()]
    if iterator.at_end():
        return None
    placement = iterator.dtrans() * iterator.inst_dtrans()

    # Take the pitch from the centres of the array's own bit cells
    xs, ys = set(), set()
    for instance in array.each_inst():
        if instance.cell_index == bitcell.cell_index():
            centre = instance.dbbox().center()
            xs.add(round(centre.x, 4))
            ys.add(round(centre.y, 4))
    if len(xs) < 2 or len(ys) < 2:
        return None
    xs, ys = sorted(xs), sorted(ys)
    first = placement * db.DPoint(xs[0], ys[0])
    return {"box": array.dbbox().transformed(placement), "first": first,
            "pitch": ((xs[-1] - xs[0]) / (len(xs) - 1), (ys[-1] - ys[0]) / (len(ys) - 1)),
            "size": (len(xs), len(ys))}


def copy_band(layout, top, box, whole_cells: set, cache: dict):
    """Copy the macro inside a box: device cells whole, the wiring above them clipped; no text.

    Return the flat layout, its cell and the whole-copied instances as (cell name, box in um).
    """
    import klayout.db as db

    dbu = layout.dbu
    out = db.Layout()
    out.dbu = dbu
    cell = out.create_cell("band")
    layers = copy_layers(layout)
    targets = {index: out.layer(layout.get_info(index)) for index in layers}

    # Copy each device-cell instance that touches the box, whole, and nothing below it
    instances = []
    iterator = db.RecursiveInstanceIterator(layout, top)
    iterator.overlapping = True
    iterator.region = box
    while not iterator.at_end():
        index = iterator.inst_cell().cell_index()
        inside_whole = any(element.inst().cell_index in whole_cells for element in iterator.path())
        if index in whole_cells and not inside_whole:
            placement = iterator.trans() * iterator.inst_trans()
            if index not in cache:
                cache[index] = flat_shapes(layout, iterator.inst_cell(), layers)
            for layer, region in cache[index].items():
                cell.shapes(targets[layer]).insert(region.transformed(placement))
            bounds = iterator.inst_cell().bbox().transformed(placement)
            instances.append((iterator.inst_cell().name, bounds.to_dtype(dbu)))
        iterator.next()

    # Clip the wiring of every other cell to the box
    area = db.Region(box)
    for layer in layers:
        shapes = top.begin_shapes_rec_overlapping(layer, box)
        shapes.unselect_cells(list(whole_cells))
        shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        region = db.Region(shapes)
        if not region.is_empty():
            cell.shapes(targets[layer]).insert(region & area)
    return out, cell, instances


def label_pieces(out, cell, l2n, target_key) -> tuple[list, dict | None]:
    """Find the conductors of a band copy and name each that carries a label in the macro after its macro net;
    Magic names the rest itself."""
    import klayout.db as db

    dbu = out.dbu
    conductors = [layer.name for layer in CONDUCTORS if out.find_layer(*layer.gds) is not None]
    cuts = [layer.name for layer in CUTS if out.find_layer(*layer.gds) is not None
            and layer.below in conductors and layer.above in conductors]
    local = db.LayoutToNetlist(db.RecursiveShapeIterator(out, cell, []))
    regions = connect_stack(local, out, conductors + cuts)
    local.extract_netlist()
    circuit = local.netlist().circuit_by_name(cell.name)
    probe = {name: l2n.layer_by_name(name) for name in conductors}
    pieces = []
    for net in (circuit.each_net() if circuit else []):
        shapes = {name: local.shapes_of_net(net, regions[name], True) for name in conductors}
        layers = [name for name in conductors if not shapes[name].is_empty()]
        if not layers:
            continue
        point = inner_point(shapes[layers[0]])
        path = []
        found = l2n.probe_net(probe[layers[0]], db.DPoint(point.x * dbu, point.y * dbu), path)
        if found is None:
            raise FlowError(f"no macro net at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um on {layers[0]} of the "
                            f"band copy")
        bounds = db.Box()
        for name in layers:
            bounds += shapes[name].bbox()
        piece = describe_net(found, path) | {"layers": layers, "at": point,
                                             "bbox": [bounds.left, bounds.bottom, bounds.right, bounds.top]}
        pieces.append(piece)
    pieces = [piece for piece in pieces if piece["label_from"] is not None or piece["key"] == target_key]
    piece_names(pieces)
    target = [piece for piece in pieces if piece["key"] == target_key]
    return pieces, target


def piece_names(pieces: list) -> None:
    """Name each piece after its macro net, with a number where a name would repeat."""
    counts = {}
    for piece in sorted(pieces, key=lambda item: (item["base"], item["bbox"][1], item["bbox"][0])):
        number = counts.get(piece["base"], 0)
        counts[piece["base"]] = number + 1
        piece["name"] = piece["base"] if number == 0 else f"{piece['base']}_{number}"
    names = [piece["name"] for piece in pieces]
    if len(set(names)) != len(names):
        raise FlowError(f"conductor names repeat in a band copy: {sorted(n for n in set(names) if names.count(n) > 1)}")


def cut_taps(out, cell) -> int:
    """Remove the p-taps (tap outside nwell) and their contacts, so Magic keeps the substrate apart from gnd."""
    import klayout.db as db

    def region(gds):
        index = out.find_layer(*gds)
        return (index, db.Region(cell.shapes(index)) if index is not None else db.Region())

    tap_layer, taps = region(TAP)
    _, wells = region(NWELL)
    contact_layer, contacts = region(LICON)
    p_taps = taps - wells
    if p_taps.is_empty():
        return 0
    cell.shapes(tap_layer).clear()
    cell.shapes(tap_layer).insert(taps - p_taps)
    if contact_layer is not None:
        cell.shapes(contact_layer).clear()
        cell.shapes(contact_layer).insert(contacts - p_taps)
    return p_taps.merged().count()


def bad_labels(path: Path) -> list:
    """Return the texts on datatype 16 of a GDS file as (text, layer)."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != BAD_LABEL_DATATYPE:
            continue
        for cell in layout.each_cell():
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                found.append((shape.text_string, f"{info.layer}/{info.datatype}"))
    return found


def check_band(path: Path) -> None:
    """Refuse a band copy that still holds a datatype-16 label, before Magic sees it."""
    found = bad_labels(path)
    if found:
        text, layer = found[0]
        raise FlowError(f"{path} holds {len(found)} label(s) on datatype {BAD_LABEL_DATATYPE}, such as {text!r} on "
                        f"{layer}, which crash Magic's extresist; the band copy must leave them out")


def pin_label(layout, top, name: str):
    """Return the macro's own pin label of a sense output: (layer name, point in dbu)."""
    import klayout.db as db

    for layer in CONDUCTORS:
        index = layout.find_layer(*layer.label)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == name:
                return layer.name, shape.text_pos
    raise FlowError(f"the macro has no pin label {name} on a conductor's label layer")


def make_band(layout, top, l2n, spec: NetSpec, margin: float, folder: Path, whole_cells: set, cache: dict,
              array: dict | None) -> dict:
    """Write the band copy of one net (band.gds) and the copy with the p-taps cut (band_c.gds); return its manifest."""
    import klayout.db as db

    start = time.monotonic()
    dbu = layout.dbu
    net, placement = find_net(l2n, spec.name)
    shapes = net_shapes(l2n, net, placement, dbu)
    bounds = db.Box()
    for region in shapes.values():
        bounds += region.bbox()
    grow = round(margin / dbu)
    box = bounds.enlarged(grow, grow)
    out, cell, instances = copy_band(layout, top, box, whole_cells, cache)

    # Name every conductor of the copy from the macro, and find the net by a point of its own shapes
    probe_layer = max(shapes, key=lambda name: (name in ORDER, shapes[name].area()))
    point = inner_point(shapes[probe_layer])
    path = []
    found = l2n.probe_net(l2n.layer_by_name(probe_layer), db.DPoint(point.x * dbu, point.y * dbu), path)
    if found is None:
        raise FlowError(f"net {spec.name}: no macro net at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um on "
                        f"{probe_layer}")
    target_key = describe_net(found, path)["key"]
    pieces, target = label_pieces(out, cell, l2n, target_key)
    if len(target) != 1:
        raise FlowError(f"net {spec.name} is in {len(target)} pieces in its band copy, expected one; the band "
                        f"({box.to_dtype(dbu)}) should hold all of it")

    # Label the net at its pin (a sense output) or inside its largest shape, and every other conductor once
    label = legal_name(spec.name)
    if spec.kind == "sense output":
        label_layer, at = pin_label(layout, top, spec.name)
        if not shapes.get(label_layer, db.Region()).interacting(db.Region(db.Box(at, at).enlarged(1, 1))).count():
            raise FlowError(f"net {spec.name}: the macro's pin label at ({at.x * dbu:.3f}, {at.y * dbu:.3f}) um "
                            f"is not on the net's {label_layer}")
    else:
        label_layer, at = probe_layer, point
    names = {}
    for piece in pieces:
        if piece is target[0]:
            text, layer, position = label, label_layer, at
        else:
            text, layer, position = piece["name"], piece["layers"][0], piece["at"]
            if text == label:
                text = f"{text}_other"
        names[text] = {"net": piece["base"], "from": piece["net"]}
        cell.shapes(out.layer(*LAYERS[layer].label)).insert(db.Text(text, db.Trans(position)))

    # Write the copy, then the copy without p-taps for the capacitance-only run
    folder.mkdir(parents=True, exist_ok=True)
    out.write(str(folder / "band.gds"), gds_options())
    taps = cut_taps(out, cell)
    out.write(str(folder / "band_c.gds"), gds_options())
    leaves = [{"name": leaf_name(name, bounds_um, array), "cell": name,
               "box": [round(value, 4) for value in (bounds_um.left, bounds_um.bottom, bounds_um.right,
                                                     bounds_um.top)]}
              for name, bounds_um in instances]
    return {"net": spec.name, "kind": spec.kind, "index": spec.index, "held_out": spec.held_out,
            "label": label, "label_layer": label_layer, "label_at": [round(at.x * dbu, 4), round(at.y * dbu, 4)],
            "port": spec.kind == "sense output", "margin": margin,
            "net_box": [round(v * dbu, 4) for v in (bounds.left, bounds.bottom, bounds.right, bounds.top)],
            "band": [round(v * dbu, 4) for v in (box.left, box.bottom, box.right, box.top)],
            "whole_instances": leaves, "labels": names, "p_taps_cut": taps,
            "seconds": round(time.monotonic() - start, 2)}
