# Lane waveform measurements

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from raistep import prbs

LATENCY_LIMIT_UI = 12.0


@dataclass(frozen=True)
class Eye:
    phase: float     # s after t_start
    height: float    # V
    spread: float    # s, peak to peak
    width_ui: float
    dj_ui: float


def read_wrdata(path, names):
    """Read named vectors from an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames set. Names
    match the header without regard to case. The first column comes back
    under "time" beside the requested names.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names requested")

    # read the table
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read wrdata file {path}: {error}") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: needs a header line and at least two rows")

    # map header names to columns
    header = [name.lower() for name in lines[0][1]]
    if _is_number(header[0]):
        raise ValueError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if header.count(header[0]) > 1:
        raise ValueError(f"{path}: scale {header[0]!r} repeats in the header (set wr_singlescale)")
    columns = {}
    for name in names:
        matches = [index for index, label in enumerate(header) if label == name.lower()]
        if not matches:
            raise ValueError(f"{path}: no vector {name!r} in header {' '.join(lines[0][1])}")
        if len(matches) > 1:
            raise ValueError(f"{path}: vector {name!r} appears {len(matches)} times in the header")
        columns[name] = matches[0]

    # parse the rows
    table = np.empty((len(lines) - 1, len(header)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            table[row] = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: non-numeric field ({error})") from error
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: table holds nan or inf")

    # check the time axis
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}:{lines[row + 1][0]}: time does not increase ({time[row - 1]:.6e} then {time[row]:.6e})")

    vectors = {"time": time.copy()}
    for name, column in columns.items():
        vectors[name] = table[:, column].copy()
    return vectors


def sample(t, v, times):
    """Interpolate v linearly at the given times, which must lie on the waveform."""
    t, v = _waveform(t, v)
    query = np.asarray(times, dtype=float)
    if query.size == 0 or not np.all(np.isfinite(query)):
        raise ValueError("sample times must be finite and non-empty")
    if query.min() < t[0] or query.max() > t[-1]:
        raise ValueError(
            f"sample times {query.min():.6e} to {query.max():.6e} s leave the waveform ({t[0]:.6e} to {t[-1]:.6e} s)"
        )

    values = np.interp(query, t, v)
    return float(values) if values.ndim == 0 else values


def eye(t, v, ui, t_start, t_stop, phases=64, sent=None, pattern="prbs7"):
    """Fold a differential waveform over one UI and measure its eye.

    Every phase step samples each whole UI from t_start to t_stop, and the
    phase with the largest height wins (the middle of a flat top). Without
    `sent` a sample is labelled one or zero by its own sign, which is right
    only when the slicer makes no error there. With the sent stream, each
    phase is aligned to it and labelled from it, so a closed eye gives a
    negative height. Crossings of 0 V are folded into one UI, and the spread
    is one UI minus the largest gap between folded crossings, so a cluster
    that wraps over the UI boundary is measured around its own centre.
    The sent stream must follow `pattern`, as for align.
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    _window(t, t_start, t_stop)
    if int(phases) != phases or phases < 2:
        raise ValueError(f"phases must be a whole number >= 2, got {phases!r}")
    phases = int(phases)
    count = int(np.floor((t_stop - t_start) / ui + 1e-9))
    if count < 2:
        raise ValueError(f"window of {(t_stop - t_start) / ui:.3g} UI holds fewer than two whole UI")

    # sample every phase
    reference = None if sent is None else _search_stream(count, sent, pattern)
    offsets = ui * np.arange(phases) / phases
    grid = t_start + offsets[:, None] + ui * np.arange(count)[None, :]
    values = np.interp(np.minimum(grid, t_stop), t, v)

    # measure the opening at each phase
    heights = np.array([_opening(row, reference) for row in values])
    if np.all(np.isnan(heights)):
        raise ValueError("no phase has both ones and zeros to measure an eye")

    # fold the crossings
    crossings, _ = _crossings(t, v, t_start, t_stop)
    if crossings.size < 2:
        raise ValueError(f"{crossings.size} crossings of 0 V between t_start and t_stop, at least two needed")
    folded = np.sort(np.mod(crossings - t_start, ui))
    gaps = np.diff(np.append(folded, folded[0] + ui))
    widest = int(np.argmax(gaps))
    spread = float(ui - gaps[widest])

    # pick the phase
    best = _best_phase(heights, values)
    return Eye(
        phase=float(offsets[best]),
        height=float(heights[best]),
        spread=spread,
        width_ui=float(1 - spread / ui),
        dj_ui=float(spread / ui),
    )


