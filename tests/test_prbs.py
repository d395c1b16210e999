# PRBS7 and PRBS15 source tests

import numpy as np
import pytest

from raistep.prbs import prbs7, prbs15, to_words


def test_first_bits_from_default_seed():
    # hand-stepped from state 1111111, new bit = b6 xor b5
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert prbs7(14).tolist() == expected


def test_period_is_127():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits[:127].sum() == 64


def test_every_nonzero_state_appears_once():
    bits = prbs7(127 + 6)
    states = {int("".join(map(str, bits[n : n + 7])), 2) for n in range(127)}
    assert len(states) == 127
    assert 0 not in states


def test_follows_recurrence():
    bits = prbs7(300, seed=0x35)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_bad_seed_and_count_fail():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs7(10, seed=0x80)
    with pytest.raises(ValueError):
        prbs7(-1)


def test_prbs15_first_bits_from_default_seed():
    # hand-stepped from the all-ones state, new bit = b14 xor b13
    expected = [0] * 14 + [1] + [0] * 13 + [1, 1]
    assert prbs15(30).tolist() == expected


def test_prbs15_period_is_32767_and_no_less():
    bits = prbs15(2 * 32767 + 217)
    assert np.array_equal(bits[:32767], bits[32767:65534])
    assert bits[:32767].sum() == 16384
    # every proper period divides one of these, because 32767 is 7 x 31 x 151
    for shorter in (4681, 1057, 217):
        assert not np.array_equal(bits[:32767], bits[shorter:shorter + 32767])


def test_prbs15_follows_recurrence():
    bits = prbs15(40000, seed=0x1234)
    assert np.array_equal(bits[15:], bits[:-15] ^ bits[1:-14])
    assert not np.array_equal(bits[15:], bits[:-15] ^ bits[2:-13])


def test_prbs15_longest_runs():
    bits = prbs15(32767 + 15)
    edges = np.flatnonzero(np.diff(bits[:32767].astype(int))) + 1
    runs = np.diff(np.concatenate([[0], edges, [32767]]))
    values = bits[np.concatenate([[0], edges])]
    assert runs[values == 1].max() == 15
    assert runs[values == 0].max() == 14


def test_prbs15_bad_seed_fails():
    with pytest.raises(ValueError):
        prbs15(10, seed=0)
    with pytest.raises(ValueError):
        prbs15(10, seed=0x8000)
    with pytest.raises(ValueError):
        prbs15(2.5)


def test_first_bit_goes_to_bit_0():
    assert to_words([1, 0, 0, 0, 0, 0, 0, 0]).tolist() == [0x01]
    assert to_words([0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0]).tolist() == [0x80, 0x03]
    assert to_words([1, 0, 1, 1], width=4).tolist() == [0xD]


def test_words_round_trip():
    bits = prbs7(8 * 20)
    words = to_words(bits)
    unpacked = ((words[:, None] >> np.arange(8)) & 1).ravel()
    assert np.array_equal(unpacked, bits)


def test_bad_word_input_fails():
    with pytest.raises(ValueError):
        to_words([1, 0, 1])
    with pytest.raises(ValueError):
        to_words([1, 0, 2, 0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        to_words([])
