# PRBS7 source tests

import numpy as np
import pytest

from raistep.prbs import prbs7, to_words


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
