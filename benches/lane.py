#!/usr/bin/env python3
# Raistep lane bench

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from raistep import (budget_eye, budget_latency, channel, characterise, crossing, measure, prbs,  # noqa: E402
                     termination, training)
from raistep.plot_eye import plot_eye  # noqa: E402
from raistep.revision import revision  # noqa: E402
from raistep.spice import write_spiceinit  # noqa: E402

LEVELS = ["ser8", "tx_lane"]
MODEL_TOOL = ROOT / "build" / "model" / "raistep_model"
LOGIC_BENCH = ROOT / "build" / "logic" / "logic_tb"
LANE_LOSS_DB = 14.0
# Supply domains of tx_lane and the bias reference, by the current of their bench source
SUPPLIES = {"clock": "i(vddck)", "serializer": "i(vdddig)", "driver": "i(vddtx)", "bias": "i(vaux)"}
WAVES = ["v(txp)", "v(txn)", "v(farp)", "v(farn)", "v(ck250)", *SUPPLIES.values()]
DEFAULT_PATTERN = "prbs7"
PROGRESS_SECONDS = 30
# `signoff sim ... --at pattern=15 --at bits=640` sets these for a run outside CI
PATTERN_BY_ORDER = {"7": "prbs7", "15": "prbs15", "31": "prbs31"}


@dataclass
class Timing:
    """Bench clock and data timing. Every offset of the deck is stated here once."""

    bit_rate: float = 2.0e9
    start: float = 2.0e-9  # mid-swing of the first rising edge of ck250 at its source
    ck500_delay: float = 590e-12  # rising edges after the ck250 rising edge, mid-swing
    ck1g_delay: float = 900e-12
    ck2g_delay: float = 20e-12
    fast_edge: float = 40e-12  # 20-80 % at 2 GHz and 1 GHz
    slow_edge: float = 80e-12  # 20-80 % at 500 and 250 MHz
    data_edge: float = 80e-12
    # The logic launches each byte on the falling edge of clk250, so a byte may
    # change anywhere in the low half of ck250.  Even bytes change at the early
    # end of that window and odd bytes at the late end, to hold both limits.
    launch_early: float = 0.2e-9
    launch_late: float = 1.6e-9
    source_ohms: float = 50.0

    @property
    def ui(self):
        return 1.0 / self.bit_rate

    def period(self, ratio):
        """Clock period for a clock at bit_rate / ratio."""
        return ratio * self.ui

    def at_rate(self, bit_rate):
        """The same deck at another bit rate, with every clock phase and data window scaled."""
        scale = self.bit_rate / bit_rate
        return replace(self, bit_rate=bit_rate,
                       ck500_delay=self.ck500_delay * scale, ck1g_delay=self.ck1g_delay * scale,
                       ck2g_delay=self.ck2g_delay * scale, launch_early=self.launch_early * scale,
                       launch_late=self.launch_late * scale)


TIMING = Timing()


def full_rise(edge_20_80):
    """0-100 % time of a linear ramp with the given 20-80 % time."""
    return edge_20_80 / 0.6


def clock_source(name, node, period, centre, edge):
    rise = full_rise(edge)
    width = period / 2 - rise
    delay = centre - rise / 2
    return (f"v{name} {node}_src 0 pulse(0 {{vdd}} {delay:.6e} {rise:.6e} {rise:.6e} "
            f"{width:.6e} {period:.6e})\n"
            f"r{name} {node}_src {node} {TIMING.source_ohms}\n")


def data_sources(words, timing, vdd):
    """One PWL source a bit line, each byte stable while ck250 is high after its load edge."""
    rise = full_rise(timing.data_edge)
    byte_period = timing.period(8)
    lines = []
    for bit in range(8):
        levels = [(int(word) >> bit) & 1 for word in words]
        points = [(0.0, levels[0])]
        for index, level in enumerate(levels):
            load = timing.start + index * byte_period
            launch = timing.launch_early if index % 2 == 0 else timing.launch_late
            change = load - byte_period / 2 + launch
            if index == 0:
                continue
            previous = levels[index - 1]
            if level != previous:
                points.append((change, previous))
                points.append((change + rise, level))
        pwl = " ".join(f"{time:.6e} {level * vdd:.4f}" for time, level in points)
        lines.append(f"vd{bit} d{bit}_src 0 pwl({pwl})\n")
        lines.append(f"rd{bit} d{bit}_src d{bit} {timing.source_ohms}\n")
    return "".join(lines)


def post_lines(code):
    """Thermometer post[11:0] tied to the rails."""
    return " ".join("vdddig" if index < code else "0" for index in range(12))


