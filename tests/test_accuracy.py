"""Label accuracy of the wire pair and the 3-D crops against their references"""

import json
from pathlib import Path

import pytest

from farad_window.extraction.label import CLOSED, H, H_FAR, extrapolate, family, read_case, solve_domains, \
    solve_levels, window_problem
from farad_window.extraction.reference import (COUPLING_LIMIT, TOTAL_LIMIT, read_reference, reference_path,
                                               worst_errors)
from farad_window.extraction.stack import read_stack

CASES = Path(__file__).parent / "cases"
CROPS = sorted(path.stem for path in (CASES / "crops").glob("*.json") if not path.stem.endswith(".reference"))


@pytest.fixture(scope="module")
def stack():
    return read_stack()


def test_wire_pair_label_within_half_a_percent(stack):
    """The pair from h, extrapolated, against the Richardson estimate of three levels down to 0.004375 um."""
    case = CASES / "plates/wire_pair.toml"
    reference, record = read_reference(case)
    problem = read_case(case, stack, H)
    # Bisect across the wires and in height: the field does not vary along them
    lower, upper = solve_levels(problem, ["left"], family(problem, ["left"], 2, axes=(0, 2)))
    total = extrapolate(lower.matrix.total("left"), upper.matrix.total("left"))
    coupling = extrapolate(lower.matrix.coupling("left", "right"), upper.matrix.coupling("left", "right"))
    for name, value, expected in (("total", total, reference.total("left")),
                                  ("coupling", coupling, reference.coupling("left", "right"))):
        error = value / expected - 1
        print(f"wire pair {name}: G {lower.unknowns} and G/2 {upper.unknowns} unknowns, {value * 1e15:.6f} fF "
              f"against {expected * 1e15:.6f} fF ({record['written_by']}), {100 * error:+.4f}%")
        assert abs(error) <= TOTAL_LIMIT, name


@pytest.mark.parametrize("name", CROPS)
def test_crop_labels_within_limits(stack, name):
    """Each crop's masters, labelled as a small window, against the estimate from its nested levels."""
    case = CASES / "crops" / f"{name}.json"
    reference, record = read_reference(case)
    manifest = json.loads(case.read_text())
    # Keep the walls where the reference had them: the crops measure the grid's error
    labels = solve_domains(window_problem(manifest, stack, H, H_FAR, CLOSED), manifest["masters"], None,
                           log=print)
    errors = worst_errors(labels.matrix, reference)
    print(f"{name}: G/2 {labels.domains[0].unknowns} unknowns; against {reference_path(case).name} "
          f"({record['run']}): {errors.line()}")
    assert errors.totals == len(manifest["masters"]) and errors.couplings > 0
    assert errors.total <= TOTAL_LIMIT, errors.line()
    assert errors.coupling <= COUPLING_LIMIT, errors.line()
