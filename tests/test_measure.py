# Lane measurement tests

import numpy as np
import pytest

from raistep.measure import align, compare, energy_pj_per_bit, eye, latency_ui, read_wrdata, sample, slice_bits
from raistep.plot_eye import plot_eye
from raistep.prbs import prbs7, prbs15, prbs31, to_words

UI = 500e-12
SWING = 0.2
RISE = 0.4 * UI


def nrz(bits, delay, levels=None, jitter=None, tail=4):
    """Raised-cosine NRZ in which bit k starts, at its 0 V crossing, at
    delay + k UI plus jitter[k]."""
    bits = np.asarray(bits)
    levels = np.where(bits == 1, SWING, -SWING) if levels is None else np.asarray(levels, dtype=float)
    jitter = np.zeros(bits.size) if jitter is None else np.asarray(jitter, dtype=float) * UI
    t = np.arange(0, delay + (bits.size + tail) * UI, UI / 100)
    v = np.full(t.size, -SWING)
    previous = -SWING
    for k, level in enumerate(levels):
        if level != previous:
            phase = np.clip((t - (delay + k * UI + jitter[k]) + RISE / 2) / RISE, 0, 1)
            v += (level - previous) * 0.5 * (1 - np.cos(np.pi * phase))
            previous = level
    return t, v


def unpack(words):
    return ((np.asarray(words)[:, None] >> np.arange(8)) & 1).ravel()


def alternating_jitter(bits, size):
    # move every other transition early and the rest late
    jitter = np.zeros(len(bits))
    transitions = np.nonzero(np.diff(np.concatenate([[0], bits])))[0]
    jitter[transitions[0::2]] = size
    jitter[transitions[1::2]] = -size
    return jitter


# read_wrdata

WRDATA = (
    " time            v(txp)          v(txn)          i(vdd)         \n"
    " 0.00000000e+00  1.00000000e+00  8.00000000e-01 -1.20000000e-02 \n"
    " 1.00000000e-12  1.10000000e+00  7.00000000e-01 -1.30000000e-02 \n"
    " 3.00000000e-12  1.20000000e+00  6.00000000e-01 -1.40000000e-02 \n"
)


def write(tmp_path, text):
    path = tmp_path / "lane.txt"
    path.write_text(text)
    return path


def test_wrdata_reads_named_vectors(tmp_path):
    vectors = read_wrdata(write(tmp_path, WRDATA), ["V(TXN)", "i(vdd)"])
    assert vectors["time"].tolist() == [0.0, 1e-12, 3e-12]
    assert vectors["V(TXN)"].tolist() == [0.8, 0.7, 0.6]
    assert vectors["i(vdd)"].tolist() == [-0.012, -0.013, -0.014]
    assert "v(txp)" not in vectors


@pytest.mark.parametrize(
    "text",
    [
        WRDATA.replace("v(txn)", "v(txq)"),
        WRDATA.replace("7.00000000e-01", "7.0000x000e-01"),
        WRDATA.replace(" -1.30000000e-02 ", ""),
        WRDATA.replace("3.00000000e-12", "1.00000000e-12"),
        WRDATA.replace("6.00000000e-01", "nan"),
        WRDATA.split("\n", 1)[1],
        WRDATA.split("\n", 1)[0],
        WRDATA.replace("v(txp)", "time  "),
    ],
    ids=["missing name", "non-numeric", "short line", "time not increasing", "nan", "no header", "no rows", "scale repeats"],
)
def test_wrdata_garbled_fails(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), ["v(txn)"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(txp)"])


# sample and slice_bits

def test_sample_interpolates():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 10.0, -10.0])
    assert sample(t, v, 0.25) == pytest.approx(2.5)
    assert sample(t, v, [2.0, 3.0]).tolist() == pytest.approx([0.0, -10.0])


