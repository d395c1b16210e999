# Differential crossing delays

from dataclasses import dataclass

import numpy as np

from raistep.measure import _waveform
from raistep.skew import _align, crossings

MIN_CROSSINGS = 16
# Where no edge is expected, the output must stay within this fraction of the smallest timed swing.
QUIET_FRACTION = 0.5


@dataclass(frozen=True)
class Edges:
    clock: np.ndarray    # index of the launching clock edge
    times: np.ndarray    # s, crossing of the edge's own mid level
    delays: np.ndarray   # s, from the clock edge
    rising: np.ndarray   # True where the output rises
    swing: np.ndarray    # V, level after minus level before

    def select(self, chosen):
        return Edges(self.clock[chosen], self.times[chosen], self.delays[chosen], self.rising[chosen],
                     self.swing[chosen])


def clock_edges(t, clock, threshold, t_start, t_stop):
    """Rising crossings of the clock between t_start and t_stop."""
    times, rising = crossings(t, clock, threshold)
    chosen = rising & (times >= t_start) & (times <= t_stop)
    if np.count_nonzero(chosen) < 2:
        raise ValueError(f"{np.count_nonzero(chosen)} rising clock edges between {t_start:.6e} and {t_stop:.6e} s")
    return times[chosen]


def stream_bits(t, v, clocks, window, sent=None, threshold=0.0):
    """Sliced value of a differential stream around each clock edge.

    Element 0 is the value at the early end of the first edge's window, and
    element k + 1 the value at the late end of edge k's window, so that
    element k + 1 is the bit that edge k launches. With `sent`, the bits must
    match a stretch of it exactly.
    """
    t, v = _waveform(t, v)
    clocks = np.asarray(clocks, dtype=float)
    early, late = _check_window(window)
    times = np.concatenate([[clocks[0] + early], clocks + late])
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(f"the windows of clock edges {clocks[0]:.6e} to {clocks[-1]:.6e} s leave the waveform")
    bits = (np.interp(times, t, v) > threshold).astype(np.uint8)
    if sent is not None:
        _align(bits, np.asarray(sent))
    return bits


def timed_edges(t, v, clocks, changes, window, min_swing=1e-3):
    """Time every edge that a clock launches at the mid level of its own levels.

    changes[k] says whether clock edge k launches an edge. Its levels are the
    values at the early and late ends of its window, and the output must cross
    their mid level exactly once inside the window. Where no edge is expected
    the output must stay within QUIET_FRACTION of the smallest timed swing of
    its level, so a missing or an extra edge fails.
    """
    t, v = _waveform(t, v)
    clocks = np.asarray(clocks, dtype=float)
    changes = np.asarray(changes, dtype=bool)
    if changes.shape != clocks.shape:
        raise ValueError(f"{changes.size} change flags for {clocks.size} clock edges")
    early, late = _check_window(window)
    if clocks[0] + early < t[0] or clocks[-1] + late > t[-1]:
        raise ValueError(f"the windows of clock edges {clocks[0]:.6e} to {clocks[-1]:.6e} s leave the waveform")

    # Time the expected edges
    before = np.interp(clocks + early, t, v)
    after = np.interp(clocks + late, t, v)
    index, times, swings = [], [], []
    for k in np.nonzero(changes)[0]:
        swing = after[k] - before[k]
        if abs(swing) < min_swing:
            raise ValueError(f"the edge after the clock at {clocks[k]:.6e} s moves only {abs(swing) * 1e3:.3g} mV")
        found, rising = crossings(t, v, (before[k] + after[k]) / 2)
        inside = (found > clocks[k] + early) & (found < clocks[k] + late)
        if np.count_nonzero(inside) != 1 or rising[inside][0] != (swing > 0):
            raise ValueError(f"the output crosses its mid level {np.count_nonzero(inside)} times after the clock at "
                             f"{clocks[k]:.6e} s, where one {'rising' if swing > 0 else 'falling'} edge is expected")
        index.append(k)
        times.append(found[inside][0])
        swings.append(swing)
    if not index:
        raise ValueError("no clock edge launches an edge")

    # Check that nothing moves where no edge is expected
    band = QUIET_FRACTION * np.min(np.abs(swings))
    for k in np.nonzero(~changes)[0]:
        inside = (t > clocks[k] + early) & (t < clocks[k] + late)
        excursion = np.max(np.abs(v[inside] - before[k])) if np.any(inside) else 0.0
        if excursion > band:
            raise ValueError(f"the output moves {excursion * 1e3:.3g} mV after the clock at {clocks[k]:.6e} s, "
                             "where no edge is expected")

    index = np.array(index)
    times = np.array(times)
    swings = np.array(swings)
    return Edges(index, times, times - clocks[index], swings > 0, swings)


