# Resync window scan tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import window_scan  # noqa: E402


def table(shape, offsets=(-160, -130, -100, -80, -60, -45, -30, -20, -10, 0, 10, 20, 30, 45, 60, 80, 100, 130, 160)):
    """Six crossings whose delays follow shape(offset) in ps."""
    base = np.array([70.0, 71.0, 70.5, 72.0, 70.2, 71.1]) * 1e-12
    rows = {}
    for offset in offsets:
        moved = shape(offset)
        rows[offset] = None if moved is None else base + np.array([moved, 0, 0, moved / 2, 0, 0]) * 1e-12
    return rows


def test_edges_on_each_side():
    def shape(offset):
        if offset > 45:
            return (offset - 45) * 0.2
        if offset < -80:
            return (-80 - offset) * 0.3
        return 0.0
    plateau, setup, hold, lane = window_scan.window_edges(table(shape))
    assert -80 <= plateau <= 45
    assert setup == 60 and hold == -100
    assert lane == pytest.approx(0.0, abs=1e-9)


def test_sides_are_not_swapped():
    def shape(offset):
        if offset < -20:
            return (-20 - offset) * 0.5
        return 0.0
    _, setup, hold, _ = window_scan.window_edges(table(shape))
    assert hold == -30 and setup is None


def test_lost_crossing_is_an_edge():
    plateau, setup, hold, _ = window_scan.window_edges(table(lambda offset: None if offset >= 100 else 0.0))
    assert setup == 100 and hold is None


def test_lane_off_the_plateau():
    # the delays still move at the lane's phase and settle only for data 45 ps earlier or more
    def shape(offset):
        return max(0.0, (offset + 45) * 0.1)
    plateau, setup, hold, lane = window_scan.window_edges(table(shape))
    assert plateau <= -45
    assert lane == pytest.approx(4.5, abs=0.01)


def test_lost_lane_phase_fails():
    with pytest.raises(ValueError, match="lane's phase"):
        window_scan.window_edges(table(lambda offset: None if offset == 0 else 0.0))