def test_sample_outside_or_garbled_fails():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        sample(t, [0.0, 1.0, 2.0], 2.5)
    with pytest.raises(ValueError):
        sample(t, [0.0, np.nan, 2.0], 0.5)
    with pytest.raises(ValueError):
        sample([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(ValueError):
        sample(t, [0.0, 1.0], 0.5)


def test_slice_bits_mid_bit():
    bits = prbs7(60)
    t, v = nrz(bits, delay=1.3 * UI)
    assert slice_bits(t, v, 1.8 * UI, UI, 60).tolist() == bits.tolist()
    assert slice_bits(t, -v, 1.8 * UI, UI, 60).tolist() == (1 - bits).tolist()


def test_slice_bits_bad_input_fails():
    t, v = nrz(prbs7(20), delay=UI)
    with pytest.raises(ValueError):
        slice_bits(t, v, 1.5 * UI, UI, 40)
    with pytest.raises(ValueError):
        slice_bits(t, v, 1.5 * UI, UI, 0)
    with pytest.raises(ValueError):
        slice_bits(t, v, 1.5 * UI, -UI, 5)


# eye

@pytest.mark.parametrize("delay, phase", [(0.3, 0.8), (0.7, 0.2)])
def test_eye_of_clean_nrz(delay, phase):
    bits = prbs7(260)
    t, v = nrz(bits, delay=delay * UI, jitter=alternating_jitter(bits, 0.04))
    result = eye(t, v, UI, 20 * UI, 220 * UI)
    assert abs(result.phase / UI - phase) <= 1 / 64
    assert result.height == pytest.approx(2 * SWING, abs=1e-6)
    assert result.spread / UI == pytest.approx(0.08, abs=1e-3)
    assert result.dj_ui == pytest.approx(0.08, abs=1e-3)
    assert result.width_ui == pytest.approx(0.92, abs=1e-3)


def test_eye_spread_wraps_over_ui_boundary():
    bits = prbs7(260)
    t, v = nrz(bits, delay=0.01 * UI, jitter=alternating_jitter(bits, 0.05))
    result = eye(t, v, UI, 20 * UI, 220 * UI)
    assert result.dj_ui == pytest.approx(0.10, abs=1e-3)
    assert result.width_ui == pytest.approx(0.90, abs=1e-3)
    assert abs(result.phase / UI - 0.51) <= 1 / 64


def test_eye_height_from_weakest_one_and_zero():
    bits = prbs7(260)
    levels = np.where(bits == 1, SWING, -SWING)
    ones = np.nonzero(bits[40:200] == 1)[0] + 40
    zeros = np.nonzero(bits[40:200] == 0)[0] + 40
    levels[ones[10]] = 0.6 * SWING
    levels[zeros[30]] = -0.8 * SWING
    t, v = nrz(bits, delay=0.3 * UI, levels=levels)
    result = eye(t, v, UI, 20 * UI, 220 * UI)
    assert result.height == pytest.approx(1.4 * SWING, abs=1e-6)
    assert abs(result.phase / UI - 0.8) <= 1 / 64


def test_closed_eye_is_negative_against_sent_bits():
    bits = prbs7(260)
    levels = np.where(bits == 1, SWING, -SWING)
    lone = (bits[40:200] != bits[39:199]) & (bits[40:200] != bits[41:201])
    ones = np.nonzero(lone & (bits[40:200] == 1))[0] + 40
    zeros = np.nonzero(lone & (bits[40:200] == 0))[0] + 40
    levels[ones[3]] = -0.3 * SWING
    levels[zeros[5]] = -0.1 * SWING
    t, v = nrz(bits, delay=0.3 * UI, levels=levels)
    assert eye(t, v, UI, 20 * UI, 220 * UI, sent=bits).height == pytest.approx(-0.2 * SWING, abs=1e-6)

    # without the sent bits the wrong one is labelled a zero
    assert eye(t, v, UI, 20 * UI, 220 * UI).height == pytest.approx(1.1 * SWING, abs=1e-6)


def test_eye_bad_input_fails():
    bits = prbs7(60)
    t, v = nrz(bits, delay=0.3 * UI)
    with pytest.raises(ValueError):
        eye(t, v, UI, 10 * UI, 80 * UI)
    with pytest.raises(ValueError):
        eye(t, v, UI, 10 * UI, 11.5 * UI)
    with pytest.raises(ValueError):
        eye(t, np.full(t.size, 0.1), UI, 10 * UI, 50 * UI)
    with pytest.raises(ValueError):
        eye(t, v, UI, 10 * UI, 50 * UI, phases=1)


# align and compare

@pytest.mark.parametrize("shift", [37, 100])
def test_align_finds_shift(shift):
    sent = prbs7(400)
    assert align(sent[shift : shift + 150], sent) == (shift, 0)


def test_align_counts_errors_and_extends_short_prbs():
    sent = prbs7(150)
    received = prbs7(300)[90:217].copy()
    received[[3, 50, 51]] ^= 1
    assert align(received, sent) == (90, 3)


def test_align_bad_input_fails():
    sent = prbs7(400)
    with pytest.raises(ValueError):
        align(sent[:6], sent)
    with pytest.raises(ValueError):
        align(np.array([0, 1, 2, 1, 0, 1, 1, 0]), sent)
    with pytest.raises(ValueError, match="does not follow"):
        align(sent[:100], np.tile([1, 0, 0], 50))


def test_compare_ignores_errors_in_discard_window():
    sent = prbs7(400)
    received = sent[50:250].copy()
    received[[5, 31]] ^= 1
    received[[32, 100, 150]] ^= 1
    assert compare(received, sent) == (168, 3)
    assert compare(received, sent, discard=0) == (200, 5)


def test_compare_short_run_fails():
    sent = prbs7(400)
    with pytest.raises(ValueError):
        compare(sent[:32], sent)


@pytest.mark.parametrize("pattern, function, shift", [
    ("prbs15", prbs15, 23), ("prbs15", prbs15, 611), ("prbs31", prbs31, 5), ("prbs31", prbs31, 702),
])
def test_align_finds_shift_of_longer_patterns(pattern, function, shift):
    sent = function(1000)
    received = sent[shift : shift + 280].copy()
    assert align(received, sent, pattern) == (shift, 0)
    received[[0, 99, 279]] ^= 1
    assert align(received, sent, pattern) == (shift, 3)


def test_align_prbs15_over_one_period_of_a_long_run():
    # a run that sent a whole period allows every shift, so bits past its end are found
    sent = prbs15(32767 + 50)
    received = prbs15(45000)[40000:40300]
    assert align(received, sent, "prbs15") == (40000 - 32767, 0)


def test_align_prbs31_searches_only_the_sent_bits():
    sent = prbs31(400)
    shift, errors = align(prbs31(1000)[500:700], sent, "prbs31")
    assert shift <= 200 and errors > 30
    with pytest.raises(ValueError, match="more than the 400"):
        align(prbs31(1000)[:401], sent, "prbs31")


def test_align_wrong_pattern_fails():
    with pytest.raises(ValueError, match="does not follow x\\^31"):
        align(prbs15(800)[40:300], prbs15(800), "prbs31")
    with pytest.raises(ValueError, match="does not follow x\\^15"):
        align(prbs31(800)[40:300], prbs31(800)[100:], "prbs15")
    with pytest.raises(ValueError, match="does not follow x\\^7"):
        align(prbs15(800)[140:400], prbs15(800)[100:])
    with pytest.raises(ValueError, match="unknown pattern"):
        align(prbs15(800)[40:300], prbs15(800), "prbs23")

    # bits of another pattern against the right sent stream leave about half in error
    _, errors = align(prbs7(300)[:260], prbs15(800), "prbs15")
    assert errors > 80


def test_align_garbled_input_fails():
    sent = prbs31(600)
    with pytest.raises(ValueError, match="only 0 and 1"):
        align(np.array([0, 1, 1, 2] * 20), sent, "prbs31")
    with pytest.raises(ValueError, match="1-D"):
        align(sent[:300].reshape(2, 150), sent, "prbs31")
    with pytest.raises(ValueError, match="at least 31"):
        align(sent[200:230], sent, "prbs31")
    with pytest.raises(ValueError):
        align(sent[100:300], np.where(sent == 1, 1, 3), "prbs31")
    garbled = prbs15(600)
    garbled[321] ^= 1
    with pytest.raises(ValueError, match="does not follow"):
        align(prbs15(600)[40:300], garbled, "prbs15")


def test_compare_prbs31():
    sent = prbs31(900)
    received = sent[60:700].copy()
    received[[10, 200, 201, 639]] ^= 1
    assert compare(received, sent, pattern="prbs31") == (608, 3)
    with pytest.raises(ValueError):
        compare(received, sent, pattern="prbs15")


def test_eye_against_sent_prbs15():
    bits = prbs15(320)
    levels = np.where(bits == 1, SWING, -SWING)
    lone = (bits[60:280] != bits[59:279]) & (bits[60:280] != bits[61:281])
    ones = np.nonzero(lone & (bits[60:280] == 1))[0] + 60
    levels[ones[2]] = -0.25 * SWING
    t, v = nrz(bits, delay=0.3 * UI, levels=levels)
    assert eye(t, v, UI, 20 * UI, 300 * UI, sent=bits, pattern="prbs15").height == pytest.approx(0.75 * SWING,
                                                                                                abs=1e-6)
    assert eye(t, v, UI, 20 * UI, 300 * UI).height == pytest.approx(1.25 * SWING, abs=1e-6)
    with pytest.raises(ValueError):
        eye(t, v, UI, 20 * UI, 300 * UI, sent=bits, pattern="prbs31")


# latency

# bit 0 first: 0x0F ends low, 0xF0 starts low (no transition), 0x00 falls,
# 0x5A starts low (no transition), 0x01 rises
WORDS = [0x0F, 0xF0, 0x00, 0x5A, 0x01, 0x00]


def lane(words, latency, late=None):
    edges = 2e-9 + 8 * UI * np.arange(len(words))
    bits = unpack(words)
    jitter = np.zeros(bits.size)
    for word, extra in (late or {}).items():
        jitter[8 * word] = extra
    t, v = nrz(bits, delay=edges[0] + latency * UI, jitter=jitter)
    return t, v, edges, bits


def test_latency_past_a_word_without_transition():
    t, v, edges, _ = lane(WORDS, 7.3)
    t_sample0 = edges[0] + 7.8 * UI
    assert latency_ui(t, v, edges, WORDS, UI, t_sample0, 0) == pytest.approx(7.3, abs=1e-3)


@pytest.mark.parametrize("late, expected", [({2: 0.25, 4: 0.0}, 7.55), ({2: 0.1, 4: 0.4}, 7.7)])
def test_latency_takes_largest(late, expected):
    t, v, edges, _ = lane(WORDS, 7.3, late)
    t_sample0 = edges[0] + 7.8 * UI
    assert latency_ui(t, v, edges, WORDS, UI, t_sample0, 0) == pytest.approx(expected, abs=1e-3)


def test_latency_with_sliced_alignment():
    words = to_words(prbs7(8 * 30))
    t, v, edges, bits = lane(words, 7.3)
    t_first = edges[0] + 9.8 * UI
    shift, errors = align(slice_bits(t, v, t_first, UI, 80), bits)
    assert (shift, errors) == (2, 0)
    assert latency_ui(t, v, edges, words, UI, t_first, shift) == pytest.approx(7.3, abs=1e-3)


def test_latency_wrong_alignment_or_polarity_fails():
    t, v, edges, _ = lane(WORDS, 7.3)
    t_sample0 = edges[0] + 7.8 * UI
    with pytest.raises(ValueError):
        latency_ui(t, v, edges, WORDS, UI, t_sample0, 8)
    with pytest.raises(ValueError):
        latency_ui(t, v, edges, WORDS, UI, t_sample0 + 8 * UI, 0)
    with pytest.raises(ValueError):
        latency_ui(t, -v, edges, WORDS, UI, t_sample0, 0)


def test_latency_beyond_limit_fails():
    t, v, edges, _ = lane(WORDS, 12.4)
    with pytest.raises(ValueError, match="outside 0 to 12"):
        latency_ui(t, v, edges, WORDS, UI, edges[0] + 12.9 * UI, 0)


def test_latency_without_word_transitions_fails():
    words = [0x81, 0xC3, 0x99, 0xE7, 0xBD]
    t, v, edges, _ = lane(words, 7.3)
    with pytest.raises(ValueError, match="no word"):
        latency_ui(t, v, edges, words, UI, edges[0] + 7.8 * UI, 0)


def test_latency_bad_input_fails():
    t, v, edges, _ = lane(WORDS, 7.3)
    with pytest.raises(ValueError):
        latency_ui(t, v, edges[:-1], WORDS, UI, edges[0] + 7.8 * UI, 0)
    with pytest.raises(ValueError):
        latency_ui(t, v, edges, [0x0F, 0x100, 0, 0, 0, 0], UI, edges[0] + 7.8 * UI, 0)
    with pytest.raises(ValueError):
        latency_ui(t, v, edges[::-1], WORDS, UI, edges[0] + 7.8 * UI, 0)


# energy

def test_energy_of_known_current():
    t = np.arange(0, 100e-9, 10e-12)
    current = 20.5e-3 + 5e-3 * np.sin(2 * np.pi * t / 4e-9)
    current[t < 5e-9] = 0.1
    assert energy_pj_per_bit(t, current, 1.2, 2e9, 10e-9, 90e-9) == pytest.approx(12.3, abs=1e-3)
    with pytest.raises(ValueError, match="flowing out"):
        energy_pj_per_bit(t, -current, 1.2, 2e9, 10e-9, 90e-9)


def test_energy_window_edges():
    t = np.arange(0, 100e-9, 10e-12)
    current = np.where(t < 50e-9, 0.0, 40e-3)
    assert energy_pj_per_bit(t, current, 1.2, 2e9, 25e-9, 75e-9) == pytest.approx(12.0, abs=0.01)
    assert energy_pj_per_bit(t, current, 1.2, 2e9, 60e-9, 90e-9) == pytest.approx(24.0, abs=1e-6)


def test_energy_bad_input_fails():
    t = np.arange(0, 10e-9, 10e-12)
    current = np.full(t.size, 0.02)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, current, 1.2, 2e9, 5e-9, 12e-9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, current, 0.0, 2e9, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, current, 1.2, 2e9, 6e-9, 5e-9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, current[:-1], 1.2, 2e9, 1e-9, 9e-9)


# plot

def test_plot_eye_writes_png(tmp_path):
    import matplotlib.image

    bits = prbs7(80)
    t, v = nrz(bits, delay=0.3 * UI)
    path = tmp_path / "eye.png"
    plot_eye(t, v, UI, 10 * UI, 70 * UI, path, "test eye")
    assert matplotlib.image.imread(path).shape[:2] == (400, 600)
    with pytest.raises(ValueError):
        plot_eye(t, v, UI, 10 * UI, 11 * UI, tmp_path / "short.png", "short")