def slice_bits(t, v, t_first, ui, count):
    """Sample at t_first + k ui for k below count and slice at 0 V (above is one)."""
    ui = _positive(ui, "ui")
    if int(count) != count or count < 1:
        raise ValueError(f"bit count must be a whole number >= 1, got {count!r}")

    values = sample(t, v, t_first + ui * np.arange(int(count)))
    return (values > 0).astype(np.uint8)


def align(received, sent, pattern="prbs7"):
    """Find the shift that gives the fewest errors between received[k]
    and sent[k + shift], and return (shift, errors).

    The sent stream must follow the pattern's recurrence. A run that sent
    at least one whole period allows every shift of the pattern, so the
    search covers one period and a short stream is extended by the
    recurrence. A shorter run allows only the shifts that its sent bits
    hold. Ties go to the smaller shift.
    """
    received = _bits(received, "received")
    return _slide(received, *_search_stream(received.size, sent, pattern))


def compare(received, sent, discard=32, pattern="prbs7"):
    """Drop the first `discard` received bits, align the rest against the
    sent pattern, and return (bits compared, errors)."""
    received = _bits(received, "received")
    if int(discard) != discard or discard < 0:
        raise ValueError(f"discard must be a whole number >= 0, got {discard!r}")
    if received.size <= discard:
        raise ValueError(f"{received.size} bits received, none left after discarding {discard}")

    kept = received[int(discard):]
    _, errors = align(kept, sent, pattern)
    return int(kept.size), errors


