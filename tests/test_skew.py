# Q/QB crossing skew tests

from pathlib import Path

import numpy as np
import pytest

from raistep.measure import read_wrdata
from raistep.prbs import prbs7
from raistep.skew import crossings, largest_skew, mean_skew, pair_skew

CASES = Path(__file__).resolve().parent / "cases"
UI = 500e-12
VDD = 1.2
EDGE = 60e-12
START = 1e-9


def rail(bits, delays_rise, delays_fall, step=0.5e-12):
    """Rail-to-rail NRZ whose bit k starts at START + k UI, each crossing moved by its own delay."""
    bits = np.asarray(bits)
    t = np.arange(0, START + (bits.size + 2) * UI, step)
    v = np.full(t.size, VDD * bits[0], dtype=float)
    for k in range(1, bits.size):
        if bits[k] == bits[k - 1]:
            continue
        delay = delays_rise if bits[k] else delays_fall
        centre = START + k * UI + (delay[k] if np.ndim(delay) else delay)
        ramp = np.clip((t - centre) / EDGE + 0.5, 0, 1)
        v += VDD * (bits[k] - bits[k - 1]) * ramp
    return t, v


def pair(bits, q_rise=0.0, q_fall=0.0, qb_rise=0.0, qb_fall=0.0):
    complement = 1 - np.asarray(bits)
    t, q = rail(bits, q_rise, q_fall)
    _, qb = rail(complement, qb_rise, qb_fall)
    return t, q, qb


BITS = np.concatenate([[0, 0, 0], prbs7(60, 0x1C), [0, 0, 0]])
TRANSITIONS = int(np.count_nonzero(np.diff(BITS)))
WINDOW = (START + 1.5 * UI, START + (BITS.size - 0.5) * UI)


def test_crossings_of_a_ramp(report):
    report("crossing times of a known ramp")
    t = np.linspace(0, 10e-12, 11)
    times, rising = crossings(t, np.linspace(0, 1.2, 11), 0.6)
    assert times == pytest.approx([5e-12], abs=1e-18)
    assert rising.tolist() == [True]
    times, rising = crossings(t, np.linspace(1.2, 0, 11), 0.3)
    assert times == pytest.approx([7.5e-12], abs=1e-18)
    assert rising.tolist() == [False]


def test_known_skew(report):
    report("QB 7 ps late on every edge gives 7 ps")
    t, q, qb = pair(BITS, qb_rise=7e-12, qb_fall=7e-12)
    result = pair_skew(t, q, qb, VDD / 2, UI, BITS, *WINDOW, min_transitions=32)
    assert result.count == TRANSITIONS
    assert np.all(np.abs(result.skew + 7e-12) < 0.1e-12)
    assert largest_skew(result) == pytest.approx(7e-12, abs=0.1e-12)


def test_sign_and_order_of_the_pair(report):
    report("swapping Q and QB flips the sign but not the largest value")
    t, q, qb = pair(BITS, qb_rise=7e-12, qb_fall=7e-12)
    forward = pair_skew(t, q, qb, VDD / 2, UI, BITS, *WINDOW)
    backward = pair_skew(t, qb, q, VDD / 2, UI, 1 - BITS, *WINDOW)
    assert np.allclose(backward.skew, -forward.skew, atol=1e-15)
    assert largest_skew(forward) == pytest.approx(largest_skew(backward), abs=1e-15)

    # Q late instead of QB
    t, q, qb = pair(BITS, q_rise=7e-12, q_fall=7e-12)
    late = pair_skew(t, q, qb, VDD / 2, UI, BITS, *WINDOW)
    assert np.all(np.abs(late.skew - 7e-12) < 0.1e-12)


def test_rising_and_falling_means(report):
    report("rising and falling transitions averaged apart")
    t, q, qb = pair(BITS, q_rise=3e-12, qb_fall=0, q_fall=0, qb_rise=9e-12)
    result = pair_skew(t, q, qb, VDD / 2, UI, BITS, *WINDOW)

    # Q rising pairs with QB falling, and the other way round
    assert mean_skew(result, rising=True) == pytest.approx(3e-12, abs=0.1e-12)
    assert mean_skew(result, rising=False) == pytest.approx(-9e-12, abs=0.1e-12)
    assert largest_skew(result) == pytest.approx(9e-12, abs=0.1e-12)


