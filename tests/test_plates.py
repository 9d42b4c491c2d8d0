"""Plate capacitance parts"""

import pytest

from farad_window import FlowError
from farad_window.extraction.plates import closed_form, split
from farad_window.extraction.stack import read_stack


def test_split_recovers_the_area_and_edge_parts_by_hand():
    # Take c(w) = 2 w + 2 * 3 at widths 12 and 36: 30 and 78
    area, edge = split((12.0, 36.0), (30.0, 78.0))
    print(f"area {area}, edge {edge}")
    assert (area, edge) == pytest.approx((2.0, 3.0), rel=1e-12)


@pytest.mark.parametrize("widths", [(36.0, 12.0), (12.0, 12.0)])
def test_split_of_widths_that_do_not_grow_fails(widths):
    with pytest.raises(FlowError, match="must grow"):
        split(widths, (30.0, 78.0))


def test_closed_form_of_met1_over_the_substrate():
    stack = read_stack()
    per_area = closed_form(stack, 0.0, stack.conductors["met1"].bottom)
    print(f"met1 over the substrate: {per_area * 1e18:.3f} aF/um2")
    assert per_area * 1e18 == pytest.approx(26.01, abs=0.01)


def test_closed_form_with_no_dielectric_between_fails():
    with pytest.raises(FlowError, match="no dielectric"):
        closed_form(read_stack(), 1.0, 1.0)
