#!/usr/bin/env python3
# Resync timing figures

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import resync_stimulus as stimulus  # noqa: E402
from raistep import measure, skew  # noqa: E402
from raistep import resync_timing as timing  # noqa: E402

# The first resync clock edge whose main and post bits both follow a checked bit
FIRST_EDGE = stimulus.LATENCY_EDGES + 3
SAMPLE_FRACTION = 0.8
MIN_SKEW_TRANSITIONS = 24

NAMES = ["v(vdddig)", "v(ck2g_da_buf)", "v(ck2g_tx_buf)", "v(xdelay.ckt)", "v(xdelay.ckb)", "v(serial)",
         "v(xdelay.ret)", "v(xdelay.l2q)", "v(m)", "v(mb)", "v(p)", "v(pb)",
         "v(xout.dm)", "v(xout.dmb)", "v(xout.dp)", "v(xout.dpb)"]
STAGES = {
    "resync": {"main": ("v(xout.dm)", "v(xout.dmb)"), "post": ("v(xout.dp)", "v(xout.dpb)")},
    "delay_array": {"main": ("v(m)", "v(mb)"), "post": ("v(p)", "v(pb)")},
}
# Latch inputs with the clock node on whose falling edge each latch closes
LATCH_INPUTS = {"retime": ("v(serial)", "v(xdelay.ckt)"), "l1": ("v(xdelay.ret)", "v(xdelay.ckb)"),
                "l2": ("v(m)", "v(xdelay.ckt)"), "l3": ("v(xdelay.l2q)", "v(xdelay.ckb)")}


def read_settings(log):
    """Unit interval and window step that the deck printed."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read {log}: {error}") from error
    settings = {}
    for name in ("ui_ps", "window_ps"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{log} prints {name} {len(found)} times, once is expected")
        settings[name] = float(found[0]) * 1e-12
    return settings["ui_ps"], settings["window_ps"]


def edges(t, v, threshold, rising, count=None):
    times, direction = skew.crossings(t, v, threshold)
    times = times[direction == rising]
    if count is not None and times.size < count:
        raise ValueError(f"{times.size} clock edges, at least {count} expected")
    return times


def clock_steps(resync_clocks, array_clocks, sections):
    """Resync clock edge minus delay-array clock edge, averaged over each section."""
    steps = {}
    for name, (first, last) in sections.items():
        steps[name] = float(np.mean(resync_clocks[first:last + 1] - array_clocks[first:last + 1]))
    return steps


def expected_bits(sent, first, last, shift):
    return sent[np.arange(first, last + 1) - shift]


def aligned_errors(values, sent, shift_range):
    """Fewest mismatches of sliced values against the sent bits over a range of shifts."""
    best = None
    for shift in shift_range:
        index = np.arange(values.size) - shift
        chosen = (index >= 0) & (index < sent.size)
        if np.count_nonzero(chosen) < values.size // 2:
            continue
        errors = int(np.count_nonzero(values[chosen] != sent[index[chosen]]))
        best = errors if best is None else min(best, errors)
    if best is None:
        raise ValueError("no shift lines the values up with the sent bits")
    return best


def attempt(what, function, figures, *args):
    """Add a group of figures, or leave them out with the reason, so that their rows fail."""
    try:
        figures.update(function(*args))
    except ValueError as error:
        print(f"no figures for the {what}: {error}", flush=True)


def single_ended(t, wave, stage, pairs, vdd, ui, sent, clocks, sections):
    suffix = "" if stage == "resync" else f"_{stage}"
    start = clocks[FIRST_EDGE]
    stop = clocks[sections[stimulus.LANE][1] + 1]
    results = [skew.pair_skew(t, wave[q], wave[qb], vdd / 2, ui, sent, start, stop,
                              min_transitions=MIN_SKEW_TRANSITIONS) for q, qb in pairs.values()]
    figures = {f"skew{suffix}_ps": skew.largest_skew(*results) * 1e12}
    for stream, result in zip(pairs, results):
        figures[f"skew{suffix}_{stream}_ps"] = skew.largest_skew(result) * 1e12
    return figures


def differential(t, wave, stage, pairs, streams, expected, lane):
    suffix = "" if stage == "resync" else f"_{stage}"
    figures = {}
    worst_distortion = worst_spread = 0.0
    for stream, (q, qb) in pairs.items():
        sliced = streams[stage, stream]
        bits = expected[stage, stream]
        distortion, spread = timing.duty_and_spread(sliced, lane, bits)
        level = timing.zero_crossing_error(t, wave[q] - wave[qb], sliced, lane, bits)
        _, delays, rising = sliced.delays(lane)
        figures[f"dcd{suffix}_{stream}_ps"] = distortion * 1e12
        figures[f"spread{suffix}_{stream}_ps"] = spread * 1e12
        figures[f"zero_crossing{suffix}_{stream}_mv"] = level * 1e3
        figures[f"delay{suffix}_{stream}_rise_ps"] = float(np.mean(delays[rising])) * 1e12
        figures[f"delay{suffix}_{stream}_fall_ps"] = float(np.mean(delays[~rising])) * 1e12
        worst_distortion = max(worst_distortion, abs(distortion))
        worst_spread = max(worst_spread, spread)
    largest, mean = timing.main_post_offset(streams[stage, "main"], streams[stage, "post"], lane,
                                            expected[stage, "main"], expected[stage, "post"])
    figures[f"dcd{suffix}_ps"] = worst_distortion * 1e12
    figures[f"spread{suffix}_ps"] = worst_spread * 1e12
    figures[f"offset{suffix}_ps"] = abs(largest) * 1e12
    figures[f"offset{suffix}_mean_ps"] = mean * 1e12
    return figures


def data_lead(streams, resync_clocks, expected, lane):
    """Time from each differential crossing at the delay array's outputs to the next resync opening edge."""
    leads = []
    for stream in STAGES["delay_array"]:
        found, delays, _ = streams["delay_array", stream].delays(lane, expected["delay_array", stream])
        crossing = streams["delay_array", stream].clocks[found] + delays

        # the last interval's opening edge belongs to the stepped repeat
        kept = found < lane[-1]
        leads.append(resync_clocks[found[kept] + 1] - crossing[kept])
    leads = np.concatenate(leads)
    if np.any(leads <= 0):
        raise ValueError("a delay-array crossing comes after the opening edge that should take it")
    return {"data_lead_ps": float(np.mean(leads)) * 1e12, "data_lead_min_ps": float(np.min(leads)) * 1e12}