def test_unequal_skews_in_both_orders(report):
    report("the larger skew wins whichever stream or transition holds it")
    t, q, qb = pair(BITS, qb_rise=4e-12, qb_fall=4e-12)
    small = pair_skew(t, q, qb, VDD / 2, UI, BITS, *WINDOW)
    t, q, qb = pair(BITS, qb_rise=11e-12, qb_fall=11e-12)
    large = pair_skew(t, q, qb, VDD / 2, UI, BITS, *WINDOW)
    assert largest_skew(small, large) == pytest.approx(11e-12, abs=0.1e-12)
    assert largest_skew(large, small) == pytest.approx(11e-12, abs=0.1e-12)

    # One transition early in the run and one late
    edges = np.nonzero(np.diff(BITS))[0] + 1
    for position in (edges[1], edges[-2]):
        delays = np.full(BITS.size, 2e-12)
        delays[position] = 13e-12
        t, q, qb = pair(BITS, q_rise=delays, q_fall=delays)
        result = pair_skew(t, q, qb, VDD / 2, UI, BITS, *WINDOW)
        assert largest_skew(result) == pytest.approx(13e-12, abs=0.1e-12)


def test_missing_transition_fails(report):
    report("a transition missing on QB fails")
    t, q, qb = pair(BITS)
    edge = np.nonzero(np.diff(BITS))[0][10] + 1
    bad = BITS.copy()
    bad[edge:] = BITS[edge - 1]
    _, qb_missing = rail(1 - bad, 0.0, 0.0)
    with pytest.raises(ValueError):
        pair_skew(t, q, qb_missing, VDD / 2, UI, BITS, *WINDOW)


def test_glitch_fails(report):
    report("an extra pair of crossings inside a bit fails")
    t, q, qb = pair(BITS)
    steady = np.nonzero(np.diff(BITS) == 0)[0][12] + 1
    centre = START + (steady + 0.8) * UI
    dip = np.abs(t - centre) < 30e-12
    q = q.copy()
    q[dip] = VDD - q[dip]
    with pytest.raises(ValueError, match="crosses"):
        pair_skew(t, q, qb, VDD / 2, UI, BITS, *WINDOW)


def test_wrong_data_and_too_few_transitions_fail(report):
    report("bits that differ from the sent stream, or too few transitions, fail")
    t, q, qb = pair(BITS)
    with pytest.raises(ValueError, match="sent"):
        pair_skew(t, q, qb, VDD / 2, UI, 1 - BITS, *WINDOW)
    with pytest.raises(ValueError, match="at least"):
        pair_skew(t, q, qb, VDD / 2, UI, BITS, *WINDOW, min_transitions=TRANSITIONS + 1)

    # Q and QB driven alike
    with pytest.raises(ValueError, match="same level"):
        pair_skew(t, q, q, VDD / 2, UI, BITS, *WINDOW)


def test_garbled_input_fails(report):
    report("nan, a backward time step, unequal lengths and a garbled file fail")
    t, q, qb = pair(BITS)
    broken = q.copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError):
        pair_skew(t, broken, qb, VDD / 2, UI, BITS, *WINDOW)
    backward = t.copy()
    backward[500], backward[501] = backward[501], backward[500]
    with pytest.raises(ValueError):
        pair_skew(backward, q, qb, VDD / 2, UI, BITS, *WINDOW)
    with pytest.raises(ValueError):
        pair_skew(t, q[:-1], qb, VDD / 2, UI, BITS, *WINDOW)
    with pytest.raises(ValueError):
        pair_skew(t, q, qb, VDD / 2, UI, BITS, WINDOW[0], t[-1] + UI)
    with pytest.raises(ValueError):
        read_wrdata(CASES / "resync_garbled.txt", ["v(xdut.dm)", "v(xdut.dmb)"])