def write_deck(run_dir, header, netlist, levels, channel_file, words, code, stop, timing, vdd, far_length,
               channel_ohms=None, nodeset=None):
    clocks = "".join([
        clock_source("ck250", "ck250", timing.period(8), timing.start, timing.slow_edge),
        clock_source("ck500", "ck500", timing.period(4), timing.start + timing.ck500_delay,
                     timing.slow_edge),
        clock_source("ck1g", "ck1g", timing.period(2), timing.start + timing.ck1g_delay,
                     timing.fast_edge),
        clock_source("ck2g", "ck2g", timing.period(1), timing.start + timing.ck2g_delay,
                     timing.fast_edge),
    ])
    levels = "".join(f".include {level}\n" for level in levels)
    data_pins = " ".join(f"d{bit}" for bit in range(8))
    far_legs = (termination.leg("xtermp", "farp", "farcm", far_length)
                + termination.leg("xtermn", "farn", "farcm", far_length))
    if channel_ohms is None:
        name = "lane"
        channel_include = f".include {channel_file}\n"
        line = "xchannel txp txn farp farn channel\n"
        analysis = f"""save {' '.join(WAVES)}
tran 1p {stop:.6e} 0 20p
linearize
wrdata {run_dir / 'lane.txt'} {' '.join(WAVES)}"""
    else:
        name = "lane_dc"
        channel_include = ""
        line = f"rchannelp txp farp {channel_ohms:.9g}\nrchanneln txn farn {channel_ohms:.9g}\n"
        analysis = f"""op
set filetype=ascii
write {run_dir / 'lane_dc.raw'}"""
    if nodeset:
        channel_include += f".include {nodeset}\n"
    deck = f"""* Raistep lane
.include {header}
.include {netlist}
{levels}{channel_include}
* supplies, one for each domain of the lane
vddck vddck 0 {{vdd}}
vdddig vdddig 0 {{vdd}}
vddtx vddtx 0 {{vdd}}
vfar vfar_source 0 {{vdd}}
rfar vfar_source vfar 1
xfardecap vfar 0 cap_cmim w=36u l=36u
vaux vaux 0 {{vdd}}
ibias vaux ibias dc 100u

* clocks and data
{clocks}{data_sources(words, timing, vdd)}
* lane
xlane {data_pins} ck250 ck500 ck1g ck2g {post_lines(code)} ibias txp txn vddck vdddig vddtx 0 tx_lane

* channel and far end
{line}xfarpadp farp vfar 0 txpad
xfarpadn farn vfar 0 txpad
{far_legs}xdecap farcm 0 cap_cmim w=36u l=36u

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option method=gear
option klu
* Tie every node to ground through 1 Tohm, because the dynamic nodes of the
* TSPC latches float at DC and the operating point can fail without it.
option rshunt=1e12
{analysis}
quit 0
.endc
.end
"""
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    return path


# Stand-in loads on the clock and serializer supplies, unequal so that a swapped domain shows
STAND_IN_CLOCK_OHMS = 6e3
STAND_IN_SERIALIZER_OHMS = 4e3


def behavioural_lane(run_dir, sent, code, latency_ui, timing):
    """Stand-in tx_lane: ideal tap currents into the loads, for checking the bench on a known latency."""
    ui = timing.ui
    rise = full_rise(timing.fast_edge)
    unit = 250e-6
    first = timing.start + latency_ui * ui
    points_p, points_n = [], []
    previous_p = previous_n = None
    for index, bit in enumerate(sent):
        post = sent[index - 1] if index > 0 else 1 - bit
        main_units = 32 - code
        current_p = unit * (main_units * (1 - bit) + code * post)
        current_n = unit * (main_units * bit + code * (1 - post))
        edge = first + index * ui
        if previous_p is None:
            points_p.append((0.0, current_p))
            points_n.append((0.0, current_n))
        elif current_p != previous_p or current_n != previous_n:
            points_p += [(edge, previous_p), (edge + rise, current_p)]
            points_n += [(edge, previous_n), (edge + rise, current_n)]
        previous_p, previous_n = current_p, current_n
    pwl_p = " ".join(f"{time:.6e} {value:.6e}" for time, value in points_p)
    pwl_n = " ".join(f"{time:.6e} {value:.6e}" for time, value in points_n)
    pins = " ".join(f"d{bit}" for bit in range(8))
    posts = " ".join(f"post{index}" for index in range(12))
    loads = "".join(f"cload_{pin} {pin} vss 10f\n" for pin in pins.split() + ["ck250", "ck500", "ck1g", "ck2g"])
    text = f"""* Ideal stand-in for tx_lane
.subckt tx_lane {pins} ck250 ck500 ck1g ck2g {posts} ibias txp txn vddck vdddig vddtx vss
rloadp vddtx txp 50
rloadn vddtx txn 50
rbias ibias vss 5k
rclock vddck vss {STAND_IN_CLOCK_OHMS:g}
rserializer vdddig vss {STAND_IN_SERIALIZER_OHMS:g}
{loads}itailp txp vss pwl({pwl_p})
itailn txn vss pwl({pwl_n})
xpadp txp vddtx vss txpad
xpadn txn vddtx vss txpad
.ends tx_lane
"""
    path = run_dir / "tx_lane_ideal.sp"
    path.write_text(text)
    return path


def run_ngspice(deck, run_dir, log_name, stop=None):
    log = run_dir / log_name
    began = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=run_dir,
                                   stdout=handle, stderr=subprocess.STDOUT)
        while True:
            try:
                returncode = process.wait(timeout=PROGRESS_SECONDS)
                break
            except subprocess.TimeoutExpired:
                if stop is not None:
                    print(transient_progress(log, stop, time.monotonic() - began), flush=True)
    text = log.read_text(errors="replace")
    # A transient operating point leaves the channel's T lines out of step with the lane.
    failed = [line for line in text.splitlines()
              if line.startswith("Error") or "Simulation interrupted" in line or "doAnalyses" in line
              or "Transient op started" in line]
    if returncode != 0 or failed:
        reason = failed[0] if failed else f"exit {returncode}"
        raise RuntimeError(f"ngspice failed on {deck}: {reason}; see {log}")
    return text


def transient_progress(log, stop, seconds):
    """One line on how far a running transient has got, from ngspice's progress in its log."""
    with open(log, "rb") as handle:
        handle.seek(0, os.SEEK_END)
        handle.seek(max(0, handle.tell() - 4096))
        tail = handle.read().decode(errors="replace")
    reached = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", tail)
    if not reached:
        return f"lane transient: operating point ({seconds:.0f} s)"
    simulated = float(reached[-1])
    return (f"lane transient: {simulated * 1e9:.1f} ns of {stop * 1e9:.1f} ns simulated "
            f"({simulated / stop:.0%}, {seconds:.0f} s)")


