# Resync post-processing tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import resync_post  # noqa: E402
import resync_stimulus  # noqa: E402


def test_settings_read_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("far_leg_ohms = 50.0001\nui_ps = 400\nwindow_ps = 20\n")
    assert resync_post.read_settings(log) == (pytest.approx(400e-12), pytest.approx(20e-12))
    log.write_text("ui_ps = 400\n")
    with pytest.raises(ValueError, match="window_ps 0 times"):
        resync_post.read_settings(log)
    log.write_text("ui_ps = 400\nui_ps = 500\nwindow_ps = 20\n")
    with pytest.raises(ValueError, match="ui_ps 2 times"):
        resync_post.read_settings(log)


def test_aligned_errors_takes_the_best_shift():
    sent = resync_stimulus.sent_bits()
    values = sent[5:40].copy()
    assert resync_post.aligned_errors(values, sent, range(-16, 17)) == 0
    values[10] ^= 1
    assert resync_post.aligned_errors(values, sent, range(-16, 17)) == 1
    with pytest.raises(ValueError):
        resync_post.aligned_errors(values, sent, range(200, 210))


def test_clock_steps_have_their_signs():
    array = 1e-9 + np.arange(100) * 500e-12
    resync = array.copy()
    sections = resync_stimulus.section_edges()
    first, last = sections["setup"]
    resync[first:last + 1] -= 30e-12
    first, last = sections["hold"]
    resync[first:last + 1] += 25e-12
    steps = resync_post.clock_steps(resync, array, sections)
    assert steps["lane"] == pytest.approx(0.0, abs=1e-15)
    assert steps["setup"] == pytest.approx(-30e-12)
    assert steps["hold"] == pytest.approx(25e-12)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        resync_post.measure_run(tmp_path)
