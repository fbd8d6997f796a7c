# ============================================================================
# test_layout_cuts.py   contact cut placement of the drawing primitives
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import devices  # noqa: E402

STEPS = round(1 / devices.GRID)   # grid steps in a micrometre


def on_grid(value):
    return abs(value * STEPS - round(value * STEPS)) < 1e-6


def check(centres, start, stop, size, space):
    assert centres == sorted(centres)
    for left, right in zip(centres, centres[1:]):
        assert right - left >= size + space - 1e-9
    assert all(on_grid(c) for c in centres)
    assert centres[0] - size / 2 >= start - 1e-9
    assert centres[-1] + size / 2 <= stop + 1e-9


# ----------------------------------------------------------------------------
# Known cases
# ----------------------------------------------------------------------------

def test_finger_of_4875_keeps_mcon_spacing():
    # a 4.875 um finger once put two mcon cuts 0.185 um apart
    start, stop = 0.08, 4.875 - 0.08
    centres = devices.cut_positions(start, stop, 0.17, 0.19)
    check(centres, start, stop, 0.17, 0.19)
    assert len(centres) == 13


def test_single_cut_is_centred():
    assert devices.cut_positions(0.0, 0.17, 0.17, 0.17) == [0.085]
    assert devices.cut_positions(1.0, 1.33, 0.17, 0.17) == [1.165]


def test_count_fills_the_box():
    assert len(devices.cut_positions(0.0, 1.19, 0.17, 0.17)) == 4
    assert len(devices.cut_positions(0.0, 1.18, 0.17, 0.17)) == 3


# ----------------------------------------------------------------------------
# Every width on the grid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("size, space", [(0.17, 0.17), (0.17, 0.19), (0.15, 0.17),
                                         (0.2, 0.2), (0.19, 0.21), (0.2, 0.4)])
def test_spacing_and_bounds_for_every_width(size, space):
    for offset in (0.0, 0.765, 1.235):
        for steps in range(round(size * STEPS), 1400):
            start = offset
            stop = offset + steps / STEPS
            check(devices.cut_positions(start, stop, size, space), start, stop, size, space)
