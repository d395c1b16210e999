# Differential crossing delay tests

import numpy as np
import pytest

from raistep import crossing

UI = 500e-12
STEP = 0.5e-12
EDGE_TAU = 20e-12
CLOCK_START = 1e-9
PATTERN = np.array([0] * 4 + [0, 0, 1, 1] * 17 + [1, 0] * 4 + [1, 1, 1, 0, 0, 0] + [0] * 4, dtype=np.uint8)
RESYNC_WINDOW = (-0.25 * UI, 0.75 * UI)
PAD_WINDOW = (0.0, UI)


def clock_times(count):
    return CLOCK_START + np.arange(count) * UI


def stream(t, bits, rise, fall, amplitude=0.6):
    """Differential output of one stream, bit k launched by clock edge k - 1 after its own delay."""
    v = np.full(t.shape, amplitude * (2.0 * bits[0] - 1))
    for k in range(1, bits.size):
        if bits[k] != bits[k - 1]:
            centre = CLOCK_START + (k - 1) * UI + (rise if bits[k] else fall)
            v += amplitude * (2.0 * bits[k] - 1) * (1 + np.tanh((t - centre) / EDGE_TAU))
    return v


def waveforms(main_rise=60e-12, main_fall=60e-12, post_rise=60e-12, post_fall=60e-12,
              pad_main=(140e-12, 140e-12), pad_post=(131e-12, 131e-12), main_ma=2.5, post_ma=1.5):
    """Resync outputs and pads of a lane whose post stream carries the main bits one UI late."""
    main_bits = PATTERN
    post_bits = np.concatenate([[PATTERN[0]], PATTERN[:-1]])
    t = np.arange(0, CLOCK_START + (PATTERN.size + 1) * UI, STEP)
    resync_main = stream(t, main_bits, main_rise, main_fall)
    resync_post = stream(t, post_bits, post_rise, post_fall)
    pads = 0.05 * (main_ma * stream(t, main_bits, *pad_main, 1.0) - post_ma * stream(t, post_bits, *pad_post, 1.0))
    return t, clock_times(PATTERN.size - 1)[2:-3], resync_main, resync_post, pads


def measured(t, clocks, resync_main, resync_post, pads):
    main, _, main_bits = crossing.stream_delays(t, resync_main, clocks, RESYNC_WINDOW, PATTERN)
    post, _, post_bits = crossing.stream_delays(t, resync_post, clocks, RESYNC_WINDOW, PATTERN)
    pad_main, pad_post, edges = crossing.pad_delays(t, pads, clocks, main_bits, post_bits, PAD_WINDOW)
    return {name: {direction: float(np.mean(values)) for direction, values in delays.items()}
            for name, delays in (("main", main), ("post", post), ("pad_main", pad_main), ("pad_post", pad_post))}


def test_equal_delays(report):
    report("every stream at 60 ps and both pad streams at 140 ps")
    figures = measured(*waveforms(pad_post=(140e-12, 140e-12)))
    for name, expected in (("main", 60e-12), ("post", 60e-12), ("pad_main", 140e-12), ("pad_post", 140e-12)):
        for direction in ("rise", "fall"):
            assert figures[name][direction] == pytest.approx(expected, abs=0.05e-12), (name, direction)


@pytest.mark.parametrize("rise, fall", [(70e-12, 50e-12), (50e-12, 70e-12)])
def test_duty_cycle_distortion(report, rise, fall):
    report(f"main stream rising at {rise * 1e12:.0f} ps and falling at {fall * 1e12:.0f} ps, at the resync "
           "output and at the pads")
    figures = measured(*waveforms(main_rise=rise, main_fall=fall, pad_main=(rise + 80e-12, fall + 80e-12)))
    assert figures["main"]["rise"] == pytest.approx(rise, abs=0.05e-12)
    assert figures["main"]["fall"] == pytest.approx(fall, abs=0.05e-12)
    assert figures["pad_main"]["rise"] == pytest.approx(rise + 80e-12, abs=0.05e-12)
    assert figures["pad_main"]["fall"] == pytest.approx(fall + 80e-12, abs=0.05e-12)
    assert figures["post"]["rise"] == pytest.approx(60e-12, abs=0.05e-12)


@pytest.mark.parametrize("main, post", [(140e-12, 131e-12), (131e-12, 140e-12)])
def test_main_to_post_offset(report, main, post):
    report(f"main pad delay {main * 1e12:.0f} ps against post {post * 1e12:.0f} ps")
    figures = measured(*waveforms(pad_main=(main, main), pad_post=(post, post)))
    for direction in ("rise", "fall"):
        assert figures["pad_main"][direction] == pytest.approx(main, abs=0.05e-12)
        assert figures["pad_post"][direction] == pytest.approx(post, abs=0.05e-12)


