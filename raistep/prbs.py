# PRBS7 and PRBS15 sources

import numpy as np

PERIOD = 127
PRBS15_PERIOD = 32767


def _lfsr(count, seed, length, name):
    """Fibonacci LFSR for x^n + x^(n-1) + 1: the new bit is the xor of the top two state bits, it is
    the output bit, and it shifts into b0."""
    if int(count) != count or count < 0:
        raise ValueError(f"bit count must be a whole number >= 0, got {count!r}")
    mask = (1 << length) - 1
    if int(seed) != seed or not 0 < seed <= mask:
        raise ValueError(f"{name} seed must be a nonzero {length}-bit state, got {seed!r}")

    state = int(seed)
    period = min(int(count), mask)
    bits = np.empty(period, dtype=np.uint8)
    for n in range(period):
        new = ((state >> (length - 1)) ^ (state >> (length - 2))) & 1
        state = ((state << 1) | new) & mask
        bits[n] = new

    # repeat the first period, because the sequence is periodic
    return np.resize(bits, int(count)) if count > period else bits


def prbs7(count, seed=0x7F):
    """Return `count` bits of PRBS7 (x^7 + x^6 + 1) as a numpy array of 0 and 1, the new bit being
    b6 xor b5 of the 7-bit state."""
    return _lfsr(count, seed, 7, "PRBS7")


def prbs15(count, seed=0x7FFF):
    """Return `count` bits of PRBS15 (x^15 + x^14 + 1) as a numpy array of 0 and 1, the new bit
    being b14 xor b13 of the 15-bit state."""
    return _lfsr(count, seed, 15, "PRBS15")


def to_words(bits, width=8):
    """Pack a bit stream into words, with the first bit on the line in bit 0."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bit stream must be a non-empty 1-D array")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bit stream must hold only 0 and 1")
    if width < 1 or bits.size % width:
        raise ValueError(f"{bits.size} bits do not fill whole {width}-bit words")

    weights = 1 << np.arange(width, dtype=np.int64)
    return bits.reshape(-1, width).astype(np.int64) @ weights