def window_side(side, streams, reference, stepped):
    movement = max(timing.window_movement(streams["resync", stream], reference, stepped)
                   for stream in STAGES["resync"])
    return {f"window_{side}_ps": movement * 1e12}


class Run:
    """Waveforms and clock edges of one run of the resync deck."""

    def __init__(self, folder):
        folder = Path(folder)
        self.ui, self.window = read_settings(folder / "run.log")
        self.wave = measure.read_wrdata(folder / "resync.txt", NAMES)
        self.t = self.wave["time"]
        self.vdd = float(np.median(self.wave["v(vdddig)"]))
        if not 0.9 < self.vdd < 1.5:
            raise ValueError(f"v(vdddig) reads {self.vdd:.4g} V")
        self.sent = stimulus.sent_bits()
        self.sections = stimulus.section_edges()
        last_edge = stimulus.stop_edge() + 1

        # find the clock edges
        self.resync_clocks = edges(self.t, self.wave["v(ck2g_tx_buf)"], self.vdd / 2, True,
                                   last_edge + 1)[:last_edge + 1]
        self.array_rising = edges(self.t, self.wave["v(ck2g_da_buf)"], self.vdd / 2, True,
                                  last_edge + 1)[:last_edge + 1]
        self.array_falling = edges(self.t, self.wave["v(ck2g_da_buf)"], self.vdd / 2, False,
                                   self.sections[stimulus.LANE][1] + 2)

    def resync_stream(self, stream):
        q, qb = STAGES["resync"][stream]
        return timing.slice_stream(self.t, self.wave[q] - self.wave[qb], self.resync_clocks, SAMPLE_FRACTION)

    def section(self, name):
        first, last = self.sections[name]
        return np.arange(first, last + 1)


def repeat_delays(run):
    """Crossing delays of each resync stream in each repeat, by bit of the repeat and direction.

    A missing or extra crossing in any repeat fails.
    """
    delays = {}
    for stream in STAGES["resync"]:
        sliced = run.resync_stream(stream)
        for name in stimulus.SECTIONS:
            intervals = run.section(name)
            found, delay, rising = sliced.delays(intervals)
            delays[name, stream] = (found - intervals[0], rising, delay)
    return delays


