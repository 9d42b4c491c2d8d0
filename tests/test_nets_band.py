"""Long nets from the macro"""

import json
import shutil
from pathlib import Path

import pytest

from farad_window import FlowError
from farad_window.kit import open_kit
from farad_window.timing import nets
from farad_window.timing.band import NetSpec, array_grid, device_cells, make_band

CASE = Path(__file__).parent / "cases/nets/dout1_17_"
NET = "dout1[17]"


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def macro(kit):
    from farad_window.extraction.windows import connectivity, read_macro

    print("reading the macro and extracting its connectivity with KLayout")
    layout, top = read_macro(kit)
    return layout, top, connectivity(layout, top)


def copy_case(folder: Path) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("band.gds", "band_c.gds"):
        shutil.copy(CASE / name, folder / name)
    return json.loads((CASE / "band.json").read_text())


def test_band_copy_of_a_sense_output_is_the_committed_case(macro, tmp_path):
    layout, top, l2n = macro
    spec = NetSpec(NET, "sense output", 17, False)
    manifest = make_band(layout, top, l2n, spec, 2.0, tmp_path, device_cells(layout), {}, array_grid(layout, top))
    committed = json.loads((CASE / "band.json").read_text())
    print(f"{NET}: {len(manifest['whole_instances'])} whole instances, {len(manifest['labels'])} labels, "
          f"{manifest['p_taps_cut']} p-taps cut, band {manifest['band']}")
    for name in ("band.gds", "band_c.gds"):
        assert (tmp_path / name).read_bytes() == (CASE / name).read_bytes(), name
    del manifest["seconds"], committed["seconds"]
    assert json.loads(json.dumps(manifest)) == committed


def test_sense_output_from_its_band_copy(kit, tmp_path):
    manifest = copy_case(tmp_path)
    result = nets.extract_net(tmp_path, manifest, kit, "magic")
    spice = tmp_path / "net.spice"
    spice.write_text(nets.spice_text(result, manifest))
    written = nets.written_total(spice)
    print(f"{NET}: {len(result['resistors'])} resistors, {len(result['nodes'])} nodes, {result['far_ohms']:.1f} ohm "
          f"to {result['far_sink']}, C-only {result['c_only'] * 1e15:.4f} fF, written {written * 1e15:.4f} fF, "
          f"Magic's RC {result['rc_magic'] * 1e15:.4f} fF, weights by {result['weights_from']}")
    error = nets.check_total(written, result["c_only"], NET)
    assert abs(error) < 1e-6

    # Check the pin is the sink and the sense amplifier's two output devices drive
    roles = sorted((pin["role"], pin["instance"].split("_x")[0], pin["terminal"]) for pin in result["pins"])
    print(f"pins: {roles}")
    assert [role for role in roles if role[0] == "sink"] == [("sink", "pin", "pin")]
    drivers = [role for role in roles if role[0] == "driver"]
    assert len(drivers) == 2 and all(role[1] == "openram_sense_amp" for role in drivers)

    # Check the substrate and vssd1 stay apart
    others = {other: kind for other, kind, _ in result["capacitors"]}
    print(f"capacitors to: {sorted(others)}")
    assert others.get("substrate") == "substrate" and others.get("vssd1") == "coupling"
    assert result["far_sink"] == manifest["label"] and result["far_ohms"] > 0


def test_label_off_its_net_is_not_found(kit, tmp_path):
    import klayout.db as db

    manifest = copy_case(tmp_path)

    # Move the net's label to the band's corner, where no met4 lies
    layout = db.Layout()
    layout.read(str(tmp_path / "band.gds"))
    cell = layout.top_cell()
    index = layout.find_layer(71, 5)
    corner = db.Point(round(manifest["band"][0] / layout.dbu) + 10, round(manifest["band"][1] / layout.dbu) + 10)
    moved = 0
    for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
        if shape.text_string == manifest["label"]:
            shape.text = db.Text(manifest["label"], db.Trans(corner))
            moved += 1
    assert moved == 1
    layout.write(str(tmp_path / "band.gds"))
    manifest["label_at"] = [round(corner.x * layout.dbu, 4), round(corner.y * layout.dbu, 4)]
    with pytest.raises(FlowError) as caught:
        nets.extract_net(tmp_path, manifest, kit, "magic")
    print(f"refused: {caught.value}")
    assert "not found at" in str(caught.value)
    assert f"({manifest['label_at'][0]:.3f}, {manifest['label_at'][1]:.3f}) um on met4" in str(caught.value)