def stream_delays(t, v, clocks, window, sent=None, min_count=MIN_CROSSINGS):
    """Rising and falling crossing delays of one differential stream, with its edges."""
    bits = stream_bits(t, v, clocks, window, sent)
    edges = timed_edges(t, v, clocks, bits[1:] != bits[:-1], window)
    return _by_direction(edges, edges.rising, "stream", min_count), edges, bits


def pad_delays(t, v, clocks, main_bits, post_bits, window, min_count=MIN_CROSSINGS, post_subtracted=True):
    """Crossing delays at the pads of the edges where only one stream changes.

    main_bits and post_bits hold, as stream_bits returns them, the data of each
    stream around every clock edge. The post stream is subtracted at the pads,
    so its rising data lowers the output, and its rise and fall are named by
    its data. Edges where both streams change are timed as well and returned
    with the others. post_subtracted is False for a post tap whose levels came
    out with the main tap's sign, whose rising data then raises the output.
    """
    main_bits = np.asarray(main_bits, dtype=np.uint8)
    post_bits = np.asarray(post_bits, dtype=np.uint8)
    count = np.asarray(clocks).size + 1
    if main_bits.size != count or post_bits.size != count:
        raise ValueError(f"{main_bits.size} main and {post_bits.size} post bits for {count - 1} clock edges")
    main_changes = main_bits[1:] != main_bits[:-1]
    post_changes = post_bits[1:] != post_bits[:-1]
    edges = timed_edges(t, v, clocks, main_changes | post_changes, window)

    # Check the direction of every edge against the data
    main_step = main_bits[1:].astype(int) - main_bits[:-1]
    post_step = post_bits[1:].astype(int) - post_bits[:-1]
    for k, rising in zip(edges.clock, edges.rising):
        if main_step[k] and post_step[k] == main_step[k]:
            raise ValueError(f"main and post data change the same way at clock edge {k}, which is not one stream "
                             "carrying the other one UI late")
        expected = main_step[k] > 0 if main_step[k] else (post_step[k] < 0) == post_subtracted
        if rising != expected:
            raise ValueError(f"the output at clock edge {k} moves against its data")

    main_only = main_changes[edges.clock] & ~post_changes[edges.clock]
    post_only = post_changes[edges.clock] & ~main_changes[edges.clock]
    main = _by_direction(edges.select(main_only), edges.rising[main_only], "main", min_count)
    post_rising = edges.rising[post_only] != post_subtracted
    post = _by_direction(edges.select(post_only), post_rising, "post", min_count)
    return main, post, edges


def _by_direction(edges, data_rising, name, min_count):
    delays = {}
    for direction, flag in (("rise", True), ("fall", False)):
        chosen = edges.delays[data_rising == flag]
        if chosen.size < min_count:
            raise ValueError(f"{chosen.size} {direction} edges of the {name} stream, at least {min_count} needed")
        delays[direction] = chosen
    return delays


def _check_window(window):
    early, late = (float(value) for value in window)
    if not (np.isfinite(early) and np.isfinite(late)) or late <= early:
        raise ValueError(f"the window {window!r} is empty or not finite")
    return early, late


def timing_error(reference, model, window, min_count=MIN_CROSSINGS, post_subtracted=True):
    """Largest difference between the edge times of two pad waveforms of the same bits.

    reference is (t, v, clocks, main_bits, post_bits) as pad_delays takes them, and model is
    (t, v, boundaries), boundaries[k] being the model's time of the bit boundary that clock
    edge k launches. Each edge is timed at its own mid level in both. A common delay is no
    error, so the model's windows are first placed where its edges sit as the reference's do,
    and the mean difference over the main-only edges is taken out.
    """
    t, v, clocks, main_bits, post_bits = reference
    model_t, model_v, boundaries = model
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size != np.asarray(clocks).size:
        raise ValueError(f"{boundaries.size} model boundaries for {np.asarray(clocks).size} clock edges")
    early, late = _check_window(window)
    _, _, edges = pad_delays(t, v, clocks, main_bits, post_bits, window, min_count, post_subtracted)

    # Place the model's windows, first a quarter window ahead of its boundaries
    lead = (late - early) / 4
    _, _, first = pad_delays(model_t, model_v, boundaries - lead, main_bits, post_bits, window, min_count,
                             post_subtracted)
    offset = np.mean(first.delays) - lead - np.mean(edges.delays)
    _, _, found = pad_delays(model_t, model_v, boundaries + offset, main_bits, post_bits, window, min_count,
                             post_subtracted)
    if not np.array_equal(found.clock, edges.clock):
        raise ValueError("the model and the reference launch edges at different clock edges")

    # Take the common delay from the main-only edges, which set the zero of the model's offsets
    main_bits = np.asarray(main_bits)
    post_bits = np.asarray(post_bits)
    main_only = ((main_bits[1:] != main_bits[:-1]) & (post_bits[1:] == post_bits[:-1]))[edges.clock]
    differences = (found.delays + offset) - edges.delays
    differences = differences - np.mean(differences[main_only])
    return float(np.max(np.abs(differences))), differences, edges