def test_post_directions_follow_its_data(report):
    report("post data rising at 125 ps and falling at 135 ps, though its rise lowers the output")
    figures = measured(*waveforms(pad_post=(125e-12, 135e-12), post_rise=55e-12, post_fall=65e-12))
    assert figures["pad_post"]["rise"] == pytest.approx(125e-12, abs=0.05e-12)
    assert figures["pad_post"]["fall"] == pytest.approx(135e-12, abs=0.05e-12)
    assert figures["post"]["rise"] == pytest.approx(55e-12, abs=0.05e-12)
    assert figures["post"]["fall"] == pytest.approx(65e-12, abs=0.05e-12)


def test_post_tap_with_the_main_sign(report):
    report("post pairs wired with the main tap's sign: post rising at 125 ps and falling at 135 ps raises the output")
    t, clocks, resync_main, resync_post, pads = waveforms(pad_post=(125e-12, 135e-12), post_ma=-1.5)
    _, _, main_bits = crossing.stream_delays(t, resync_main, clocks, RESYNC_WINDOW, PATTERN)
    _, _, post_bits = crossing.stream_delays(t, resync_post, clocks, RESYNC_WINDOW, PATTERN)
    main, post, _ = crossing.pad_delays(t, pads, clocks, main_bits, post_bits, PAD_WINDOW, post_subtracted=False)
    assert float(np.mean(post["rise"])) == pytest.approx(125e-12, abs=0.05e-12)
    assert float(np.mean(post["fall"])) == pytest.approx(135e-12, abs=0.05e-12)
    assert float(np.mean(main["rise"])) == pytest.approx(140e-12, abs=0.05e-12)
    with pytest.raises(ValueError, match="moves against its data"):
        crossing.pad_delays(t, pads, clocks, main_bits, post_bits, PAD_WINDOW)
    t, clocks, resync_main, resync_post, pads = waveforms()
    with pytest.raises(ValueError, match="moves against its data"):
        crossing.pad_delays(t, pads, clocks, main_bits, post_bits, PAD_WINDOW, post_subtracted=False)


def test_counts(report):
    report("17 or more pad edges of each stream and direction, and a count of 40 refused")
    t, clocks, resync_main, resync_post, pads = waveforms()
    _, _, main_bits = crossing.stream_delays(t, resync_main, clocks, RESYNC_WINDOW, PATTERN)
    _, _, post_bits = crossing.stream_delays(t, resync_post, clocks, RESYNC_WINDOW, PATTERN)
    main, post, edges = crossing.pad_delays(t, pads, clocks, main_bits, post_bits, PAD_WINDOW)
    assert min(values.size for delays in (main, post) for values in delays.values()) >= 17
    assert edges.clock.size == np.count_nonzero((np.diff(main_bits) != 0) | (np.diff(post_bits) != 0))
    with pytest.raises(ValueError, match="at least 40 needed"):
        crossing.pad_delays(t, pads, clocks, main_bits, post_bits, PAD_WINDOW, min_count=40)


def test_missing_pad_edge_fails(report):
    report("a main-only edge missing at the pads must fail")
    t, clocks, resync_main, resync_post, pads = waveforms()
    _, _, main_bits = crossing.stream_delays(t, resync_main, clocks, RESYNC_WINDOW, PATTERN)
    _, _, post_bits = crossing.stream_delays(t, resync_post, clocks, RESYNC_WINDOW, PATTERN)
    # Hold the pads at their level through the window of one edge
    main_only = (np.diff(main_bits) != 0) & (np.diff(post_bits) == 0)
    k = int(np.nonzero(main_only)[0][3])
    inside = (t > clocks[k]) & (t < clocks[k] + UI)
    held = pads.copy()
    held[inside] = np.interp(clocks[k], t, pads)
    with pytest.raises(ValueError, match="moves only"):
        crossing.pad_delays(t, held, clocks, main_bits, post_bits, PAD_WINDOW)


def test_extra_edge_fails(report):
    report("a pulse at the pads where no edge is expected must fail")
    t, clocks, resync_main, resync_post, pads = waveforms()
    _, _, main_bits = crossing.stream_delays(t, resync_main, clocks, RESYNC_WINDOW, PATTERN)
    _, _, post_bits = crossing.stream_delays(t, resync_post, clocks, RESYNC_WINDOW, PATTERN)
    quiet = (np.diff(main_bits) == 0) & (np.diff(post_bits) == 0)
    k = int(np.nonzero(quiet)[0][5])
    glitch = pads - 0.2 * np.exp(-(((t - clocks[k] - 200e-12) / 30e-12) ** 2))
    with pytest.raises(ValueError, match="no edge is expected"):
        crossing.pad_delays(t, glitch, clocks, main_bits, post_bits, PAD_WINDOW)


