"""SPEF of the long nets"""

import pytest

from farad_window import FlowError
from farad_window.timing import spef
from farad_window.timing.rc import Network, reduce_network

FF = 1e-15


def asymmetric_model() -> spef.NetModel:
    """A word line of two segments, 100 and 300 ohm, with 10 and 30 fF and one load pin at each node."""
    network = Network("wl_0_7", [("drv_wl_0_7:Z", "wl_0_7:1", 100.0), ("wl_0_7:1", "bitcell_r7_c1:wl0", 300.0)],
                      {"wl_0_7:1": 10 * FF, "bitcell_r7_c1:wl0": 30 * FF}, ["drv_wl_0_7:Z"],
                      {"bitcell_r7_c1:wl0": "bitcell_r7_c1:wl0"})
    return spef.NetModel("wl_0_7", "word line", network, "drv_wl_0_7:Z", "wordline_driver",
                         {"bitcell_r7_c1:wl0": "wl0"}, 40 * FF)


def test_near_capacitance_goes_to_c2_and_far_to_c1(tmp_path):
    model = asymmetric_model()
    reduced = reduce_network(model.network, {"bitcell_r7_c1:wl0": 2 * FF})
    path = tmp_path / "reduced.spef"
    path.write_text(spef.reduced_text([model], {model.name: reduced}))
    found = spef.read_spef(path)["wl_0_7"]
    c2, resistance, c1 = found.pi
    print(f"*C2_R1_C1 {c2 / FF:.4f} fF {resistance:.3f} ohm {c1 / FF:.4f} fF; c_near {reduced.c_near / FF:.4f}, "
          f"c_far {reduced.c_far / FF:.4f} fF")
    assert reduced.c_near < reduced.c_far
    assert c2 == pytest.approx(reduced.c_near, rel=1e-5, abs=0)
    assert c1 == pytest.approx(reduced.c_far, rel=1e-5, abs=0)
    assert resistance == pytest.approx(reduced.resistance, rel=1e-5, abs=0)
    assert found.total == pytest.approx(42 * FF, rel=1e-5, abs=0)
    assert found.loads["bitcell_r7_c1:wl0"] == pytest.approx(100 * 42 * FF + 300 * 32 * FF, rel=1e-5, abs=0)


def test_full_spef_keeps_every_element(tmp_path):
    model = asymmetric_model()
    path = tmp_path / "full.spef"
    path.write_text(spef.full_text([model]))
    found = spef.read_spef(path)["wl_0_7"]
    print(f"*D_NET total {found.total / FF:.4f} fF, capacitors {found.caps / FF:.4f} fF, {found.resistors} resistors")
    assert found.kind == "D_NET" and found.resistors == 2
    assert found.total == pytest.approx(40 * FF, rel=1e-5, abs=0)
    assert found.caps == pytest.approx(40 * FF, rel=1e-5, abs=0)


@pytest.mark.parametrize("line", ["1 wl_0_7:1 ten", "*RESIST", "2 wl_0_7:1 wl_0_7:2 -5"])
def test_garbled_spef_line_fails_with_its_line(tmp_path, line):
    path = tmp_path / "full.spef"
    lines = spef.full_text([asymmetric_model()]).splitlines()
    place = lines.index("*RES") + 1
    lines.insert(place, line)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FlowError) as caught:
        spef.read_spef(path)
    print(f"garbled {line!r}: {caught.value}")
    assert f"{path}:{place + 1}:" in str(caught.value)


def test_net_without_end_fails(tmp_path):
    path = tmp_path / "full.spef"
    path.write_text(spef.full_text([asymmetric_model()]).replace("*END", ""))
    with pytest.raises(FlowError, match="no \\*END"):
        spef.read_spef(path)


@pytest.mark.parametrize("error, passes", [(0.000999, True), (-0.000999, True), (0.001, False), (-0.001, False),
                                            (0.001001, False)])
def test_total_check_at_its_limit(error, passes):
    expected = 140 * FF
    written = expected * (1 + error)
    print(f"total {error:+.4%} off: {'passes' if passes else 'fails'}")
    if passes:
        assert spef.check_total(written, expected, "net") == pytest.approx(error, rel=1e-6, abs=0)
    else:
        with pytest.raises(FlowError, match="limit 0.1%"):
            spef.check_total(written, expected, "net")


def test_verilog_binds_each_bit_cell_once():
    word = asymmetric_model()
    bit = spef.NetModel("bl_0_1", "bit line", Network("bl_0_1", [], {}, ["bl_0_1"], {}), "bl_0_1", None,
                        {"bitcell_r7_c1:bl0": "bl0"}, FF)
    text = spef.verilog_text([word, bit])
    print(text)
    assert "  bitcell_load bitcell_r7_c1 (.bl0(bl_0_1), .wl0(wl_0_7));" in text
    assert "  wordline_driver drv_wl_0_7 (.A(wl_0_7_a), .B(wl_0_7_b), .Z(wl_0_7));" in text
    assert text.count("bitcell_load ") == 1
    assert spef.ideal_drivers([word, bit]) == ["wl_0_7_a", "wl_0_7_b"]
    assert spef.ideal_drivers([word, bit], reduced=True) == ["wl_0_7_a", "wl_0_7_b", "bl_0_1"]


def test_net_without_load_pin_fails():
    with pytest.raises(FlowError, match="no pin of bitcell_load"):
        spef.load_pin("dout0[3]")
