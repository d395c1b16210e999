# Resync timing measurement tests

import numpy as np
import pytest

from raistep import resync_timing as timing

UI = 500e-12
STEP = 0.25e-12
RAMP = 50e-12
SWING = 0.6
BITS = np.array([0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0,
                 0, 1, 1, 0, 1, 0, 1, 0, 0, 1], dtype=np.uint8)


def clocks(count=BITS.size + 1):
    return 1e-9 + np.arange(count) * UI


def waveform(bits=BITS, rise_delay=60e-12, fall_delay=60e-12, extra=None, moved=None):
    """Differential stream launched by clock edge k with bits[k], linear edges of RAMP."""
    edges = clocks(bits.size + 1)
    t = np.arange(0.0, edges[-1] + UI, STEP)
    v = np.full(t.size, SWING if bits[0] else -SWING)
    for k in range(1, bits.size):
        if bits[k] == bits[k - 1]:
            continue
        delay = rise_delay if bits[k] else fall_delay
        if moved and k in moved:
            delay += moved[k]
        centre = edges[k] + delay
        target = SWING if bits[k] else -SWING
        ramp = np.clip((t - centre) / RAMP + 0.5, 0.0, 1.0)
        after = t >= centre - RAMP / 2
        v[after] = -target + 2 * target * ramp[after]
    if extra is not None:
        spike = np.abs(t - extra) < 20e-12
        v[spike] = -v[spike]
    return t, v


def intervals():
    return np.arange(1, BITS.size)


def test_equal_delays_read_no_distortion_spread_or_offset():
    t, v = waveform()
    stream = timing.slice_stream(t, v, clocks(), 0.8)
    distortion, spread = timing.duty_and_spread(stream, intervals())
    assert abs(distortion) < 0.05e-12
    assert spread < 0.05e-12
    largest, mean = timing.main_post_offset(stream, stream, intervals())
    assert largest == 0.0 and mean == 0.0
    assert timing.bit_errors(stream, intervals(), BITS[1:]) == 0


def test_known_distortion_has_its_sign():
    t, v = waveform(rise_delay=63e-12, fall_delay=60e-12)
    stream = timing.slice_stream(t, v, clocks(), 0.8)
    distortion, _ = timing.duty_and_spread(stream, intervals())
    assert distortion == pytest.approx(3e-12, abs=0.05e-12)
    t, v = waveform(rise_delay=60e-12, fall_delay=63e-12)
    distortion, _ = timing.duty_and_spread(timing.slice_stream(t, v, clocks(), 0.8), intervals())
    assert distortion == pytest.approx(-3e-12, abs=0.05e-12)


def test_spread_takes_the_worse_direction():
    changes = [k for k in range(1, BITS.size) if BITS[k] != BITS[k - 1]]
    rising = [k for k in changes if BITS[k]]
    falling = [k for k in changes if not BITS[k]]
    for late, early in ((rising[3], falling[2]), (falling[2], rising[3])):
        t, v = waveform(moved={late: 1.5e-12, early: -0.5e-12})
        _, spread = timing.duty_and_spread(timing.slice_stream(t, v, clocks(), 0.8), intervals())
        assert spread == pytest.approx(1.5e-12, abs=0.05e-12)


def test_offset_is_post_minus_main():
    t, main_v = waveform()
    _, post_v = waveform(rise_delay=62e-12, fall_delay=62e-12)
    main = timing.slice_stream(t, main_v, clocks(), 0.8)
    post = timing.slice_stream(t, post_v, clocks(), 0.8)
    largest, mean = timing.main_post_offset(main, post, intervals())
    assert largest == pytest.approx(2e-12, abs=0.05e-12)
    assert mean == pytest.approx(2e-12, abs=0.05e-12)
    largest, _ = timing.main_post_offset(post, main, intervals())
    assert largest == pytest.approx(-2e-12, abs=0.05e-12)


def test_zero_crossing_error_follows_the_distortion():
    # Rising edges 4 ps late meet the falling ones half of 4 ps of slope below zero.
    t, v = waveform(rise_delay=64e-12, fall_delay=60e-12)
    stream = timing.slice_stream(t, v, clocks(), 0.8)
    level = timing.zero_crossing_error(t, v, stream, intervals())
    assert level == pytest.approx(-2 * SWING / RAMP * 2e-12, abs=1e-3)
    t, v = waveform()
    level = timing.zero_crossing_error(t, v, timing.slice_stream(t, v, clocks(), 0.8), intervals())
    assert abs(level) < 1e-3


def test_missing_crossing_fails():
    bits = BITS.copy()
    t, v = waveform()
    stream = timing.slice_stream(t, v, clocks(), 0.8)

    # A crossing after the sampling point leaves its interval without a crossing for its bit.
    k = int(np.nonzero(bits[1:] != bits[:-1])[0][4]) + 1
    t, v = waveform(moved={k: 0.75 * UI})
    late = timing.slice_stream(t, v, clocks(), 0.8)
    assert k in late.faults(intervals())
    with pytest.raises(ValueError, match="missing or extra"):
        timing.duty_and_spread(late, intervals())
    assert timing.bit_errors(late, intervals(), BITS[1:]) > timing.bit_errors(stream, intervals(), BITS[1:])

    # A crossing a whole interval late shifts the bit, which only the sent bits show.
    t, v = waveform(moved={k: 0.9 * UI})
    shifted = timing.slice_stream(t, v, clocks(), 0.8)
    with pytest.raises(ValueError, match="differ from the sent"):
        timing.duty_and_spread(shifted, intervals(), BITS[1:])
    with pytest.raises(ValueError, match="differ from the sent"):
        timing.zero_crossing_error(t, v, shifted, intervals(), BITS[1:])
    assert timing.bit_errors(shifted, intervals(), BITS[1:]) > 0


