# PRBS7 source

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return `count` bits of PRBS7 (x^7 + x^6 + 1) as a numpy array of 0 and 1.

    Fibonacci LFSR: the new bit is b6 xor b5 of the 7-bit state, it is the
    output bit, and it shifts into b0.
    """
    if int(count) != count or count < 0:
        raise ValueError(f"bit count must be a whole number >= 0, got {count!r}")
    if int(seed) != seed or not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed must be a nonzero 7-bit state, got {seed!r}")

    state = int(seed)
    bits = np.empty(int(count), dtype=np.uint8)
    for n in range(int(count)):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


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
