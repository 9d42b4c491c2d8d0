"""Process stack"""

import re

import pytest

from farad_window import FlowError
from farad_window.kit import open_kit
from farad_window.extraction.magic import kit_files
from farad_window.extraction.stack import EPSILON0, read_stack

HEIGHT = re.compile(r"^\s*height\s+(\S+)\s+(\S+)\s+(\S+)")
SMALL_STACK = """\
[[dielectric]]
name = "psg"
k = 3.9
bottom = 0.0

[[dielectric]]
name = "lint"
k = 7.3
bottom = 0.9

[[dielectric]]
name = "nild2"
k = 4.05
bottom = 1.0

[conductor.met1]
magic = "allm1"
bottom = 1.4
thickness = 0.36
"""


def magic_heights() -> dict:
    """Return the bottom and thickness of every layer in the height lines of Magic's tech file."""
    _, tech = kit_files(open_kit())
    heights = {}
    for line in tech.read_text(errors="replace").splitlines():
        found = HEIGHT.match(line)
        if found:
            for name in found.group(1).split(","):
                heights[name] = (float(found.group(2)), float(found.group(3)))
    print(f"{tech}: {len(heights)} height entries")
    return heights


def test_layers_match_magic_heights():
    stack, heights = read_stack(), magic_heights()
    assert stack.conductors and stack.cuts
    for layer in stack.layers.values():
        assert layer.magic in heights, f"{layer.name}: {layer.magic} has no height line in the tech file"
        bottom, thickness = heights[layer.magic]
        print(f"{layer.name} ({layer.magic}): stack {layer.bottom} + {layer.thickness}, "
              f"Magic {bottom} + {thickness}")
        assert layer.bottom == pytest.approx(bottom, abs=1e-9)
        assert layer.thickness == pytest.approx(thickness, abs=1e-9)


def test_met1_plate_over_substrate():
    stack = read_stack()
    top = stack.conductors["met1"].bottom

    # Add up t/k of the planar layers under met1
    resistance = 0.0
    for layer in stack.dielectrics:
        thickness = min(layer.top, top) - max(layer.bottom, 0.0)
        if thickness > 0:
            print(f"{layer.name}: {thickness:.4f} um, k {layer.k}")
            resistance += thickness / layer.k
    per_area = EPSILON0 / resistance / 1e-18
    print(f"met1 over the substrate: {per_area:.3f} aF/um2, expected 26.01")
    assert per_area == pytest.approx(26.01, abs=0.05)


def test_small_stack_reads(tmp_path):
    path = tmp_path / "stack.toml"
    path.write_text(SMALL_STACK)
    stack = read_stack(path)
    spans = [(layer.name, layer.bottom, layer.top) for layer in stack.dielectrics]
    print(f"dielectrics {spans}, met1 top {stack.conductors['met1'].top}")
    assert spans == [("psg", 0.0, 0.9), ("lint", 0.9, 1.0), ("nild2", 1.0, float("inf"))]
    assert stack.conductors["met1"].top == pytest.approx(1.76)


@pytest.mark.parametrize("case, before, after, message", [
    ("dielectric without k", "k = 4.05\n", "", "nild2 has no k"),
    ("conductor without thickness", "thickness = 0.36\n", "", "met1 has no thickness"),
    ("garbled TOML", "[conductor.met1]", "[conductor.met1", "Expected"),
    ("dielectric below the one before", "bottom = 1.0\n", "bottom = 0.5\n", "nild2 does not start above lint"),
    ("dielectric on the one before", "bottom = 1.0\n", "bottom = 0.9\n", "nild2 does not start above lint"),
])
def test_bad_stack_fails(tmp_path, case, before, after, message):
    assert SMALL_STACK.count(before) == 1
    path = tmp_path / "stack.toml"
    path.write_text(SMALL_STACK.replace(before, after))
    with pytest.raises(FlowError, match=re.escape(str(path))) as caught:
        read_stack(path)
    print(f"{case} -> {caught.value}")
    assert message in str(caught.value)


def test_missing_stack_fails(tmp_path):
    path = tmp_path / "none.toml"
    with pytest.raises(FlowError, match=re.escape(f"cannot read stack {path}")) as caught:
        read_stack(path)
    print(f"missing file -> {caught.value}")


@pytest.mark.parametrize("text", ["dielectric = 3\n", "[[conductor]]\nbottom = 1.0\n",
                                  '[[dielectric]]\nk = 3.9\nbottom = 0.0\n[conductor.met1]\nbottom = 1.0\n'
                                  'thickness = 0.3\nconformal = 1\n'])
def test_stack_of_the_wrong_form_fails(tmp_path, text):
    path = tmp_path / "stack.toml"
    path.write_text(text)
    print(f"stack text: {text!r}")
    with pytest.raises(FlowError):
        read_stack(path)
