# Q/QB crossing skew

from dataclasses import dataclass

import numpy as np

from raistep.measure import _waveform


@dataclass(frozen=True)
class Transitions:
    times: np.ndarray    # s, Q crossing of each transition
    skew: np.ndarray     # s, t(Q) - t(QB)
    rising: np.ndarray   # True where Q rises

    @property
    def count(self):
        return int(self.times.size)


def crossings(t, v, threshold):
    """Return the interpolated times at which v crosses threshold, and whether each one rises."""
    t, v = _waveform(t, v)
    above = v >= threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    times = t[index] + (threshold - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times, above[index + 1]


def pair_skew(t, q, qb, threshold, ui, sent, t_start, t_stop, min_transitions=1):
    """Measure t(Q) - t(QB) at every transition of one complementary pair.

    Bits are sampled mid-bit between t_start and t_stop, Q must match a
    stretch of `sent` exactly and QB must be its complement. Between two
    samples each of Q and QB must cross the threshold once where the bit
    changes and never where it does not.
    """
    t, q = _waveform(t, q)
    _, qb = _waveform(t, qb)
    if not np.isfinite(threshold):
        raise ValueError(f"threshold must be finite, got {threshold!r}")
    if not np.isfinite(ui) or ui <= 0:
        raise ValueError(f"ui must be positive and finite, got {ui!r}")
    if not (np.isfinite(t_start) and np.isfinite(t_stop)) or t_stop - t_start < 2 * ui:
        raise ValueError(f"window {t_start!r} to {t_stop!r} s holds fewer than two bits")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} s leaves the waveform ({t[0]:.6e} to {t[-1]:.6e} s)")
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size == 0 or not np.all((sent == 0) | (sent == 1)):
        raise ValueError("sent bits must be a non-empty 1-D array of 0 and 1")

    # Find the crossings inside the window
    q_times, q_rising = crossings(t, q, threshold)
    qb_times, qb_rising = crossings(t, qb, threshold)
    keep = (q_times >= t_start) & (q_times <= t_stop)
    q_times, q_rising = q_times[keep], q_rising[keep]
    keep = (qb_times >= t_start) & (qb_times <= t_stop)
    qb_times, qb_rising = qb_times[keep], qb_rising[keep]
    if q_times.size == 0:
        raise ValueError("Q never crosses the threshold inside the window")

    # Place the bit centres half a UI from the mean crossing phase
    angle = np.angle(np.mean(np.exp(2j * np.pi * q_times / ui)))
    phase = angle / (2 * np.pi) * ui
    first = int(np.ceil((t_start - phase) / ui - 0.5))
    last = int(np.floor((t_stop - phase) / ui - 0.5))
    centres = phase + (np.arange(first, last + 1) + 0.5) * ui
    if centres.size < 2:
        raise ValueError("the window holds fewer than two bit centres")

    # Slice both outputs
    bits = (np.interp(centres, t, q) >= threshold).astype(np.uint8)
    complement = (np.interp(centres, t, qb) >= threshold).astype(np.uint8)
    wrong = np.nonzero(bits == complement)[0]
    if wrong.size:
        raise ValueError(f"Q and QB are at the same level at {centres[wrong[0]]:.6e} s")
    _align(bits, sent)

    # Pair one crossing of each output per changed bit
    times, skews, rising = [], [], []
    for j in range(1, centres.size):
        inside = (q_times >= centres[j - 1]) & (q_times < centres[j])
        inside_b = (qb_times >= centres[j - 1]) & (qb_times < centres[j])
        expected = int(bits[j] != bits[j - 1])
        found, found_b = int(np.count_nonzero(inside)), int(np.count_nonzero(inside_b))
        if found != expected or found_b != expected:
            raise ValueError(
                f"between {centres[j - 1]:.6e} and {centres[j]:.6e} s Q crosses {found} and QB "
                f"{found_b} times where the bits give {expected}"
            )
        if expected:
            t_q = float(q_times[inside][0])
            t_qb = float(qb_times[inside_b][0])
            if q_rising[inside][0] == qb_rising[inside_b][0]:
                raise ValueError(f"Q and QB cross in the same direction near {t_q:.6e} s")
            times.append(t_q)
            skews.append(t_q - t_qb)
            rising.append(bool(q_rising[inside][0]))

    if len(times) < min_transitions:
        raise ValueError(f"{len(times)} transitions inside the window, at least {min_transitions} needed")
    return Transitions(np.array(times), np.array(skews), np.array(rising, dtype=bool))


def largest_skew(*streams):
    """Return the largest |t(Q) - t(QB)| over every transition of every stream."""
    if not streams or any(stream.count == 0 for stream in streams):
        raise ValueError("every stream needs at least one transition")
    return float(max(np.max(np.abs(stream.skew)) for stream in streams))


def mean_skew(stream, rising):
    """Return the mean t(Q) - t(QB) over the transitions in which Q rises (or falls)."""
    chosen = stream.skew[stream.rising == bool(rising)]
    if chosen.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} transition to average")
    return float(np.mean(chosen))


def _align(bits, sent):
    if sent.size < bits.size:
        raise ValueError(f"{bits.size} bits sliced but only {sent.size} sent")
    windows = np.lib.stride_tricks.sliding_window_view(sent.astype(np.uint8), bits.size)
    errors = np.count_nonzero(windows != bits, axis=1)
    if errors.min() > 0:
        raise ValueError(f"the sliced bits match no stretch of the sent stream ({errors.min()} errors at best)")
    return int(np.argmin(errors))
