"""Cell areas from the layout"""

import re

from .. import FlowError

BOUNDARY = (235, 4)   # prBoundary, the cell's placement outline


def macro_areas(kit, cells) -> dict:
    """Return each cell's placement area in square micrometres, from its prBoundary box."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(kit.macro_gds))
    except RuntimeError as error:
        raise FlowError(f"cannot read {kit.macro_gds}: {error}") from error
    boundary = layout.find_layer(*BOUNDARY)
    areas = {}
    for cell in cells:
        found = layout.cell(cell.layout)
        if found is None:
            raise FlowError(f"cell {cell.layout} not found in {kit.macro_gds}")
        if boundary is None or found.dbbox_per_layer(boundary).empty():
            raise FlowError(f"cell {cell.layout} in {kit.macro_gds} has no prBoundary "
                            f"({BOUNDARY[0]}/{BOUNDARY[1]})")
        box = found.dbbox_per_layer(boundary)
        areas[cell.name] = round(box.width() * box.height(), 6)
    return areas


def lef_areas(kit, library, cells) -> dict:
    """Return each cell's area from the SIZE of its MACRO in the kit library's LEF."""
    path = kit.cell_lef(library)
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error
    areas = {}
    for cell in cells:
        found = re.search(rf"^MACRO {re.escape(cell.layout)}\s*$(.*?)^END {re.escape(cell.layout)}\s*$",
                          text, re.M | re.S)
        if found is None:
            raise FlowError(f"cell {cell.layout} not found in {path}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", found.group(1), re.M)
        if size is None:
            raise FlowError(f"cell {cell.layout} in {path} has no SIZE")
        areas[cell.name] = round(float(size.group(1)) * float(size.group(2)), 6)
    return areas


def cell_areas(kit, cells) -> dict:
    """Return each cell's area in square micrometres: macro cells from the GDS, kit cells from the LEF."""
    macro = [cell for cell in cells if cell.source == "macro"]
    areas = macro_areas(kit, macro) if macro else {}
    libraries = sorted({cell.source for cell in cells if cell.source != "macro"})
    for library in libraries:
        areas.update(lef_areas(kit, library, [cell for cell in cells if cell.source == library]))
    return areas
