# Resync timing as the predriver sees it

from dataclasses import dataclass

import numpy as np

from raistep.measure import _waveform
from raistep.skew import crossings

MIN_EACH_DIRECTION = 8


@dataclass(frozen=True)
class Stream:
    """A stream sliced once a clock interval, with the crossings of each interval."""

    clocks: np.ndarray   # s, interval k runs from clocks[k] to clocks[k + 1]
    bits: np.ndarray     # value late in each interval
    count: np.ndarray    # threshold crossings inside each interval
    times: np.ndarray    # s, first crossing inside each interval, nan where there is none
    rising: np.ndarray   # direction of that crossing

    @property
    def changes(self):
        before = np.concatenate([[self.bits[0]], self.bits[:-1]])
        changed = self.bits != before
        changed[0] = False
        return changed

    def faults(self, intervals):
        """Intervals among those given whose crossings do not match the sliced bits."""
        intervals = np.asarray(intervals, dtype=int)
        changes = self.changes[intervals]
        bad = self.count[intervals] != changes.astype(int)
        rising = self.bits[intervals] == 1
        bad |= changes & (self.rising[intervals] != rising)
        return intervals[bad]

    def delays(self, intervals, expected=None):
        """Crossing delays from the clock, and directions, of the intervals given that change.

        A missing, extra or wrong-way crossing in any of them fails, and so does a bit
        unlike the expected one, where those are given.
        """
        intervals = np.asarray(intervals, dtype=int)
        if expected is not None:
            wrong = np.count_nonzero(self.bits[intervals] != np.asarray(expected, dtype=np.uint8))
            if wrong:
                raise ValueError(f"{wrong} sliced bits differ from the sent ones, so crossings are missing")
        bad = self.faults(intervals)
        if bad.size:
            k = int(bad[0])
            raise ValueError(f"{bad.size} intervals with a missing or extra crossing, the first after the clock "
                             f"at {self.clocks[k]:.6e} s ({self.count[k]} crossings)")
        chosen = intervals[self.changes[intervals]]
        return chosen, self.times[chosen] - self.clocks[chosen], self.rising[chosen]


def slice_stream(t, v, clocks, fraction, threshold=0.0):
    """Slice v at the given fraction of each clock interval and count its threshold crossings there.

    The last clock edge only closes the interval before it, so the stream has one
    interval fewer than there are edges.
    """
    t, v = _waveform(t, v)
    clocks = np.asarray(clocks, dtype=float)
    if clocks.ndim != 1 or clocks.size < 3 or np.any(np.diff(clocks) <= 0):
        raise ValueError("at least three increasing clock edges are needed")
    if not 0 < fraction < 1:
        raise ValueError(f"the sampling point must lie inside each interval, got a fraction of {fraction!r}")
    if clocks[0] < t[0] or clocks[-1] > t[-1]:
        raise ValueError(f"clock edges {clocks[0]:.6e} to {clocks[-1]:.6e} s leave the waveform")

    bits = (np.interp(clocks[:-1] + fraction * np.diff(clocks), t, v) > threshold).astype(np.uint8)
    found, rising = crossings(t, v, threshold)
    slot = np.searchsorted(clocks, found, side="right") - 1
    inside = (slot >= 0) & (slot < clocks.size - 1)
    found, rising, slot = found[inside], rising[inside], slot[inside]
    count = np.bincount(slot, minlength=clocks.size - 1)
    times = np.full(clocks.size - 1, np.nan)
    directions = np.zeros(clocks.size - 1, dtype=bool)
    first = np.unique(slot, return_index=True)[1]
    times[slot[first]] = found[first]
    directions[slot[first]] = rising[first]
    return Stream(clocks, bits, count, times, directions)


def bit_errors(stream, intervals, expected):
    """Sliced bits unlike the expected ones, plus intervals whose crossings are wrong."""
    intervals = np.asarray(intervals, dtype=int)
    expected = np.asarray(expected, dtype=np.uint8)
    if expected.shape != intervals.shape:
        raise ValueError(f"{expected.size} expected bits for {intervals.size} intervals")
    return int(np.count_nonzero(stream.bits[intervals] != expected) + stream.faults(intervals).size)


def duty_and_spread(stream, intervals, expected=None, min_each=MIN_EACH_DIRECTION):
    """Duty-cycle distortion (mean rising minus mean falling delay) and the larger peak-to-peak
    spread of the two directions, in seconds."""
    _, delays, rising = stream.delays(intervals, expected)
    if np.count_nonzero(rising) < min_each or np.count_nonzero(~rising) < min_each:
        raise ValueError(f"{np.count_nonzero(rising)} rising and {np.count_nonzero(~rising)} falling crossings, "
                         f"at least {min_each} of each needed")
    distortion = float(np.mean(delays[rising]) - np.mean(delays[~rising]))
    spread = float(max(np.ptp(delays[rising]), np.ptp(delays[~rising])))
    return distortion, spread