# ngspice's notes on each fallback of the operating point, in the order that it tries them
OP_METHODS = (("dynamic gmin stepping", "Starting dynamic gmin stepping", "Dynamic gmin stepping completed"),
              ("spice3 gmin stepping", "Starting spice3 gmin stepping", "spice3 gmin stepping completed"),
              ("true gmin stepping", "Starting true gmin stepping", "True gmin stepping completed"),
              ("source stepping", "Starting source stepping", "Source stepping completed"))


def operating_point_method(text):
    """Name the method by which ngspice reached the one operating point in its log."""
    if "Transient op started" in text:
        return "transient operating point"
    method = "Newton iteration"
    for name, started, completed in OP_METHODS:
        if started in text:
            if completed not in text:
                method = f"{name}, not completed"
                continue
            return name
    if method != "Newton iteration":
        raise RuntimeError(f"the operating point log holds {method} and no completed method")
    return method


def channel_dc_ohms(channel_file, run_dir):
    """Series resistance of each line at DC for a differential current, from the written channel."""
    deck = run_dir / "channel_dc.sp"
    deck.write_text(f"""* Raistep channel at DC
.include {channel_file}
xchannel inp inn outp outn channel
iinp 0 inp dc 1m
iinn inn 0 dc 1m
voutp outp 0 0
voutn outn 0 0
.control
op
let line_ohms = (v(inp) - v(inn)) / 2e-3
echo "line_ohms $&line_ohms"
quit 0
.endc
.end
""")
    text = run_ngspice(deck, run_dir, "channel_dc.log")
    found = re.findall(r"^line_ohms (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or not float(found[0]) > 0:
        raise RuntimeError(f"the channel's DC resistance cannot be read; see {run_dir / 'channel_dc.log'}")
    return float(found[0])


def write_nodeset(raw_file, path):
    """A .nodeset line for every circuit node of an ASCII operating-point file, and the count.

    Device-internal nodes (named with #) are left out, because .nodeset cannot name them.
    """
    text = Path(raw_file).read_text(errors="replace")
    head, separator, values = text.partition("Values:\n")
    if not separator or "Variables:\n" not in head:
        raise RuntimeError(f"{raw_file} is not an ASCII operating-point file")
    variables = [line.split() for line in head.split("Variables:\n", 1)[1].splitlines() if line.strip()]
    numbers = values.split()[1:]
    if len(numbers) != len(variables):
        raise RuntimeError(f"{raw_file} holds {len(numbers)} values for {len(variables)} variables")
    lines = [f".nodeset {name}={float(value):.9g}" for (_, name, kind, *_), value in zip(variables, numbers)
             if kind == "voltage" and "#" not in name]
    if not lines:
        raise RuntimeError(f"{raw_file} holds no node voltage")
    Path(path).write_text("* Node set from the lane's DC solution with the channel as its DC resistance\n"
                          + "\n".join(lines) + "\n")
    return len(lines)


def rising_edges(t, v, threshold):
    above = v >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def measure_lane(run_dir, sent, words, flight, timing, vdd, stop, plot=None, source="schematic", pattern="prbs7"):
    """Bits, eye, latency and energy from the lane's waveforms."""
    ui = timing.ui
    wave = measure.read_wrdata(run_dir / "lane.txt", WAVES)
    t = wave["time"]
    if t[-1] < stop - ui / 10:
        raise ValueError(f"the transient ends at {t[-1]:.4e} s, short of {stop:.4e} s")
    near = wave["v(txp)"] - wave["v(txn)"]
    far = wave["v(farp)"] - wave["v(farn)"]
    t_end = t[-1] - ui
    latency_bound = measure.LATENCY_LIMIT_UI * ui

    # Compare the far-end bits
    far_start = timing.start + latency_bound + flight
    first_eye = measure.eye(t, far, ui, far_start, t_end)
    t_first = far_start + first_eye.phase
    count = int(np.floor((t_end - t_first) / ui)) + 1
    received = measure.slice_bits(t, far, t_first, ui, count)
    bits, errors = measure.compare(received, sent, pattern=pattern)

    # Measure the far-end eye over the compared bits
    eye_start = far_start + 32 * ui
    far_eye = measure.eye(t, far, ui, eye_start, t_end, sent=sent, pattern=pattern)

    # Measure latency at the near-end pads
    near_start = timing.start + latency_bound
    near_eye = measure.eye(t, near, ui, near_start, t_end)
    t_sample0 = near_start + near_eye.phase
    near_count = int(np.floor((t_end - t_sample0) / ui)) + 1
    near_bits = measure.slice_bits(t, near, t_sample0, ui, near_count)
    shift, near_errors = measure.align(near_bits, sent, pattern)
    if near_errors:
        raise ValueError(f"{near_errors} near-end bits differ from the sent stream")
    load_edges = rising_edges(t, wave["v(ck250)"], vdd / 2)
    load_edges = load_edges[load_edges > timing.start - ui]
    usable = min(load_edges.size, words.size)
    latency = measure.latency_ui(t, near, load_edges[:usable], words[:usable], ui, t_sample0, shift)

    # Average the energy of each supply in steady operation
    energies = {name: measure.energy_pj_per_bit(t, -wave[vector], vdd, timing.bit_rate, near_start, t_end)
                for name, vector in SUPPLIES.items()}

    if plot:
        centre = eye_start + far_eye.phase - ui
        # a named pattern puts the source on a line of its own, so the title fits
        named = " " if pattern == DEFAULT_PATTERN else f" of {prbs.pattern(pattern).title}\n"
        plot_eye(t, far, ui, centre, t_end - ui, plot,
                 f"Far-end eye, {os.environ.get('SIGNOFF_CORNER', 'tt')}, {timing.bit_rate / 1e9:g} Gb/s, "
                 f"{bits} bits{named}({source})")
    return {
        "bits": bits,
        "errors": errors,
        "eye_height_mv": far_eye.height * 1e3,
        "eye_width_ui": far_eye.width_ui,
        "dj_ui": far_eye.dj_ui,
        "latency_ui": latency,
        "energy_pj_per_bit": sum(energies.values()),
        **{f"energy_{name}_pj_per_bit": value for name, value in energies.items()},
    }


def netlist_source(netlist):
    """Say which cells of signoff's netlist come from an extraction."""
    extracted = re.findall(r"^\* (\S+), extracted\b", Path(netlist).read_text(), re.MULTILINE)
    return f"schematic, {' and '.join(extracted)} extracted" if extracted else "schematic"


def run_tool(command, run_dir, log_name):
    """Run a built tool in the run folder, keep its output in a log, and return the output."""
    command = [str(part) for part in command]
    if not Path(command[0]).is_file():
        raise RuntimeError(f"{command[0]} is not built (run make build)")
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{Path(command[0]).name} exited {result.returncode}; see {run_dir / log_name}")
    return result.stdout


def printed_figures(text, names):
    """Pick `name = number` lines out of a tool's output; every name must be there once."""
    figures = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise RuntimeError(f"expected one line '{name} = ...', found {len(values)}")
        figures[name] = float(values[0])
    return figures


def train(params, run_dir, corner, loss_db=LANE_LOSS_DB, pattern=DEFAULT_PATTERN, log_name="training.log"):
    """Train the post code with the logic in Verilator, closed around the model at this corner."""
    chosen = prbs.pattern(pattern)
    text = run_tool([LOGIC_BENCH, f"+params={params}", "+mode=train", f"+loss={loss_db:g}",
                     f"+pattern={chosen.number}"], run_dir, log_name)
    if f"training on the {loss_db:.1f} dB line" not in text:
        raise RuntimeError(f"the logic bench did not train on the {loss_db:g} dB line; see {run_dir / log_name}")
    check_training_pattern(text, chosen)
    result = training.parse(text)
    stem = Path(log_name).stem
    training.write_trace(result, run_dir / f"{stem}_trace.txt")
    named = "" if chosen.name == DEFAULT_PATTERN else f", {chosen.title}"
    training.plot(result, run_dir / f"{stem}_trace.png",
                  f"Training on the model at {corner}, {loss_db:g} dB line{named}")
    for code, errors in sorted(result.errors.items()):
        print(f"  code {code:2d}: {errors} errors", flush=True)
    return result


def model_eye(params, code, sent, skip, run_dir, loss_db=LANE_LOSS_DB):
    """Far-end eye of the model on the sent bits, noise and jitter off."""
    bits_file = run_dir / "sent_bits.txt"
    bits_file.write_text("".join(str(int(bit)) for bit in sent) + "\n")
    text = run_tool([MODEL_TOOL, "eye", "--params", params, "--loss-db", f"{loss_db:g}",
                     "--code", code, "--bits", bits_file, "--skip", skip, "--wave", run_dir / "model_far_end.txt"],
                    run_dir, "model.log")
    return printed_figures(text, ["eye_height_mv", "eye_width_ui", "dj_ui"])


def model_timing(params, run_dir, vdd, ui):
    """Largest difference between the edge times of the model's near end and of the characterisation's
    timing transient, on the same bits into the same lumped load."""
    t, clocks, pads, streams = characterise.timing_streams(Path(params).parent, vdd, ui=ui)
    main_bits, post_bits = streams["main"][1], streams["post"][1]
    bits_file = run_dir / "timing_bits.txt"
    bits_file.write_text("".join(str(int(bit)) for bit in main_bits) + "\n")
    wave_file = run_dir / "model_near_end.txt"
    text = run_tool([MODEL_TOOL, "near", "--params", params, "--code", characterise.TIMING_CODE, "--bits", bits_file,
                     "--out", wave_file], run_dir, "model_near.log")
    printed_figures(text, ["bits_sent"])
    table = np.loadtxt(wave_file, ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < main_bits.size:
        raise RuntimeError(f"{wave_file} holds a table of shape {table.shape}, not a waveform of the sent bits")

    # The model sends bit k + 1 of the stream at boundary k + 1, the one that clock edge k launches.
    boundaries = (np.arange(clocks.size) + 1) * ui
    post_subtracted = characterise.read_parameters(params)["post_ma"][characterise.TIMING_CODE] >= 0
    error, differences, edges = crossing.timing_error((t, pads, clocks, main_bits, post_bits),
                                                      (table[:, 0], table[:, 1], boundaries),
                                                      np.array(characterise.PAD_WINDOW) * ui,
                                                      post_subtracted=post_subtracted)
    return {"model_timing_error_ps": error * 1e12, "model_timing_edges": differences.size}


def check_training_pattern(text, chosen):
    """Fail unless the logic bench names the pattern that it trained on.

    A logic bench without the plusarg ignores it and trains on PRBS7, the reset value of the
    pattern register, so any other pattern must be confirmed by the bench's own line.
    """
    said = re.findall(r"^pattern (\S+)\s*$", text, re.MULTILINE)
    if chosen.name == DEFAULT_PATTERN and not said:
        return
    if said != [chosen.title]:
        raise RuntimeError(f"the logic bench does not say that it trained on {chosen.title} (+pattern={chosen.number}); "
                           f"its pattern lines name {said or 'nothing'}")


def environment_choice(name, read):
    """A value that signoff sim's --at sets as SIGNOFF_<NAME>, or None."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None or text == "":
        return None
    try:
        return read(text)
    except (ValueError, KeyError) as error:
        raise SystemExit(f"lane.py: SIGNOFF_{name.upper()}={text!r} cannot be read ({error})") from error


def pattern_from_order(text):
    value = float(text)
    if not value.is_integer() or f"{value:.0f}" not in PATTERN_BY_ORDER:
        raise ValueError(f"the pattern must be one of {', '.join(PATTERN_BY_ORDER)}")
    return PATTERN_BY_ORDER[f"{value:.0f}"]


def whole_bits(text):
    value = float(text)
    if not value.is_integer() or value < 1:
        raise ValueError("the bit count must be a whole number above 0")
    return int(value)


def error_pct(model, transistors):
    if transistors <= 0:
        raise ValueError(f"the transistor figure is {transistors:g}, so no relative error can be taken")
    return abs(model - transistors) / transistors * 100


LIMITS = ROOT / "signoff" / "raistep.limits.toml"
PAGE_FIGURES = ("bits", "errors", "eye_height_mv", "eye_width_ui", "dj_ui", "post_code", "latency_ui",
                "energy_pj_per_bit", "model_eye_height_mv", "model_eye_width_ui", "model_height_error_pct",
                "model_width_error_pct")


def spec_limit(name, limits=LIMITS):
    """(min, max, stretch) of a row of the locked limits."""
    with open(limits, "rb") as file:
        for spec in tomllib.load(file).get("spec", []):
            if spec["name"] == name:
                return spec.get("min"), spec.get("max"), bool(spec.get("stretch"))
    raise KeyError(f"no row {name!r} in {limits}")


def longest_run(bits):
    edges = np.flatnonzero(np.diff(np.asarray(bits, dtype=np.int8)))
    return int(np.diff(np.concatenate([[-1], edges, [len(bits) - 1]])).max())


def sim_command(corner, pattern, least_bits, out):
    chosen = prbs.pattern(pattern)
    return ["signoff", "sim", "signoff/raistep.toml", "lane", "--corner", corner, "--samples", "0",
            "--at", f"pattern={chosen.order}", "--at", f"bits={least_bits}", "--out", str(out)]


def read_run(out):
    """The lane's printed figures, its training trace and its run folder, from a signoff sim folder."""
    folders = sorted(path.parent for path in (Path(out) / "spec" / "lane").glob("*/command.log"))
    if len(folders) != 1:
        raise RuntimeError(f"expected one lane run folder under {out}, found {len(folders)}")
    folder = folders[0]
    text = (folder / "command.log").read_text(errors="replace")
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+|nan)\s*$", text, re.MULTILINE)}
    trace = {}
    if (folder / "training_trace.txt").is_file():
        for line in (folder / "training_trace.txt").read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                code, errors = line.split()
                trace[int(code)] = int(errors)
    return folder, text, figures, trace


def write_page(path, corner, pattern, least_bits, command, exit_code, out, seconds, cpu_seconds, made_by, made_on):
    """Write the results page of one lane run outside CI, failures included, and return the failures.
    made_on is the revision that the run started on."""
    chosen = prbs.pattern(pattern)
    path = Path(path)
    failures = []
    try:
        folder, text, figures, trace = read_run(out)
    except (OSError, RuntimeError, ValueError) as error:
        folder, text, figures, trace = None, "", {}, {}
        failures.append(str(error))
    if exit_code != 0:
        failures.append(f"signoff sim exited {exit_code}")
    missing = [name for name in PAGE_FIGURES if name not in figures]
    if missing:
        failures.append("the lane printed no " + ", ".join(missing))
    if figures.get("bits", 0) < least_bits:
        failures.append(f"{figures.get('bits', 0):.0f} bits compared, fewer than {least_bits}")
    if figures.get("errors", 1) != 0:
        failures.append(f"{figures.get('errors', float('nan')):.0f} errors at the far end")
    if folder is not None:
        errors = [line for line in text.splitlines() if re.search(r"Error|Traceback|failed", line)]
        failures += errors[-3:]

    # copy the plots beside the page
    plots = {}
    for name, kind in (("far_end_eye.png", "eye"), ("training_trace.png", "training")):
        if folder is not None and (folder / name).is_file():
            target = path.parent / f"{path.stem}_{kind}.png"
            shutil.copyfile(folder / name, target)
            plots[kind] = target.name

    def value(name, digits):
        return f"{figures[name]:.{digits}f}" if name in figures else "not measured"

    def limit_text(row, unit, where):
        low, high, stretch = spec_limit(row)
        bound = f"at least {low:g}" if low is not None else f"at most {high:g}"
        return f"{bound} {unit}{where}" + (" (stretch)" if stretch else "")

    def verdict(row, name):
        if name not in figures:
            return "not measured"
        low, high, _ = spec_limit(row)
        held = (low is None or figures[name] >= low) and (high is None or figures[name] <= high)
        return "met" if held else "not met"

    def judged(row, name, digits):
        return f"{value(name, digits)}, {verdict(row, name)}" if name in figures else "not measured"

    source = netlist_source(folder / "cells.spice") if folder is not None and (folder / "cells.spice").is_file() \
        else "transistors"
    lane_source = "lane, " + source.split(", ", 1)[1] if ", " in source else f"lane, {source}"
    extracted = source.split(", ", 1)[1].removesuffix(" extracted") if ", " in source else ""
    their = "their extracted layouts" if " and " in extracted else "its extracted layout"
    blocks = (f"{extracted} from {their} and every other block from its schematic" if extracted
              else f"from {source}")
    sent_file = None if folder is None else folder / "sent_bits.txt"
    if sent_file is not None and sent_file.is_file():
        sent_bits = [int(bit) for bit in sent_file.read_text() if bit in "01"]
        runs = f"The {len(sent_bits)} sent bits hold runs of up to {longest_run(sent_bits)} equal bits"
    else:
        runs = "The sent bits were not kept, so their longest run is not known"
    lines = [
        f"<!-- Generated by `{made_by}`. -->",
        f"# {chosen.title} on the transistor lane at the {corner} corner",
        "",
        f"The whole transistor lane (every block of the data path as transistors, {blocks}) carries "
        f"{chosen.title} ({chosen.polynomial}, from the all-ones state) through the 14 dB channel at "
        f"{TIMING.bit_rate / 1e9:g} Gb/s at the {corner} corner. The lane bench characterises the driver blocks at that "
        f"corner, trains the post code with the logic in Verilator on the C++ model with the pattern register set "
        f"to {chosen.title} (+pattern={chosen.number}), runs the lane in ngspice at the trained code, compares at "
        f"least {least_bits} far-end bits with those sent after 32 discarded bits, and runs the model on the same "
        "bits with noise and jitter off. The run shows error-free operation over the bits compared only, and "
        f"gives no error rate. {chosen.title} repeats after {chosen.period:,} bits, so the run holds a small part "
        "of one period.",
        "",
        f"The page was written by `{made_by}` on revision {made_on}, which ran `{' '.join(command)}` in "
        f"{seconds / 60:.1f} min and {cpu_seconds / 60:.1f} CPU-minutes.",
        "",
        "## Results",
        "",
        "| Figure | Source | Limit | Value |",
        "|---|---|---|---|",
        f"| Trained post code | model, Verilator, {chosen.title} | | {value('post_code', 0)} |",
        f"| {chosen.title} errors (bits compared) | {lane_source} | 0 (at least {least_bits}) | "
        f"{value('errors', 0)} ({value('bits', 0)}) |",
        f"| Far-end eye height (mV) | {lane_source} | {limit_text('eye_height', 'mV', ' at slow')} | "
        f"{judged('eye_height', 'eye_height_mv', 1)} |",
        f"| Far-end eye width (UI) | {lane_source} | {limit_text('eye_width', 'UI', ' at slow')} | "
        f"{judged('eye_width', 'eye_width_ui', 3)} |",
        f"| Deterministic jitter (UI) | {lane_source} | {limit_text('jitter', 'UI', ' at slow')} | "
        f"{judged('jitter', 'dj_ui', 3)} |",
        f"| Latency (UI) | {lane_source} | {limit_text('latency', 'UI', ' at slow')} | {value('latency_ui', 2)} |",
        f"| Energy (pJ/bit) | {lane_source} | | {value('energy_pj_per_bit', 2)} |",
        f"| Far-end eye height on the lane's bits (mV) | model | | {value('model_eye_height_mv', 1)} |",
        f"| Far-end eye width on the lane's bits (UI) | model | | {value('model_eye_width_ui', 3)} |",
        f"| Model against lane, eye height (%) | model and lane | {limit_text('model_eye_height', '%', '')} | "
        f"{value('model_height_error_pct', 1)} |",
        f"| Model against lane, eye width (%) | model and lane | {limit_text('model_eye_width', '%', '')} | "
        f"{value('model_width_error_pct', 1)} |",
        "",
        f"The limits are the specification's rows for PRBS7, which the same figures on {chosen.title} are set "
        f"against here. {runs}, against {chosen.order} in a whole period.",
    ]
    missed = []
    for label, row, name, unit, digits in (("eye height", "eye_height", "eye_height_mv", "mV", 1),
                                           ("eye width", "eye_width", "eye_width_ui", "UI", 3),
                                           ("deterministic jitter", "jitter", "dj_ui", "UI", 3)):
        if verdict(row, name) == "not met":
            low, high, stretch = spec_limit(row)
            bound = f"at least {low:g}" if low is not None else f"at most {high:g}"
            missed.append(f"the specification's {'stretch ' if stretch else ''}limit on the {label}, "
                          f"{value(name, digits)} {unit} against {bound} {unit}")
    if missed:
        lines += ["", f"On {chosen.title} the lane misses " + ", and ".join(missed) + "."]
    if plots.get("eye"):
        lines += ["", f"![Far-end eye, {chosen.title}, {corner}, transistor lane]({plots['eye']})"]

    lines += ["", "## Training", ""]
    if trace:
        lines += [f"The logic counted these errors in each code's window of {chosen.title} bits, under the "
                  "3 mV rms of slicer noise and 1 ps rms of random jitter that training assumes.", "",
                  "| Code | " + " | ".join(str(code) for code in sorted(trace)) + " |",
                  "|---|" + "---|" * len(trace),
                  "| Errors | " + " | ".join(str(trace[code]) for code in sorted(trace)) + " |"]
        if plots.get("training"):
            lines += ["", f"![Training trace, {chosen.title}, {corner}]({plots['training']})"]
    else:
        lines.append("No training trace was written.")

    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["No part of the run failed."]
    lines += [
        "",
        "## Running it",
        "",
        f"You run it with `make lane-prbs15`, which is not part of CI. It calls `signoff sim` on the lane bench of "
        "signoff/raistep.toml, whose `--at` values reach the bench as SIGNOFF_PATTERN and SIGNOFF_BITS and stand "
        "for its `--pattern` and `--bits` options, so no bench or row is added to the configuration. The run "
        f"folder is `{Path(out).relative_to(ROOT) if Path(out).is_relative_to(ROOT) else out}`, and the page and "
        "its two plots are rewritten on every run. The target exits non-zero when any part of the run fails.",
    ]
    path.write_text("\n".join(lines) + "\n")
    return failures


def run_page(args):
    """Run the lane under signoff sim with a pattern and bit count, and write its page."""
    out = (ROOT / "build" / Path(args.page).stem).resolve()
    command = sim_command(args.page_corner, args.pattern, args.bits, out.relative_to(ROOT))
    # Take the revision before the run, because the run rewrites the page and its plots.
    made_on = revision()
    print(" ".join(command), flush=True)
    began = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(ROOT / "build" / f"{Path(args.page).stem}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    seconds = time.monotonic() - began
    made_by = "python3 benches/lane.py " + " ".join(sys.argv[1:])
    failures = write_page(args.page, args.page_corner, args.pattern, args.bits, command, result.returncode, out,
                          seconds, cpu, made_by, made_on)
    print(f"wrote {args.page}: signoff sim exited {result.returncode} after {seconds / 60:.1f} min, "
          f"{cpu / 60:.1f} CPU-minutes", flush=True)
    for failure in failures:
        print(f"FAILED: {failure}", flush=True)
    return 1 if failures else 0


def new_lines(log, shown, since):
    """Lines of a growing log after the first `shown`, once the log is newer than `since`."""
    try:
        if log.stat().st_mtime < since:
            return []
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        return []
    complete = text[:text.rfind("\n") + 1].splitlines()
    return complete[shown:]


def follow(corner):
    """Run the lane under signoff sim at one corner and print the bench's lines as it writes them."""
    out = Path("build") / "signoff" / "raistep.sim.lane"
    command = ["signoff", "sim", "signoff/raistep.toml", "lane", "--corner", corner, "--samples", "0",
               "--out", str(out)]
    print(" ".join(command), flush=True)
    began = time.time()
    # signoff sim prints the bench's output only when the bench ends, so the bench's own log is read as it grows.
    log = ROOT / out / "spec" / "lane" / corner / "command.log"
    summary = ROOT / "build" / f"lane.{corner}.log"
    summary.parent.mkdir(parents=True, exist_ok=True)
    shown = 0
    with open(summary, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(2)
            for line in new_lines(log, shown, began):
                print(f"  {line}", flush=True)
                shown += 1
    for line in new_lines(log, shown, began):
        print(f"  {line}", flush=True)
    print(summary.read_text(errors="replace"), end="", flush=True)
    print(f"signoff sim exited {process.returncode} after {(time.time() - began) / 60:.1f} min", flush=True)
    return process.returncode


def main():
    parser = argparse.ArgumentParser(description="Raistep lane and model bench")
    parser.add_argument("--model-only", action="store_true",
                        help="characterise, train and print the model's eye, without the transistor lane")
    parser.add_argument("--code", type=int, help="post code instead of training")
    parser.add_argument("--loss-db", type=float, default=LANE_LOSS_DB,
                        help=f"channel loss at 1 GHz (default {LANE_LOSS_DB:g} dB)")
    parser.add_argument("--ideal", type=float, metavar="LATENCY_UI",
                        help="replace tx_lane by ideal tap currents with this latency, to check the bench")
    parser.add_argument("--plot", help="write the far-end eye to this PNG (default: far_end_eye.png in the run folder)")
    parser.add_argument("--bit-rate", type=float, default=TIMING.bit_rate,
                        help="bit rate in bit/s; the clock phases scale with the unit interval")
    parser.add_argument("--budget", action="store_true",
                        help="print the latency budget of this deck's clock phases and stop")
    parser.add_argument("--pattern", choices=sorted(prbs.PATTERNS, key=lambda name: prbs.PATTERNS[name].order),
                        help=f"pattern sent and trained on (default {DEFAULT_PATTERN}, or SIGNOFF_PATTERN = 7, 15 or 31)")
    parser.add_argument("--bits", type=int, metavar="N",
                        help=f"least number of compared bits (default {budget_eye.COMPARED_BITS}, or SIGNOFF_BITS)")
    parser.add_argument("--page", type=Path, metavar="FILE",
                        help="run the lane under signoff sim with --pattern and --bits and write its results page")
    parser.add_argument("--page-corner", default="slow", help="corner of the --page run (default slow)")
    parser.add_argument("--follow", metavar="CORNER",
                        help="run the lane under signoff sim at CORNER and print its progress as it runs")
    args = parser.parse_args()
    if args.follow:
        sys.exit(follow(args.follow))
    if args.pattern is None:
        args.pattern = environment_choice("pattern", pattern_from_order) or DEFAULT_PATTERN
    if args.bits is None:
        args.bits = environment_choice("bits", whole_bits) or budget_eye.COMPARED_BITS
    if args.bits < 1:
        parser.error("--bits needs at least 1")
    if args.page:
        sys.exit(run_page(args))

    # Estimate latency from the deck's phases
    timing = TIMING.at_rate(args.bit_rate)
    steps = budget_latency.latency_steps(timing.ck500_delay * 1e12, timing.ck1g_delay * 1e12,
                                         timing.ck2g_delay * 1e12, ui_ps=timing.ui * 1e12)
    if args.budget:
        for step, time, note in steps:
            print(f"  {step:40s} {time / 1e3:6.3f} ns  {note}")
    print(f"latency budget {steps[-1][1] / 1e3:.3f} ns, {steps[-1][1] * 1e-12 / timing.ui:.2f} UI "
          f"at the plan's block delays", flush=True)
    if args.budget:
        return

    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "lane")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    ui = timing.ui
    print(f"lane at {corner}, {vdd} V, {timing.bit_rate / 1e9:g} Gb/s, {args.loss_db:g} dB line, run folder {run_dir}",
          flush=True)

    # Write the channel
    channel_file = run_dir / "channel.sp"
    single_thread = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    subprocess.run([sys.executable, "-m", "raistep.channel", "--loss-db", f"{args.loss_db:g}",
                    "--name", "channel", "--out", str(channel_file)],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL, env=single_thread)
    write_spiceinit(run_dir)

    # Size the far-end legs for this corner
    far_length, far_ohms = termination.size_far_leg(run_dir, header)
    print(f"far-end legs {far_ohms:.3f} ohm at l = {far_length * 1e6:.4f} um", flush=True)

    # Size the run from the channel's flight time
    # The step run stops at twice the line's delay, well past its 50 % point.
    flight_stop = 2 * channel.line_for_loss(args.loss_db).delay()
    flight = budget_eye.flight_ps(channel_file, stop=flight_stop) * 1e-12
    bits = budget_eye.run_bits(flight * 1e12, unit_interval=ui) + args.bits - budget_eye.COMPARED_BITS
    bits = 8 * ((bits + 7) // 8)
    print(f"channel flight {flight * 1e9:.2f} ns, run of {bits} bits", flush=True)
    chosen = prbs.pattern(args.pattern)
    if chosen.name != DEFAULT_PATTERN or args.bits != budget_eye.COMPARED_BITS:
        print(f"sending {chosen.title} ({chosen.polynomial}), at least {args.bits} bits compared", flush=True)

    sent = prbs.generate(chosen.name, bits)
    words = prbs.to_words(sent)

    # Characterise the blocks at this corner
    params = None
    if args.ideal is None:
        print("characterising the driver blocks", flush=True)
        params = characterise.characterise(run_dir / "characterise", header, netlist, vdd, corner, ui=ui,
                                           far_leg=(far_length, far_ohms))
        print(f"model parameters in {params}", flush=True)

    # Train the post code on the model
    code = args.code
    if code is None:
        if params is None:
            parser.error("the ideal stand-in needs --code")
        print("training with the logic on the model", flush=True)
        result = train(params, run_dir, corner, args.loss_db, chosen.name)
        code = result.code
        print(f"training {result.status}, code {code}", flush=True)
    print(f"post code {code}", flush=True)

    # Report the model's eye at that code
    if args.model_only:
        figures = model_eye(params, code, sent, 32, run_dir, args.loss_db)
        print("timing the model's near end against the characterisation's transient", flush=True)
        figures.update(model_timing(params, run_dir, vdd, ui))
        print(f"trained_code = {code}")
        print(f"far_leg_ohms = {far_ohms:.6g}")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    # Run the lane
    stop = timing.start + bits * ui + 2 * ui
    if args.ideal is None:
        levels = [ROOT / "circuits" / (level + ".sp") for level in LEVELS]
        print("running the transistor lane", flush=True)
    else:
        levels = [behavioural_lane(run_dir, sent, code, args.ideal, timing)]
        print(f"running an ideal stand-in for tx_lane with {args.ideal} UI latency", flush=True)

    # Solve the lane at DC with the channel as its DC resistance
    # Without this node set, Newton iteration and both gmin methods fail on the channel's mode split
    # and wave sources at most corners, and only source stepping reaches the operating point.
    channel_ohms = channel_dc_ohms(channel_file, run_dir)
    deck = write_deck(run_dir, header, netlist, levels, channel_file, words, code, stop, timing, vdd, far_length,
                      channel_ohms=channel_ohms)
    text = run_ngspice(deck, run_dir, "lane_dc.log")
    print(f"lane DC solution with the channel as {channel_ohms:.4f} ohm a line: {operating_point_method(text)}",
          flush=True)
    nodes = write_nodeset(run_dir / "lane_dc.raw", run_dir / "lane_nodeset.sp")

    # Run the lane transient from that node set
    deck = write_deck(run_dir, header, netlist, levels, channel_file, words, code, stop, timing, vdd, far_length,
                      nodeset=run_dir / "lane_nodeset.sp")
    print(f"lane transient to {stop * 1e9:.1f} ns from a node set of {nodes} nodes", flush=True)
    text = run_ngspice(deck, run_dir, "lane.log", stop=stop)
    method = operating_point_method(text)
    print(f"lane operating point: {method}", flush=True)
    if method not in ("Newton iteration", "dynamic gmin stepping", "spice3 gmin stepping", "true gmin stepping"):
        raise RuntimeError(f"the lane's operating point came from {method}; see {run_dir / 'lane.log'}")

    # Measure and print the figures
    plot = args.plot or run_dir / "far_end_eye.png"
    source = netlist_source(netlist) if args.ideal is None else "ideal stand-in"
    figures = measure_lane(run_dir, sent, words, flight, timing, vdd, stop, plot, source, chosen.name)
    if figures["bits"] < args.bits:
        raise RuntimeError(f"{figures['bits']} bits compared, fewer than {args.bits}")
    figures["post_code"] = code
    figures["far_leg_ohms"] = far_ohms

    # Run the model on the same bits and compare
    if params is not None:
        # The lane's eye window starts 32 bits after the latency bound and the flight, so the
        # model skips the bits that the lane's window leaves out.
        skip = int(np.ceil(measure.LATENCY_LIMIT_UI + 32 - figures["latency_ui"]))
        model = model_eye(params, code, sent, skip, run_dir, args.loss_db)
        figures["model_eye_height_mv"] = model["eye_height_mv"]
        figures["model_eye_width_ui"] = model["eye_width_ui"]
        figures["model_height_error_pct"] = error_pct(model["eye_height_mv"], figures["eye_height_mv"])
        figures["model_width_error_pct"] = error_pct(model["eye_width_ui"], figures["eye_width_ui"])
        figures["model_dj_ui"] = model["dj_ui"]
        figures["model_dj_error_pct"] = error_pct(model["dj_ui"], figures["dj_ui"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