def test_extra_crossing_fails():
    quiet = int(np.nonzero(BITS[1:] == BITS[:-1])[0][2]) + 1
    t, v = waveform(extra=clocks()[quiet] + 250e-12)
    stream = timing.slice_stream(t, v, clocks(), 0.8)
    assert quiet in stream.faults(intervals())
    with pytest.raises(ValueError):
        timing.main_post_offset(stream, stream, intervals())


def test_window_movement_both_orders():
    bits = np.tile(np.array([1, 0, 1, 0, 1, 1, 1, 0], dtype=np.uint8), 4)
    first = np.arange(8, 16)
    second = np.arange(16, 24)
    t, v = waveform(bits, moved={18: 1.5e-12})
    stream = timing.slice_stream(t, v, clocks(bits.size + 1), 0.8)
    assert timing.window_movement(stream, first, second) == pytest.approx(1.5e-12, abs=0.05e-12)
    assert timing.window_movement(stream, second, first) == pytest.approx(1.5e-12, abs=0.05e-12)
    t, v = waveform(bits, moved={18: -0.7e-12, 20: 2.5e-12})
    stream = timing.slice_stream(t, v, clocks(bits.size + 1), 0.8)
    assert timing.window_movement(stream, first, second) == pytest.approx(2.5e-12, abs=0.05e-12)


def test_window_movement_fails_on_a_lost_crossing():
    bits = np.tile(np.array([1, 0, 1, 0, 1, 1, 1, 0], dtype=np.uint8), 4)
    t, v = waveform(bits, moved={18: 0.9 * UI})
    stream = timing.slice_stream(t, v, clocks(bits.size + 1), 0.8)
    with pytest.raises(ValueError, match="other bits"):
        timing.window_movement(stream, np.arange(8, 16), np.arange(16, 24))
    with pytest.raises(ValueError):
        timing.window_movement(stream, np.arange(8, 16), np.arange(17, 25))


def test_holds_time_each_crossing_from_its_closing_edge():
    closing = 1e-9 + np.arange(12) * UI
    t = np.arange(0.0, closing[-1] + UI, STEP)
    level = np.zeros(t.size)
    for k, after in ((2, 70e-12), (5, 40e-12), (8, 90e-12)):
        level = np.where(t >= closing[k] + after, 1.0 - level[np.searchsorted(t, closing[k] + after) - 1], level)
    hold, setup, values = timing.holds(t, level * 1.2, closing, 0.6)
    assert hold == pytest.approx(40e-12, abs=STEP)
    assert setup == pytest.approx(UI - 90e-12, abs=STEP)
    assert list(values[:4]) == [0, 0, 0, 1]


def test_holds_fail_on_two_crossings_in_one_interval():
    closing = 1e-9 + np.arange(8) * UI
    t = np.arange(0.0, closing[-1] + UI, STEP)
    v = np.where((t > closing[3] + 100e-12) & (t < closing[3] + 200e-12), 1.2, 0.0)
    with pytest.raises(ValueError, match="crosses 2 times"):
        timing.holds(t, v, closing, 0.6)
    with pytest.raises(ValueError, match="never crosses"):
        timing.holds(t, np.zeros(t.size), closing, 0.6)


def test_garbled_input_fails():
    t, v = waveform()
    with pytest.raises(ValueError):
        timing.slice_stream(t, v, clocks()[::-1], 0.8)
    with pytest.raises(ValueError):
        timing.slice_stream(t, v, clocks(), 1.2)
    with pytest.raises(ValueError):
        timing.slice_stream(t[:10], v, clocks(), 0.8)


def test_deck_stimulus_is_the_generators():
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import resync_stimulus as stimulus

    text = stimulus.DECK.read_text()
    assert stimulus.written_stimulus(text) == stimulus.stimulus()
    with pytest.raises(ValueError):
        stimulus.written_stimulus(text.replace(stimulus.END, ""))


def test_window_repeats_carry_the_same_history():
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import resync_stimulus as stimulus

    sent = stimulus.sent_bits()
    sections = stimulus.section_edges()
    first = {name: stimulus.bit_of_edge(edges[0]) for name, edges in sections.items()}
    lane = sent[first["lane"] - 4:first["lane"] + 8]
    for name in ("setup", "hold"):
        assert np.array_equal(sent[first[name] - 4:first[name] + 8], lane)
    main = lane[4:]
    assert np.any(np.diff(main.astype(int)) > 0) and np.any(np.diff(main.astype(int)) < 0)


def test_a_shortened_interval_is_still_sliced_inside():
    t, v = waveform()
    edges = clocks().copy()
    edges[20:] -= 0.3 * UI
    stream = timing.slice_stream(t, v, edges, 0.8)
    assert stream.bits.size == edges.size - 1
    with pytest.raises(ValueError):
        timing.slice_stream(t, v, edges, 0.0)