def main_post_offset(main, post, intervals, main_expected=None, post_expected=None, min_shared=MIN_EACH_DIRECTION):
    """Post crossing minus main crossing at every interval where both streams change.

    Returns the offset of largest magnitude and the mean, in seconds.
    """
    main_edges, main_delays, _ = main.delays(intervals, main_expected)
    post_edges, post_delays, _ = post.delays(intervals, post_expected)
    shared, in_main, in_post = np.intersect1d(main_edges, post_edges, return_indices=True)
    if shared.size < min_shared:
        raise ValueError(f"{shared.size} edges shared by both streams, at least {min_shared} needed")
    offsets = post_delays[in_post] - main_delays[in_main]
    return float(offsets[np.argmax(np.abs(offsets))]), float(np.mean(offsets))


def zero_crossing_error(t, v, stream, intervals, expected=None, resolution=0.5e-12):
    """Level at which the mean rising and the mean falling edge of the differential eye meet.

    Each changing interval is folded onto its own clock edge over the shortest interval.
    """
    t, v = _waveform(t, v)
    edges, _, rising = stream.delays(intervals, expected)
    if not np.any(rising) or np.all(rising):
        raise ValueError("the eye needs rising and falling crossings")
    span = float(np.min(np.diff(stream.clocks)))
    grid = np.arange(0.0, span, resolution)
    folded = np.array([np.interp(stream.clocks[k] + grid, t, v) for k in edges])
    mean_rise = folded[rising].mean(axis=0)
    mean_fall = folded[~rising].mean(axis=0)
    difference = mean_rise - mean_fall
    change = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    if change.size != 1:
        raise ValueError(f"the mean rising and falling edges meet {change.size} times, once is expected")
    j = int(change[0])
    fraction = -difference[j] / (difference[j + 1] - difference[j])
    return float(mean_rise[j] + fraction * (mean_rise[j + 1] - mean_rise[j]))


def window_movement(stream, reference, stepped):
    """Largest movement of a crossing delay between two repeats of one pattern, in seconds.

    reference and stepped are equal-length runs of intervals that carry the same bits.
    A crossing present in one repeat and not the other fails.
    """
    reference = np.asarray(reference, dtype=int)
    stepped = np.asarray(stepped, dtype=int)
    if reference.shape != stepped.shape or reference.size == 0:
        raise ValueError("the repeats must hold the same number of intervals")
    if not np.array_equal(stream.bits[reference], stream.bits[stepped]):
        raise ValueError("the stepped repeat carries other bits than the repeat at the lane's phase")
    reference_edges, reference_delays, reference_rising = stream.delays(reference)
    stepped_edges, stepped_delays, stepped_rising = stream.delays(stepped)
    if not (np.array_equal(reference_edges - reference[0], stepped_edges - stepped[0])
            and np.array_equal(reference_rising, stepped_rising)):
        raise ValueError("the repeats cross at different bits")
    if reference_edges.size == 0:
        raise ValueError("the repeat holds no crossing")
    return float(np.max(np.abs(stepped_delays - reference_delays)))


def holds(t, v, closing, threshold, sample=None):
    """Hold and setup of a latch input against its closing edges.

    Every crossing of v is timed from the closing edge before it (hold) and to the
    one after it (setup). More than one crossing between two closing edges fails.
    Returns the smallest hold, the smallest setup, and the value at each closing edge.
    """
    t, v = _waveform(t, v)
    closing = np.asarray(closing, dtype=float)
    if closing.ndim != 1 or closing.size < 3 or np.any(np.diff(closing) <= 0):
        raise ValueError("at least three increasing closing edges are needed")
    found, _ = crossings(t, v, threshold)
    found = found[(found >= closing[0]) & (found < closing[-1])]
    slot = np.searchsorted(closing, found, side="right") - 1
    count = np.bincount(slot, minlength=closing.size - 1)
    if np.any(count > 1):
        k = int(np.argmax(count > 1))
        raise ValueError(f"the input crosses {count[k]} times after the closing edge at {closing[k]:.6e} s")
    if found.size == 0:
        raise ValueError("the input never crosses between the closing edges")
    hold = float(np.min(found - closing[slot]))
    setup = float(np.min(closing[slot + 1] - found))
    values = (np.interp(closing, t, v) > threshold).astype(np.uint8)
    return hold, setup, values