def measure_run(folder):
    run = Run(folder)
    t, wave, vdd, ui, window = run.t, run.wave, run.vdd, run.ui, run.window
    sent, sections = run.sent, run.sections
    resync_clocks, array_rising, array_falling = run.resync_clocks, run.array_rising, run.array_falling
    last_edge = resync_clocks.size - 1
    figures, errors = {}, 0

    # Check the resync clock's steps
    steps = clock_steps(resync_clocks, array_rising, sections)
    figures["clock_offset_lane_ps"] = steps[stimulus.LANE] * 1e12
    figures["clock_step_setup_ps"] = (steps[stimulus.LANE] - steps[stimulus.SETUP]) * 1e12
    figures["clock_step_hold_ps"] = (steps[stimulus.HOLD] - steps[stimulus.LANE]) * 1e12
    for side in ("setup", "hold"):
        step = figures[f"clock_step_{side}_ps"] * 1e-12
        if abs(step - window) > 1e-12:
            raise ValueError(f"the resync clock steps {step * 1e12:.2f} ps on the {side} side, not "
                             f"{window * 1e12:.2f} ps")

    # Slice every stream and count its errors where the lane's phase holds
    lane = np.arange(FIRST_EDGE, sections[stimulus.LANE][1] + 1)
    streams, expected = {}, {}
    for stage, pairs in STAGES.items():
        clocks = resync_clocks if stage == "resync" else array_falling
        for number, (stream, (q, qb)) in enumerate(pairs.items()):
            sliced = timing.slice_stream(t, wave[q] - wave[qb], clocks, SAMPLE_FRACTION)
            streams[stage, stream] = sliced
            shift = stimulus.LATENCY_EDGES + number - (1 if stage == "delay_array" else 0)
            expected[stage, stream] = expected_bits(sent, lane[0], lane[-1], shift)
            stream_errors = timing.bit_errors(sliced, lane, expected[stage, stream])
            figures[f"errors_{stage}_{stream}"] = stream_errors
            errors += stream_errors

    # Time the latch inputs against their closing edges
    holds = {}
    for latch, (node, clock) in LATCH_INPUTS.items():
        closing = edges(t, wave[clock], vdd / 2, False)
        closing = closing[(closing > resync_clocks[FIRST_EDGE - 2]) & (closing < resync_clocks[last_edge])]
        try:
            hold, setup, values = timing.holds(t, wave[node], closing, vdd / 2)
        except ValueError as error:
            print(f"{latch}: {error}")
            errors += 1
            continue
        input_errors = aligned_errors(values, sent, range(-16, 17))
        figures[f"errors_{latch}_input"] = input_errors
        errors += input_errors
        holds[latch] = hold
        figures[f"hold_{latch}_ps"] = hold * 1e12
        if latch == "retime":
            figures["setup_retime_ps"] = setup * 1e12
    figures["errors"] = errors
    figures["bits_checked"] = lane.size
    if len(holds) == len(LATCH_INPUTS) and errors == 0:
        figures["hold_min_ps"] = min(holds.values()) * 1e12

    # Time the single-ended Q and QB crossings at the lane's phase
    for stage, pairs in STAGES.items():
        attempt(f"single-ended skew at the {stage} outputs", single_ended, figures, t, wave, stage, pairs, vdd, ui,
                sent, array_falling if stage == "delay_array" else resync_clocks, sections)

    # Time the differential crossings at the lane's phase
    for stage, pairs in STAGES.items():
        attempt(f"differential crossings at the {stage} outputs", differential, figures, t, wave, stage, pairs,
                streams, expected, lane)

    # Time the data at the resync inputs from the opening edge that takes it
    attempt("data lead", data_lead, figures, streams, resync_clocks, expected, lane)

    # Compare the stepped repeats with the repeat at the lane's phase
    reference = np.arange(sections[stimulus.LANE][0], sections[stimulus.LANE][1] + 1)
    for side in (stimulus.SETUP, stimulus.HOLD):
        stepped = np.arange(sections[side][0], sections[side][1] + 1)
        attempt(f"window on the {side} side", window_side, figures, side, streams, reference, stepped)
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("resync_post: SIGNOFF_DIR is not set")
    try:
        figures = measure_run(folder)
    except ValueError as error:
        sys.exit(f"resync_post: {error}")
    for name, value in figures.items():
        text = f"{value:d}" if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")


if __name__ == "__main__":
    main()
