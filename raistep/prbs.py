# PRBS sources

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Pattern:
    """x^order + x^tap + 1: the new bit is b(order-1) xor b(tap-1) of the state, it is the output
    bit, and it shifts into b0, so s[n] = s[n - order] xor s[n - tap]."""

    name: str
    order: int
    tap: int
    number: int  # value of the pattern register

    @property
    def period(self):
        return (1 << self.order) - 1

    @property
    def seed(self):
        return self.period

    @property
    def title(self):
        return self.name.upper()

    @property
    def polynomial(self):
        return f"x^{self.order} + x^{self.tap} + 1"


PATTERNS = {
    "prbs7": Pattern("prbs7", 7, 6, 0),
    "prbs15": Pattern("prbs15", 15, 14, 1),
    "prbs31": Pattern("prbs31", 31, 28, 2),
}

PERIOD = PATTERNS["prbs7"].period
PRBS15_PERIOD = PATTERNS["prbs15"].period


def pattern(name):
    """The pattern of a name such as prbs15 or PRBS15."""
    if isinstance(name, Pattern):
        return name
    found = PATTERNS.get(str(name).lower())
    if found is None:
        raise ValueError(f"unknown pattern {name!r}, expected one of {', '.join(PATTERNS)}")
    return found


def generate(name, count, seed=None):
    """Return `count` bits of a pattern as a numpy array of 0 and 1, from the all-ones state unless
    a seed is given."""
    chosen = pattern(name)
    if isinstance(count, bool) or int(count) != count or count < 0:
        raise ValueError(f"bit count must be a whole number >= 0, got {count!r}")
    count = int(count)
    seed = chosen.seed if seed is None else seed
    if isinstance(seed, bool) or int(seed) != seed or not 0 < seed <= chosen.period:
        raise ValueError(f"{chosen.title} seed must be a nonzero {chosen.order}-bit state, got {seed!r}")

    # state bit k is the bit sent k + 1 steps before the first
    order, tap = chosen.order, chosen.tap
    length = min(count, chosen.period)
    bits = np.empty(order + length, dtype=np.uint8)
    bits[:order] = [(int(seed) >> (order - 1 - index)) & 1 for index in range(order)]

    # step the recurrence a block of `tap` bits at a time, as no bit of a block feeds another
    for start in range(order, order + length, tap):
        stop = min(start + tap, order + length)
        bits[start:stop] = bits[start - order : stop - order] ^ bits[start - tap : stop - tap]
    bits = bits[order:]

    # repeat the first period, because the sequence is periodic
    return np.resize(bits, count) if count > length else bits


def prbs7(count, seed=0x7F):
    """Return `count` bits of PRBS7 (x^7 + x^6 + 1), the new bit being b6 xor b5 of the 7-bit state."""
    return generate("prbs7", count, seed)


def prbs15(count, seed=0x7FFF):
    """Return `count` bits of PRBS15 (x^15 + x^14 + 1), the new bit being b14 xor b13 of the 15-bit state."""
    return generate("prbs15", count, seed)


def prbs31(count, seed=0x7FFFFFFF):
    """Return `count` bits of PRBS31 (x^31 + x^28 + 1), the new bit being b30 xor b27 of the 31-bit state."""
    return generate("prbs31", count, seed)


def follows(bits, name):
    """Whether a bit stream obeys the pattern's recurrence over its whole length."""
    chosen = pattern(name)
    bits = np.asarray(bits)
    if bits.size <= chosen.order:
        return True
    order, tap = chosen.order, chosen.tap
    return bool(np.array_equal(bits[order:], bits[: bits.size - order] ^ bits[order - tap : bits.size - tap]))


def extend(bits, name, length):
    """Continue a stream that obeys the pattern's recurrence up to `length` bits."""
    chosen = pattern(name)
    bits = np.asarray(bits, dtype=np.uint8)
    order, tap = chosen.order, chosen.tap
    if bits.size < order or not np.any(bits[:order]):
        raise ValueError(f"a stream of {bits.size} bits cannot be extended as {chosen.title}, at least "
                         f"{order} bits that are not all zero are needed")
    if not follows(bits, chosen):
        raise ValueError(f"the stream of {bits.size} bits does not follow {chosen.polynomial}")
    if length <= bits.size:
        return bits.copy()

    extended = np.empty(length, dtype=np.uint8)
    extended[: bits.size] = bits
    for start in range(bits.size, length, tap):
        stop = min(start + tap, length)
        extended[start:stop] = extended[start - order : stop - order] ^ extended[start - tap : stop - tap]
    return extended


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
