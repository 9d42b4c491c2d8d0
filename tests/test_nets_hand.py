"""Squares and per-length scaling of the word-line check"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import nets_hand_check  # noqa: E402

# A strip 10 um long and 0.2 um wide, with a via landing 1 um long and 0.1 um deep below it at x = 4 um
STRIP = [(0.0, 0.0, 10.0, 0.2), (4.0, -0.1, 5.0, 0.0)]


def test_squares_of_a_strip_with_a_landing():
    count, pieces = nets_hand_check.squares(STRIP, 0.0, 10.0)
    print(f"squares {count:.4f} in {len(pieces)} pieces: {pieces}")

    # Expect 4 / 0.2 + 1 / 0.3 + 5 / 0.2 = 20 + 3.3333 + 25 squares
    assert count == pytest.approx(20 + 1 / 0.3 + 25, rel=1e-12)
    assert [(left, right) for left, right, _ in pieces] == [(0.0, 4.0), (4.0, 5.0), (5.0, 10.0)]
    assert [width for _, _, width in pieces] == pytest.approx([0.2, 0.3, 0.2])


def test_squares_between_two_places_inside_the_strip():
    count, _ = nets_hand_check.squares(STRIP, 2.0, 8.0)
    print(f"squares from 2 to 8 um: {count:.4f}")

    # Expect 2 / 0.2 + 1 / 0.3 + 3 / 0.2 = 10 + 3.3333 + 15 squares
    assert count == pytest.approx(10 + 1 / 0.3 + 15, rel=1e-12)


def test_overlapping_boxes_count_their_width_once():
    count, _ = nets_hand_check.squares([(0.0, 0.0, 3.0, 0.2), (0.0, 0.1, 3.0, 0.3)], 0.0, 3.0)
    print(f"squares of two overlapping boxes: {count:.4f}")

    # Expect the joined width of 0.3 um: 3 / 0.3 = 10 squares
    assert count == pytest.approx(10.0, rel=1e-12)


def test_per_length_scaling_takes_the_windows_together():
    per_length, estimate = nets_hand_check.scaled([(6.7, 20.0), (3.2, 10.0), (1.45, 4.5)], 200.0)
    print(f"per length {per_length:.5f} fF/um, estimate {estimate:.3f} fF")

    # Expect (6.7 + 3.2 + 1.45) / (20 + 10 + 4.5) = 11.35 / 34.5 fF/um, and 200 um of it
    assert per_length == pytest.approx(11.35 / 34.5, rel=1e-12)
    assert estimate == pytest.approx(200 * 11.35 / 34.5, rel=1e-12)

