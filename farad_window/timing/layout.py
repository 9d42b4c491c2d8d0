"""Cell areas from the macro layout"""

from .. import FlowError

BOUNDARY = (235, 4)   # prBoundary, the cell's placement outline


def cell_areas(kit, cells) -> dict:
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