def latency_ui(t, v, load_edges, words, ui, t_sample0, shift, limit_ui=LATENCY_LIMIT_UI):
    """Return the largest time from a load edge to the 0 V crossing that
    starts its word's first bit, in UI.

    words[w] is loaded at load_edges[w], bit 0 first on the line. Received
    bit 0 is sampled mid-bit at t_sample0 and equals sent bit `shift` (from
    align over the bits of `words`). That places the start of every sent
    bit. Only a word whose bit 0 differs from the previous word's bit 7 and
    that lies in the aligned part of the waveform is measured, and its
    crossing is searched within half a UI of where the alignment puts it.
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    edges = np.asarray(load_edges, dtype=float)
    words = np.asarray(words)
    if edges.ndim != 1 or words.ndim != 1 or edges.size != words.size or edges.size < 2:
        raise ValueError("load_edges and words must be 1-D, of equal length, with at least two words")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("load edges must be finite and increasing")
    if words.dtype.kind not in "iu" or np.any((words < 0) | (words > 0xFF)):
        raise ValueError("words must be integers from 0 to 255")
    if int(shift) != shift or shift < 0:
        raise ValueError(f"shift must be a whole number >= 0, got {shift!r}")
    if not np.isfinite(t_sample0):
        raise ValueError("t_sample0 must be finite")

    # unpack the sent stream
    bits = ((words[:, None].astype(np.int64) >> np.arange(8)) & 1).ravel()
    crossings, rising = _crossings(t, v, t[0], t[-1])

    latencies = []
    for word in range(1, words.size):
        first = bits[8 * word]
        if first == bits[8 * word - 1]:
            continue

        # skip words outside the aligned waveform
        start = t_sample0 + (8 * word - shift - 0.5) * ui
        if 8 * word < shift or start + ui / 2 > t[-1]:
            continue

        # find the crossing that starts bit 0
        near = (np.abs(crossings - start) <= ui / 2) & (rising == bool(first))
        if not np.any(near):
            direction = "rising" if first else "falling"
            raise ValueError(
                f"word {word}: no {direction} 0 V crossing within half a UI of {start:.6e} s, where the alignment puts its first bit"
            )
        candidates = crossings[near]
        crossing = candidates[np.argmin(np.abs(candidates - start))]

        latency = (crossing - edges[word]) / ui
        if not 0 <= latency <= limit_ui:
            raise ValueError(
                f"word {word}: first-bit crossing {latency:.3f} UI after its load edge, outside 0 to {limit_ui:g} UI"
            )
        latencies.append(latency)

    if not latencies:
        raise ValueError("no word starting with a transition lies in the aligned part of the waveform")
    return float(max(latencies))


def energy_pj_per_bit(t, i_supply, vdd, bit_rate, t_start, t_stop):
    """Return the energy per bit in pJ from the supply current over a window.

    i_supply is the current flowing out of the supply into the circuit, so it
    is positive for a consuming load. ngspice reports i(vdd) of a delivering
    source as negative: pass -i(vdd). A window that averages to zero or less
    is rejected as a sign error.
    """
    t, current = _waveform(t, i_supply)
    vdd = _positive(vdd, "vdd")
    bit_rate = _positive(bit_rate, "bit_rate")
    _window(t, t_start, t_stop)

    # average over the window
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    average = np.trapezoid(np.interp(times, t, current), times) / (t_stop - t_start)
    if average <= 0:
        raise ValueError(
            f"supply current averages {average:.4g} A; pass the current flowing out of the supply (-i(vdd) in ngspice)"
        )

    return float(average * vdd / bit_rate * 1e12)


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"time and value must be 1-D arrays of equal length, got shapes {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time axis does not increase")
    return t, v


def _positive(value, name):
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return float(value)


def _window(t, t_start, t_stop):
    if not (np.isfinite(t_start) and np.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError(f"window {t_start!r} to {t_stop!r} is empty or not finite")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6e} to {t_stop:.6e} s leaves the waveform ({t[0]:.6e} to {t[-1]:.6e} s)")


def _bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} bits must be a non-empty 1-D array")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} bits must hold only 0 and 1")
    return bits.astype(np.uint8)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _search_stream(size, sent, pattern):
    # Return the sent stream to slide `size` received bits along and the
    # largest shift. A stream is extended only once it provably follows
    # the pattern, because a wrong extension would count false errors at
    # the true shift.
    chosen = prbs.pattern(pattern)
    sent = _bits(sent, "sent")
    if size < chosen.order:
        raise ValueError(f"{size} received bits cannot fix a {chosen.title} alignment, at least {chosen.order} needed")
    if sent.size < chosen.order or not np.any(sent[: chosen.order]):
        raise ValueError(f"sent stream of {sent.size} bits is too short or too sparse to align as {chosen.title}")
    if not prbs.follows(sent, chosen):
        raise ValueError(f"sent stream of {sent.size} bits does not follow {chosen.polynomial} ({chosen.title})")

    if sent.size >= chosen.period:
        largest = chosen.period - 1
        return prbs.extend(sent, chosen, size + largest), largest
    largest = sent.size - size
    if largest < 0:
        raise ValueError(f"{size} received bits are more than the {sent.size} {chosen.title} bits sent")
    return sent, largest


def _slide(received, stream, largest):
    # count errors at every shift
    windows = np.lib.stride_tricks.sliding_window_view(stream[: received.size + largest], received.size)
    errors = np.count_nonzero(windows != received, axis=1)
    shift = int(np.argmin(errors))
    return shift, int(errors[shift])


def _crossings(t, v, t_start, t_stop):
    # Zero counts as positive, so a sample exactly at 0 V gives one crossing.
    positive = v >= 0
    inside = (t[:-1] >= t_start) & (t[1:] <= t_stop)
    index = np.nonzero((positive[:-1] != positive[1:]) & inside)[0]
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times, positive[index + 1]


def _opening(values, reference):
    received = (values > 0).astype(np.uint8)
    if reference is None:
        expected = received
    else:
        shift, _ = _slide(received, *reference)
        expected = reference[0][shift : shift + received.size]

    ones = values[expected == 1]
    zeros = values[expected == 0]
    if ones.size == 0 or zeros.size == 0:
        return np.nan
    return ones.min() - zeros.max()


def _best_phase(heights, values):
    # Take the middle of the longest run of phases at the top height, so a
    # flat eye is not sampled at the edge of its flat top.
    phases = heights.size
    scale = max(float(np.max(np.abs(values))), 1e-30)
    top = np.nan_to_num(heights, nan=-np.inf) >= np.nanmax(heights) - 1e-9 * scale

    first_low = int(np.argmin(top))
    order = (first_low + 1 + np.arange(phases)) % phases
    best_start, best_length, start, length = 0, 0, 0, 0
    for position, index in enumerate(order):
        if top[index]:
            if length == 0:
                start = position
            length += 1
            if length > best_length:
                best_start, best_length = start, length
        else:
            length = 0
    return int(order[best_start + (best_length - 1) // 2])