def test_missing_stream_edge_fails(report):
    report("a resync output that skips one edge no longer matches the sent bits")
    t, clocks, resync_main, _, _ = waveforms()
    dropped = PATTERN.copy()
    dropped[20:22] = dropped[19]
    skipped = stream(t, dropped, 60e-12, 60e-12)
    with pytest.raises(ValueError, match="match no stretch"):
        crossing.stream_delays(t, skipped, clocks, RESYNC_WINDOW, PATTERN)


def test_double_crossing_fails(report):
    report("an edge that crosses its mid level three times must fail")
    t, clocks, resync_main, _, _ = waveforms()
    k = int(np.nonzero(np.diff(PATTERN))[0][4])
    centre = clocks[k] + 60e-12
    ringing = resync_main + 1.5 * np.sign(np.interp(centre + 100e-12, t, resync_main)) * \
        (np.exp(-(((t - centre - 20e-12) / 8e-12) ** 2)) * -1)
    with pytest.raises(ValueError, match="3 times"):
        crossing.stream_delays(t, ringing, clocks, RESYNC_WINDOW, PATTERN)


def test_garbled_inputs_fail(report):
    report("a window that leaves the waveform, an empty window and a bad waveform must fail")
    t, clocks, resync_main, _, _ = waveforms()
    with pytest.raises(ValueError, match="leave the waveform"):
        crossing.stream_delays(t, resync_main, clocks + 6 * UI, RESYNC_WINDOW, PATTERN)
    with pytest.raises(ValueError, match="empty"):
        crossing.stream_delays(t, resync_main, clocks, (UI, 0.0), PATTERN)
    bad = resync_main.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError, match="nan"):
        crossing.stream_delays(t, bad, clocks, RESYNC_WINDOW, PATTERN)
    with pytest.raises(ValueError, match="clock edges"):
        crossing.clock_edges(t, np.zeros_like(t), 0.6, t[0], t[-1])


def model_of(waveform, shift):
    """A model waveform: the same pads on a time axis that starts at clock edge 0 less one UI, moved by shift."""
    t, clocks, _, _, pads = waveform
    model_t = t - (CLOCK_START - UI) + shift
    return model_t, pads, clocks - (CLOCK_START - UI)


def reference_of(waveform):
    t, clocks, resync_main, resync_post, pads = waveform
    _, _, main_bits = crossing.stream_delays(t, resync_main, clocks, RESYNC_WINDOW, PATTERN)
    _, _, post_bits = crossing.stream_delays(t, resync_post, clocks, RESYNC_WINDOW, PATTERN)
    return t, pads, clocks, main_bits, post_bits


@pytest.mark.parametrize("shift", [0.0, 37e-12, -120e-12])
def test_timing_error_of_the_same_edges(report, shift):
    report(f"a model that is the reference moved by {shift * 1e12:.0f} ps has no timing error")
    waveform = waveforms()
    error, differences, edges = crossing.timing_error(reference_of(waveform), model_of(waveform, shift), PAD_WINDOW)
    assert error < 0.02e-12
    assert differences.size == edges.clock.size > 60


@pytest.mark.parametrize("post", [125e-12, 137e-12])
def test_timing_error_of_moved_post_edges(report, post):
    report(f"post edges at {post * 1e12:.0f} ps in the model against 131 ps, with no double edges")
    global PATTERN
    saved = PATTERN
    PATTERN = np.array([0] * 4 + [0, 0, 1, 1] * 17 + [0] * 4, dtype=np.uint8)
    try:
        reference = reference_of(waveforms())
        model = model_of(waveforms(pad_post=(post, post)), 25e-12)
        error, differences, edges = crossing.timing_error(reference, model, PAD_WINDOW)
    finally:
        PATTERN = saved
    main_bits, post_bits = reference[3], reference[4]
    post_only = ((np.diff(post_bits) != 0) & (np.diff(main_bits) == 0))[edges.clock]
    report(f"largest difference {error * 1e12:.3f} ps over {differences.size} edges")
    assert error == pytest.approx(abs(post - 131e-12), abs=0.02e-12)
    assert np.allclose(differences[post_only], post - 131e-12, atol=0.02e-12)
    assert np.allclose(differences[~post_only], 0, atol=0.02e-12)


def test_timing_error_with_a_missing_model_edge(report):
    report("a model waveform that misses an edge must fail")
    waveform = waveforms()
    model_t, pads, boundaries = model_of(waveform, 0.0)
    k = 30
    held = pads.copy()
    inside = (model_t > boundaries[k]) & (model_t < boundaries[k] + UI)
    held[inside] = np.interp(boundaries[k], model_t, pads)
    with pytest.raises(ValueError):
        crossing.timing_error(reference_of(waveform), (model_t, held, boundaries), PAD_WINDOW)
    with pytest.raises(ValueError, match="boundaries"):
        crossing.timing_error(reference_of(waveform), (model_t, pads, boundaries[:-1]), PAD_WINDOW)
