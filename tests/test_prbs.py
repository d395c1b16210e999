# PRBS source tests

import numpy as np
import pytest

from raistep import prbs
from raistep.prbs import prbs7, prbs15, prbs31, to_words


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


def stepped(order, tap, count):
    """Bit-by-bit Fibonacci LFSR from the all-ones state, new bit b(order-1) xor b(tap-1) into b0."""
    state = (1 << order) - 1
    bits = []
    for _ in range(count):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits.append(new)
    return np.array(bits, dtype=np.uint8)


def obeys(bits, order, tap):
    return np.array_equal(bits[order:], bits[:-order] ^ bits[order - tap : bits.size - tap])


def test_prbs31_first_bits_from_default_seed():
    # hand-stepped from the all-ones state, new bit = b30 xor b27
    expected = [0] * 28 + [1] * 3 + [0] * 25 + [1] * 6 + [0]
    assert prbs31(63).tolist() == expected


def test_prbs31_follows_recurrence():
    bits = prbs31(300_000)
    assert obeys(bits, 31, 28)
    assert np.array_equal(bits[:5000], stepped(31, 28, 5000))


def test_wrong_taps_are_refused():
    # the recurrence check must catch a generator built on any other tap pair
    for order, tap in ((31, 27), (31, 29), (31, 3), (31, 30), (30, 27)):
        assert not obeys(stepped(order, tap, 20_000), 31, 28), (order, tap)
        assert not obeys(prbs31(20_000), order, tap), (order, tap)
    for order, tap in ((15, 13), (15, 1), (14, 13)):
        assert not obeys(stepped(order, tap, 20_000), 15, 14), (order, tap)
    assert not obeys(stepped(7, 5, 500), 7, 6)
    assert not prbs.follows(prbs15(2000), "prbs31")
    assert not prbs.follows(prbs31(2000), "prbs15")
    assert not prbs.follows(prbs31(2000), "prbs7")


def test_prbs31_seed_state_does_not_come_back_early():
    # the all-ones state comes back as a run of 31 ones, once a period of 2^31 - 1 bits
    bits = prbs31(2_000_000)
    edges = np.flatnonzero(np.diff(bits.astype(np.int8)))
    runs = np.diff(np.concatenate([[-1], edges, [bits.size - 1]]))
    assert runs.max() < 31


def test_prbs31_bad_seed_and_count_fail():
    with pytest.raises(ValueError):
        prbs31(10, seed=0)
    with pytest.raises(ValueError):
        prbs31(10, seed=1 << 31)
    with pytest.raises(ValueError):
        prbs31(-5)
    with pytest.raises(ValueError):
        prbs31(7.5)


def test_patterns_by_name():
    for name, order, function in (("prbs7", 7, prbs7), ("prbs15", 15, prbs15), ("prbs31", 31, prbs31)):
        assert prbs.pattern(name).order == order
        assert np.array_equal(prbs.generate(name, 3000), function(3000))
        assert np.array_equal(prbs.generate(name.upper(), 300), function(300))
    assert [prbs.pattern(name).number for name in ("prbs7", "prbs15", "prbs31")] == [0, 1, 2]
    assert prbs.pattern("prbs7").period == 127 and prbs.pattern("prbs15").period == 32767
    assert prbs.pattern("prbs31").polynomial == "x^31 + x^28 + 1"


def test_unknown_pattern_fails():
    for name in ("prbs23", "prbs", "", "prbs 7"):
        with pytest.raises(ValueError, match="unknown pattern"):
            prbs.generate(name, 10)
    with pytest.raises(ValueError):
        prbs.generate("prbs15", 10, seed=0x8000)


def test_extend_continues_each_pattern():
    for name in prbs.PATTERNS:
        bits = prbs.generate(name, 4000)
        assert np.array_equal(prbs.extend(bits[:200], name, 4000), bits)


def test_extend_refuses_a_wrong_or_short_stream():
    with pytest.raises(ValueError, match="does not follow"):
        prbs.extend(prbs15(200), "prbs31", 400)
    with pytest.raises(ValueError, match="does not follow"):
        prbs.extend(prbs31(300)[100:], "prbs15", 400)
    with pytest.raises(ValueError):
        prbs.extend(prbs31(20), "prbs31", 400)
    with pytest.raises(ValueError):
        prbs.extend(np.zeros(40, dtype=np.uint8), "prbs31", 400)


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
