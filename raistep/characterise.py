# Driver characterisation

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from raistep import crossing, measure, skew, termination
from raistep.spice import write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
LEVELS = []

CODES = 13
UI = 500e-12
CLOCK_EDGE = 40e-12        # 20-80 %
DATA_EDGE = 40e-12
CLOCK_START = 1.0e-9       # mid-swing of the first rising clock edge at its source
DATA_DELAY = 80e-12        # data changes this long after each rising clock edge, as the serializer's do
SOURCE_OHMS = 50.0
RPPD = "rppd w=12u l=2.04u b=0"      # the near-end load as drawn in the combiner
RPPD_TEST_CURRENT = 4e-3
LANE_WIRE_FF = 20.0        # txp and txn from txout to the pads, as in tx_lane
LATCH_INPUT_FF = 10.0      # a resync latch input, on delay-array outputs that txout does not load
ROUTE_FF = 5.0             # each delay-array output's route to txout
PAD_TEST_HZ = 100e6
OUTPUT_CM_DROP = 0.2       # output common mode below vdd, half the 8 mA tail in a 50 ohm load
LEVEL_CASES = ((1, 1), (1, 0), (0, 0), (0, 1))   # (dm, dp), one input changing at a time

# Step run patterns
# The main stream steps with the post stream held still, because the post predriver edge
# couples into the output even at code 0. The post stream toggles once in the preamble to
# measure that coupling.
LEAD = 9
STEP_RUN = 5
MAIN_PATTERN = [0] * LEAD + [1] * STEP_RUN + [0] * STEP_RUN + [0] * 3
POST_PATTERN = [0] * 2 + [1] * 2 + [0] * (LEAD + 2 * STEP_RUN - 1)
SETTLED_UI = 3            # the latches hold power-up states for this many UI from the first clock edge
STEP_EDGES = 2
TIME_STEP = 1e-12
MAX_STEP = 10e-12
STEP_LENGTH = 800e-12      # after the zero crossing
# The step starts one UI before its zero crossing. Half a UI before the launch the delay array
# hands the data to the resync latches, and at the launch the latch outputs kick the output
# switches through their gate-drain capacitance before the current steers, so the output moves
# against the edge by 2 % to 4 % of its swing in the last 150 ps. The model must carry that.
STEP_LEAD_UI = 1
STEP_SETTLED = 0.005       # of the swing, before the step starts and at its end
STEP_START = 0.01          # the edge proper begins where it last leaves 1 % of its swing
# The combiner's output overshoots by about 2.5 % at tt, so a step may rise above its
# final level and fall back by this much before it counts as non-monotone.
STEP_OVERSHOOT = 0.04

# Timing run at a code with post current, the post stream one UI behind the main one as in the
# lane. Each 0011 group holds one main-only and one post-only edge of each direction.
TIMING_CODE = 12
TIMING_PATTERN = [0] * 6 + [0, 0, 1, 1] * 17 + [1, 0] * 4 + [1, 1, 1, 0, 0, 0] + [0] * 2
# Crossing windows from each rising edge of the resync clock, in UI. The resync outputs cross
# about 60 ps after the clock and the pads about 100 ps later.
RESYNC_WINDOW = (-0.25, 0.75)
PAD_WINDOW = (0.0, 1.0)
DELAY_KEYS = [f"{stage}_delay_{stream}_{direction}_ps" for stage in ("pad", "resync")
              for stream in ("main", "post") for direction in ("rise", "fall")]
# Keys of the format before the crossing delays and the output capacitance, refused by name
RETIRED_KEYS = ("near_pad_ff", "skew_main_rise_ps", "skew_main_fall_ps", "skew_post_rise_ps", "skew_post_fall_ps")

# Parameter file layout: key, value count (None for the step length), numeric
PARAMETERS = [
    ("corner", 1, False),
    ("vdd_v", 1, True),
    ("temp_c", 1, True),
    ("unit_interval_ps", 1, True),
    ("load_ohms", 1, True),
    ("termination_ohms", 1, True),
    ("output_ff", 1, True),
    ("far_pad_ff", 1, True),
    ("main_ma", CODES, True),
    ("post_ma", CODES, True),
    ("step_ps", None, True),
    ("step", None, True),
    *[(key, 1, True) for key in DELAY_KEYS],
]


# Parameter file

def write_parameters(path, parameters):
    """Write the driver parameter file, after the same checks that read_parameters makes."""
    _check_parameters(parameters, str(path))
    lines = [f"# Raistep driver parameters, written by raistep.characterise at {parameters['corner']}"]
    for key, count, numeric in PARAMETERS:
        value = parameters[key]
        if not numeric:
            text = str(value)
        elif count == 1:
            text = f"{float(value):.6g}"
        else:
            text = " ".join(f"{float(item):.6g}" for item in value)
        lines.append(f"{key} = {text}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_parameters(path):
    """Read a driver parameter file. Every key is required once and nothing else may appear."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read parameter file {path}: {error}") from error
    layout = {key: (count, numeric) for key, count, numeric in PARAMETERS}

    values, where = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key, equals, rest = stripped.partition("=")
        key = key.strip()
        if not equals or not key:
            raise ValueError(f"{path}:{number}: no 'name = value' in {stripped!r}")
        if key in RETIRED_KEYS:
            raise ValueError(f"{path}:{number}: key {key!r} is from the old format, which the model no longer "
                             "reads; characterise the corner again to get output_ff and the crossing delays")
        if key not in layout:
            raise ValueError(f"{path}:{number}: unknown key {key!r}")
        if key in values:
            raise ValueError(f"{path}:{number}: key {key!r} repeats line {where[key]}")
        fields = rest.split()
        count, numeric = layout[key]
        if not fields:
            raise ValueError(f"{path}:{number}: key {key!r} has no value")
        if count is not None and len(fields) != count:
            raise ValueError(f"{path}:{number}: key {key!r} has {len(fields)} values, {count} expected")
        if numeric:
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: key {key!r} has a non-numeric value") from None
            if not all(math.isfinite(item) for item in numbers):
                raise ValueError(f"{path}:{number}: key {key!r} has a value that is not finite")
            values[key] = numbers[0] if count == 1 else np.array(numbers)
        else:
            values[key] = fields[0]
        where[key] = number

    _check_parameters(values, str(path), where)
    return values


def _check_parameters(values, name, where=None):
    where = where or {}
    for key, count, numeric in PARAMETERS:
        if key not in values:
            raise ValueError(f"{name}: key {key!r} is missing")
    unknown = set(values) - {key for key, _, _ in PARAMETERS}
    if unknown:
        raise ValueError(f"{name}: unknown key {sorted(unknown)[0]!r}")

    def fail(key, message):
        line = f":{where[key]}" if key in where else ""
        raise ValueError(f"{name}{line}: key {key!r} {message}")

    for key, count, numeric in PARAMETERS:
        if not numeric:
            if not str(values[key]) or any(char.isspace() for char in str(values[key])):
                fail(key, "must be one word")
            continue
        array = np.atleast_1d(np.asarray(values[key], dtype=float))
        if count is not None and array.size != count:
            fail(key, f"has {array.size} values, {count} expected")
        if not np.all(np.isfinite(array)):
            fail(key, "has a value that is not finite")

    step_ps = np.asarray(values["step_ps"], dtype=float)
    step = np.asarray(values["step"], dtype=float)
    if step.size != step_ps.size:
        fail("step", f"has {step.size} values where step_ps has {step_ps.size}")
    if step_ps.size < 2 or step_ps[0] > 0:
        fail("step_ps", "must start at or before 0 with at least two values")
    spacing = np.diff(step_ps)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-6 * spacing[0] + 1e-9 or spacing[0] > 2:
        fail("step_ps", "must be uniform, increasing and at most 2 ps apart")
    if np.min(np.abs(step_ps)) > 1e-6 * spacing[0]:
        fail("step_ps", "must hold 0, the edge's crossing, on its grid")
    if step_ps[-1] < 300:
        fail("step_ps", f"spans {step_ps[-1]:g} ps after 0, at least 300 ps needed")
    if abs(step[0]) > 1e-6 or abs(step[-1] - 1) > STEP_SETTLED:
        fail("step", "must start at 0 and end at 1")
    if np.any(np.asarray(values["main_ma"]) <= 0):
        fail("main_ma", "must be positive at every code")
    if np.asarray(values["post_ma"])[0] != 0:
        fail("post_ma", "must be 0 at code 0")
    for key in ("vdd_v", "unit_interval_ps", "load_ohms", "termination_ohms", "output_ff", "far_pad_ff"):
        if float(values[key]) <= 0:
            fail(key, "must be positive")


# Level arithmetic

def dc_load_ohms(load_ohms, termination_ohms):
    """Differential DC load: the two near-end loads in series, in parallel with the two far-end legs."""
    return (2 * load_ohms) * (2 * termination_ohms) / (2 * load_ohms + 2 * termination_ohms)


def tap_currents(v11, v10, v00, v01, r_dc):
    """Return main and post tap amplitudes (A) from the settled differential levels at each code.

    vXY is the near-end differential voltage with dm = X and dp = Y. A settled run
    of ones (dm = dp = 1) gives r_dc (Im - Ip) and the first one after a zero
    (dm = 1, dp = 0) gives r_dc (Im + Ip). The opposite inputs are averaged in.
    """
    v11, v10, v00, v01 = (np.atleast_1d(np.asarray(item, dtype=float)) for item in (v11, v10, v00, v01))
    if not (v11.shape == v10.shape == v00.shape == v01.shape) or v11.ndim != 1:
        raise ValueError("the four level arrays must be 1-D and of equal length")
    if not all(np.all(np.isfinite(item)) for item in (v11, v10, v00, v01)):
        raise ValueError("a level is not finite")
    if not np.isfinite(r_dc) or r_dc <= 0:
        raise ValueError(f"the DC load must be positive, got {r_dc!r}")

    # Check the signs before they are averaged away
    for label, levels, positive in (("dm=1 dp=1", v11, True), ("dm=1 dp=0", v10, True),
                                    ("dm=0 dp=0", v00, False), ("dm=0 dp=1", v01, False)):
        wrong = np.nonzero(levels <= 0 if positive else levels >= 0)[0]
        if wrong.size:
            raise ValueError(f"the level at {label} has the wrong sign at code {wrong[0]} ({levels[wrong[0]]:.4g} V)")

    settled = (v11 - v00) / 2
    first = (v10 - v01) / 2
    main = (first + settled) / (2 * r_dc)
    post = (first - settled) / (2 * r_dc)

    # A post tap wired with the main tap's sign comes out negative. It is kept, so that the model
    # shows what such a driver does to the eye, and only reported here.
    negative = np.nonzero(post < -1e-3 * main)[0]
    if negative.size:
        code = negative[0]
        print(f"warning: the post tap amplitude is negative at code {code} ({post[code] * 1e3:.4g} mA), "
              "so the first one after a zero is lower than a settled one", flush=True)
    return main, post


# Step

def normalised_step(t, v, crossing, ui, run_bits, time_step, lead, length):
    """Cut one edge out of a differential waveform and normalise it from 0 to 1.

    The edge crosses 0 V at `crossing` after a run that settled and before one of
    run_bits bits. The step runs from lead before the crossing to length after
    it, on a grid of time_step whose 0 is the crossing. The levels are the means
    over the half UI before the step starts and over the last half UI of the run
    after the edge, and the result is scaled so that it starts at exactly 0.
    """
    start = crossing - lead
    before = _mean(t, v, start - ui / 2, start)
    after = _mean(t, v, crossing + (run_bits - 1.5) * ui, crossing + (run_bits - 1) * ui)
    if abs(after - before) < 1e-3:
        raise ValueError(f"the edge near {crossing:.6e} s moves only {abs(after - before) * 1e3:.3g} mV")
    normal = (v - before) / (after - before)

    # Check both runs settled
    ahead = (t >= start - 1.5 * ui) & (t <= start)
    behind = (t >= crossing + length - 200e-12) & (t <= crossing + (run_bits - 1) * ui)
    if not np.any(ahead) or not np.any(behind) or t[0] > start - 1.5 * ui:
        raise ValueError(f"the waveform does not cover the runs around {crossing:.6e} s")
    if np.max(np.abs(normal[ahead])) > STEP_SETTLED:
        raise ValueError(f"the level before the step of the edge at {crossing:.6e} s has not settled")
    if np.max(np.abs(normal[behind] - 1)) > STEP_SETTLED:
        raise ValueError(f"the edge at {crossing:.6e} s has not settled within {(length - 200e-12) * 1e12:.0f} ps")

    # Cut the step on a grid through the crossing
    lead_points = int(round(lead / time_step))
    grid = np.arange(-lead_points, int(round(length / time_step)) + 1) * time_step
    step = np.interp(crossing + grid, t, normal)
    return grid, (step - step[0]) / (1 - step[0])


def check_step(step):
    """Reject a step whose edge falls back or overshoots by more than STEP_OVERSHOOT, or that
    ends away from 1.

    The edge proper begins where the step last leaves STEP_START before it first reaches half its
    swing. What comes before is the precursor that the driver puts out ahead of the edge.
    """
    step = np.asarray(step, dtype=float)
    half = np.nonzero(step >= 0.5)[0]
    if half.size == 0:
        raise ValueError("the step never reaches half its swing")
    low = np.nonzero(step[:half[0]] <= STEP_START)[0]
    if low.size == 0:
        raise ValueError(f"the step never sits below {STEP_START:.0%} of its swing before its edge")
    edge = step[low[-1]:]
    drop = np.maximum.accumulate(edge) - edge
    if np.max(drop) > STEP_OVERSHOOT:
        index = int(np.argmax(drop)) + low[-1]
        raise ValueError(f"the step is not monotone: it falls back by {np.max(drop):.3g} of its swing at sample {index}")
    if np.max(step) > 1 + STEP_OVERSHOOT:
        raise ValueError(f"the step overshoots to {np.max(step):.4f}")
    if abs(step[-1] - 1) > STEP_SETTLED:
        raise ValueError(f"the step ends at {step[-1]:.4f}, not 1")


def output_current(t, v, tau):
    """Drive current, in volts across the DC load, that gives v through a load of time constant tau."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if not np.isfinite(tau) or tau < 0:
        raise ValueError(f"the load time constant must be finite and not negative, got {tau!r}")
    return v + tau * np.gradient(v, t)


def rise_time(grid, step, low=0.2, high=0.8):
    """Time between the first crossings of low and high."""
    return _first_crossing(grid, step, high) - _first_crossing(grid, step, low)


def _first_crossing(grid, step, level):
    above = np.nonzero(step >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"the step does not cross {level:g} after its start")
    j = above[0] - 1
    return grid[j] + (level - step[j]) * (grid[j + 1] - grid[j]) / (step[j + 1] - step[j])


def _mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start:.6e} and {stop:.6e} s")
    return float(np.mean(v[inside]))


# Decks

def _full_rise(edge_20_80):
    return edge_20_80 / 0.6


def _rail_sources(names, levels):
    return "".join(f"v{name} {name} 0 {{vdd*{level}}}\n" for name, level in zip(names, levels))


def _drivers():
    lines = []
    for name in ("m", "mb", "p", "pb"):
        lines.append(f"xm{name}p {name} {name}src vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=2\n")
        lines.append(f"xm{name}n {name} {name}src 0 0 sg13_lv_nmos w=2u l=0.13u ng=1\n")
    return "".join(lines)


def _load(near_p, near_n, far_length):
    return (f"xpadp {near_p} vdd 0 txpad\n"
            f"xpadn {near_n} vdd 0 txpad\n"
            + termination.leg("xtermp", near_p, "farcm", far_length)
            + termination.leg("xtermn", near_n, "farcm", far_length)
            + "xcfar farcm 0 cap_cmim w=40u l=40u\n")


def passive_deck(run_dir, header, netlist, far_length):
    deck = f"""* Raistep rppd and far-end pad
.include {header}
.include {netlist}

* near-end load and far-end leg at a known current
irtest 0 rtest dc {RPPD_TEST_CURRENT}
xrtest rtest 0 0 {RPPD}
irfar 0 rfar dc {RPPD_TEST_CURRENT}
{termination.leg("xrfar", "rfar", "0", far_length)}
* far-end pad at the output common mode
vfar far 0 dc {{vdd-{OUTPUT_CM_DROP}}} ac 1
xpadfar far vfarsupply 0 txpad
vfarsupply vfarsupply 0 {{vdd}}

.control
option numdgt=8
op
let rppd_ohms = v(rtest) / {RPPD_TEST_CURRENT}
echo "rppd_ohms $&rppd_ohms"
let far_ohms = v(rfar) / {RPPD_TEST_CURRENT}
echo "far_ohms $&far_ohms"
ac lin 1 {PAD_TEST_HZ} {PAD_TEST_HZ}
let far_ff = abs(imag(i(vfar))) / (2 * pi * {PAD_TEST_HZ}) * 1e15
echo "far_ff $&far_ff"
quit 0
.endc
.end
"""
    path = run_dir / "passive.sp"
    path.write_text(deck)
    return path


def output_deck(run_dir, header, netlist, vdd):
    """AC run of each output leg, txout biased with its data static, in both data states.

    The legs are driven in opposite phase at the output common mode, so a capacitance between
    txp and txn counts as it does for a differential edge.
    """
    posts = " ".join(["0"] * 12)
    sources = "".join(f"v{name}src {name}src 0 {{vdd}}\n" for name in ("m", "mb", "p", "pb"))
    states = []
    for state, high in (("one", ("m", "p")), ("zero", ("mb", "pb"))):
        # The kit inverters between source and input invert the data.
        for name in ("m", "mb", "p", "pb"):
            states.append(f"alter v{name}src dc = {0.0 if name in high else vdd:.6g}")
        states.append("op")
        states.append(f"let {state}_dm = v(xdut.dm)")
        states.append(f"echo \"{state}_dm $&{state}_dm\"")
        states.append(f"ac lin 1 {PAD_TEST_HZ} {PAD_TEST_HZ}")
        for leg in ("txp", "txn"):
            states.append(f"let {state}_{leg}_ff = abs(imag(i(v{leg}))) / (2 * pi * {PAD_TEST_HZ} * 0.5) * 1e15")
            states.append(f"echo \"{state}_{leg}_ff $&{state}_{leg}_ff\"")
    control = "\n".join(states)
    deck = f"""* Raistep output capacitance of txout with its pads
.include {header}
.include {netlist}

* supplies and bias reference
vsup vdd 0 {{vdd}}
vlat vddlat 0 {{vdd}}
vsupdrv vdrv 0 {{vdd}}
iref vdd ibias dc 100u

* static data through kit inverters, resync latches held transparent
{sources}{_drivers()}vckhigh ck 0 {{vdd}}
xdut m mb p pb ck {posts} ibias txp txn vddlat vdd 0 txout

* pads and lane wires, legs held at the output common mode
xpadp txp vdd 0 txpad
xpadn txn vdd 0 txpad
xcw_txp txp 0 cparasitic c={LANE_WIRE_FF}f
xcw_txn txn 0 cparasitic c={LANE_WIRE_FF}f
vtxp txp 0 dc {{vdd-{OUTPUT_CM_DROP}}} ac 0.5
vtxn txn 0 dc {{vdd-{OUTPUT_CM_DROP}}} ac 0.5 180
.nodeset v(ibias)=0.75

.control
option numdgt=8
{control}
quit 0
.endc
.end
"""
    path = run_dir / "output.sp"
    path.write_text(deck)
    return path


def level_deck(run_dir, header, netlist, far_length):
    """One DC sweep of a control voltage s from 0 to 51: input case s // 13 and code s % 13."""
    posts = " ".join(f"post{index}" for index in range(12))
    code = f"(v(sweep) - {CODES} * floor(v(sweep) / {CODES} + 0.01))"
    thermometer = "".join(f"bpost{index} post{index} 0 v = {code} > {index + 0.5} ? {{vdd}} : 0\n"
                          for index in range(12))
    case = f"floor(v(sweep) / {CODES} + 0.01)"
    inputs = []
    for position, name in ((0, "m"), (1, "p")):
        ones = [index for index, levels in enumerate(LEVEL_CASES) if levels[position]]
        condition = " || ".join(f"abs({case} - {index}) < 0.1" for index in ones)
        # The inverters between source and input invert the data.
        inputs.append(f"b{name}src {name}src 0 v = ({condition}) ? 0 : {{vdd}}\n")
        inputs.append(f"b{name}bsrc {name}bsrc 0 v = ({condition}) ? {{vdd}} : 0\n")
    deck = f"""* Raistep combiner levels through txout
.include {header}
.include {netlist}

* supplies and bias reference
vsup vdd 0 {{vdd}}
vlat vddlat 0 {{vdd}}
vsupdrv vdrv 0 {{vdd}}
iref vdd ibias dc 100u

* static inputs through kit inverters, code and inputs from one swept control
* One DC sweep starts each point from the last solution. The code steps inside each input
* case, because a step of the code converges by Newton iteration from the last point and a
* change of the inputs needs gmin stepping.
vsweep sweep 0 0
{"".join(inputs)}{_drivers()}{thermometer}
* resync latches held transparent
* With ck high, every stage of an E-TSPC latch is a static inverter, so the combiner
* inputs follow m, mb, p and pb at DC.
vckhigh ck 0 {{vdd}}
xdut m mb p pb ck {posts} ibias outp outn vddlat vdd 0 txout

* near-end pads and far-end termination
{_load("outp", "outn", far_length)}
.nodeset v(ibias)=0.75 v(outp)={{vdd-0.2}} v(outn)={{vdd-0.2}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* Newton iteration from the last point stops within the default reltol of 1e-3, about 1 uV
* off the solution that gmin stepping reaches, so every point converges to 1e-6 and 1 nV.
option reltol=1e-6 vntol=1e-9
dc vsweep 0 {CODES * len(LEVEL_CASES) - 1} 1
wrdata {run_dir / 'levels.txt'} v(outp) v(outn) v(xdut.dm) v(xdut.dp) v(post0) v(post11)
quit 0
.endc
.end
"""
    path = run_dir / "levels.sp"
    path.write_text(deck)
    return path


def clock_source(name, node, vdd, ui=UI):
    rise = _full_rise(CLOCK_EDGE)
    return (f"v{name} {node}_src 0 pulse(0 {vdd} {CLOCK_START - rise / 2:.6e} {rise:.6e} {rise:.6e} "
            f"{ui / 2 - rise:.6e} {ui:.6e})\n"
            f"r{name} {node}_src {node} {SOURCE_OHMS}\n")


def data_source(name, node, bits, vdd, ui=UI):
    """PWL data through the source resistance, bit n changing DATA_DELAY after rising clock edge n."""
    rise = _full_rise(DATA_EDGE)
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = CLOCK_START + index * ui + DATA_DELAY
            points += [(centre - rise / 2, bits[index - 1]), (centre + rise / 2, bits[index])]
    pwl = " ".join(f"{time:.6e} {level * vdd:.4f}" for time, level in points)
    return f"v{name} {node}_src 0 pwl({pwl})\nr{name} {node}_src {node} {SOURCE_OHMS}\n"


def stop_time(bits, ui=UI):
    return CLOCK_START + (len(bits) + 3) * ui


def step_stop_time(main_bits, ui=UI):
    """End of the step transient, at the end of the pattern's trailing zeros.

    The last step is read until STEP_RUN - 1 UI after its crossing, which comes 1.4 to 1.7 UI
    after its data edge (1.7 UI at slow and 2.5 Gb/s), so the three trailing zeros cover it.
    """
    return CLOCK_START + len(main_bits) * ui


def transient_control(vectors, stop, max_step, out):
    """Control block of a clocked transient that writes the vectors to out on a 1 ps grid."""
    return f""".control
set wr_singlescale
set wr_vecnames
option numdgt=7
option method=gear
option klu
* Tie every node to ground through 1 Tohm, because the dynamic nodes of the
* E-TSPC latches float at DC and the operating point can fail without it.
option rshunt=1e12
save {vectors}
tran {TIME_STEP:.3e} {stop:.6e} 0 {max_step:.3e}
linearize
wrdata {out} {vectors}
quit 0
.endc
.end
"""


def step_deck(run_dir, header, netlist, vdd, main_bits, post_bits, far_length, max_step=MAX_STEP, ui=UI):
    posts = " ".join(["0"] * 12)
    levels = "".join(f".include {level}\n" for level in LEVELS)
    vectors = "v(txp) v(txn) v(xdut.dp)"
    unused = "".join(f"xcw_{node} {node} 0 cparasitic c={LATCH_INPUT_FF}f\n"
                     for node in ("main_p", "main_pb", "post_m", "post_mb"))
    routes = "".join(f"xcw_{node} {node} 0 cparasitic c={ROUTE_FF}f\n" for node in ("m", "mb", "p", "pb"))
    deck = f"""* Raistep driver step
.include {header}
.include {netlist}
{levels}
* supplies and bias reference
vdd vdd 0 {{vdd}}
vlat vddlat 0 {{vdd}}
vaux vaux 0 {{vdd}}
ibias vaux ibias dc 100u

* clock and data
{clock_source("ck", "ck", vdd, ui)}{data_source("main", "data_main", main_bits, vdd, ui)}{data_source("post", "data_post", post_bits, vdd, ui)}xbuf ck ck_buf vdd 0 clkbuf
xbufpost ck ck_post vdd 0 clkbuf

* main stream through the delay array as in the lane
xmain data_main ck_buf m mb main_p main_pb vdd 0 delay_array

* post stream from its own latches and pattern
xpost data_post ck_post post_m post_mb p pb vdd 0 delay_array

* output stage at code 0
xdut m mb p pb ck_buf {posts} ibias txp txn vddlat vdd 0 txout

* wires, unused latch outputs, pads and 100 ohm termination
xcw_ck ck_buf 0 cparasitic c=10f
xcw_ck_post ck_post 0 cparasitic c=10f
{unused}{routes}xcw_txp txp 0 cparasitic c={LANE_WIRE_FF}f
xcw_txn txn 0 cparasitic c={LANE_WIRE_FF}f
{_load("txp", "txn", far_length)}
.nodeset v(ibias)=0.75 v(txp)={{vdd-0.2}} v(txn)={{vdd-0.2}}

{transient_control(vectors, step_stop_time(main_bits, ui), max_step, run_dir / 'step.txt')}"""
    path = run_dir / "step.sp"
    path.write_text(deck)
    return path


def timing_deck(run_dir, header, netlist, vdd, bits, far_length, code=TIMING_CODE, max_step=MAX_STEP, ui=UI):
    """Transient at a code with post current, one delay array feeding txout as in the lane."""
    posts = " ".join("vdd" if index < code else "0" for index in range(12))
    levels = "".join(f".include {level}\n" for level in LEVELS)
    vectors = "v(ck_buf) v(txp) v(txn) v(xdut.dm) v(xdut.dmb) v(xdut.dp) v(xdut.dpb)"
    routes = "".join(f"xcw_{node} {node} 0 cparasitic c={ROUTE_FF}f\n" for node in ("m", "mb", "p", "pb"))
    deck = f"""* Raistep driver crossing delays at code {code}
.include {header}
.include {netlist}
{levels}
* supplies and bias reference
vdd vdd 0 {{vdd}}
vlat vddlat 0 {{vdd}}
vaux vaux 0 {{vdd}}
ibias vaux ibias dc 100u

* clock and data
{clock_source("ck", "ck", vdd, ui)}{data_source("data", "data", bits, vdd, ui)}xbuf ck ck_buf vdd 0 clkbuf

* delay array and output stage
xdelay data ck_buf m mb p pb vdd 0 delay_array
xdut m mb p pb ck_buf {posts} ibias txp txn vddlat vdd 0 txout

* wires, pads and 100 ohm termination
xcw_ck ck_buf 0 cparasitic c=10f
{routes}xcw_txp txp 0 cparasitic c={LANE_WIRE_FF}f
xcw_txn txn 0 cparasitic c={LANE_WIRE_FF}f
{_load("txp", "txn", far_length)}
.nodeset v(ibias)=0.75 v(txp)={{vdd-0.2}} v(txn)={{vdd-0.2}}

{transient_control(vectors, stop_time(bits, ui), max_step, run_dir / 'timing.txt')}"""
    path = run_dir / "timing.sp"
    path.write_text(deck)
    return path


# Runs

def run_ngspice(deck, run_dir):
    """Run one deck in batch mode and return its log. Any error line fails the run."""
    log = run_dir / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if "error" in line.lower() or "simulation interrupted" in line.lower()
              or "doanalyses" in line.lower() or "aborted" in line.lower()]
    if result.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice failed on {deck}: {reason}; see {log}")
    return text


def echoed(text, name):
    """Return the number that a deck echoed as 'name value', which must appear exactly once."""
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1 or len(found[0]) != 2:
        raise ValueError(f"expected one line '{name} value' in the ngspice log, found {len(found)}")
    try:
        value = float(found[0][1])
    except ValueError:
        raise ValueError(f"'{name}' is not followed by a number: {' '.join(found[0])}") from None
    if not math.isfinite(value):
        raise ValueError(f"'{name}' is not finite")
    return value


def read_levels(run_dir):
    """Return the differential level over codes 0 to 12 for each (dm, dp) input case."""
    wave = measure.read_wrdata(run_dir / "levels.txt",
                               ["v(outp)", "v(outn)", "v(xdut.dm)", "v(xdut.dp)", "v(post0)", "v(post11)"])
    cases = len(LEVEL_CASES)
    sweep = wave["time"]
    if sweep.size != CODES * cases or np.any(np.abs(sweep - np.arange(sweep.size)) > 1e-6):
        raise ValueError(f"levels.txt holds {sweep.size} sweep points, not 0 to {CODES * cases - 1}")
    dm_wave, dp_wave = wave["v(xdut.dm)"], wave["v(xdut.dp)"]
    vdd = max(np.max(dm_wave), np.max(dp_wave))

    # Check that the inputs and code were applied
    codes = np.arange(sweep.size) % CODES
    for index, (dm, dp) in enumerate(LEVEL_CASES):
        rows = np.arange(index * CODES, (index + 1) * CODES)
        if np.any((dm_wave[rows] > vdd / 2) != bool(dm)) or np.any((dp_wave[rows] > vdd / 2) != bool(dp)):
            raise ValueError(f"the combiner inputs do not read dm={dm} dp={dp} at every code")
    if np.any((wave["v(post0)"] > vdd / 2) != (codes > 0)) or np.any((wave["v(post11)"] > vdd / 2) != (codes > 11)):
        raise ValueError("post[0] and post[11] do not follow the code")

    vdiff = wave["v(outp)"] - wave["v(outn)"]
    return {case: vdiff[index * CODES:(index + 1) * CODES] for index, case in enumerate(LEVEL_CASES)}


def post_feedthrough(t, vdiff, post_crossings, ui):
    """Largest excursion of the output from its level before each post edge, over one UI."""
    largest = 0.0
    for crossing in post_crossings:
        level = _mean(t, vdiff, crossing - ui / 2, crossing - ui / 4)
        inside = (t >= crossing - ui / 4) & (t <= crossing + ui)
        largest = max(largest, float(np.max(np.abs(vdiff[inside] - level))))
    return largest


def measure_step(run_dir, main_bits, post_bits, vdd, tau, ui=UI):
    """Return the driver's current step, its output voltage step and the post feedthrough.

    The current is taken from the differential output voltage through the load's time constant
    tau, so that the model, which applies the output capacitance itself, does not count it twice.
    """
    names = ["v(txp)", "v(txn)", "v(xdut.dp)"]
    wave = measure.read_wrdata(run_dir / "step.txt", names)
    t = wave["time"]
    settled_start = CLOCK_START + SETTLED_UI * ui
    stop = step_stop_time(main_bits, ui)
    if t[-1] < stop - ui / 10:
        raise ValueError(f"the transient ends at {t[-1]:.4e} s, short of {stop:.4e} s")
    vdiff = wave["v(txp)"] - wave["v(txn)"]
    current = output_current(t, vdiff, tau)

    # Cut the step edges
    steps = {}
    for name, signal in (("voltage", vdiff), ("current", current)):
        times, rising = skew.crossings(t, signal, 0.0)
        times, rising = times[times > settled_start], rising[times > settled_start]
        if times.size != STEP_EDGES:
            raise ValueError(f"{times.size} differential crossings of the output {name}, {STEP_EDGES} expected")
        spacing = np.diff(times) / ui
        if not rising[0] or np.any(rising[1:] == rising[:-1]) or np.any(np.abs(spacing - STEP_RUN) > 0.5):
            raise ValueError(f"the crossings of the output {name} are {spacing} UI apart, not runs of {STEP_RUN}")
        cuts = [normalised_step(t, signal, crossing, ui, STEP_RUN, TIME_STEP, STEP_LEAD_UI * ui, STEP_LENGTH)
                for crossing in times]
        grid = cuts[0][0]
        step = np.mean([cut[1] for cut in cuts], axis=0)
        check_step(step)
        steps[name] = step

    # Measure the post feedthrough in the preamble
    post_times, _ = skew.crossings(t, wave["v(xdut.dp)"], vdd / 2)
    first_edge = skew.crossings(t, vdiff, 0.0)[0]
    first_edge = first_edge[first_edge > settled_start][0]
    post_times = post_times[(post_times > settled_start) & (post_times < first_edge - 2 * ui)]
    if post_times.size != 2:
        raise ValueError(f"{post_times.size} post crossings in the preamble, 2 expected")
    feedthrough = post_feedthrough(t, vdiff, post_times, ui)
    return grid, steps["current"], steps["voltage"], feedthrough


def timing_streams(run_dir, vdd, bits=TIMING_PATTERN, ui=UI):
    """Read the timing transient: clock edges, the pad waveform and the bits of both streams.

    Each stream's bits come from its resync output and must match the sent pattern, the post
    stream one UI behind the main one.
    """
    names = ["v(ck_buf)", "v(txp)", "v(txn)", "v(xdut.dm)", "v(xdut.dmb)", "v(xdut.dp)", "v(xdut.dpb)"]
    wave = measure.read_wrdata(Path(run_dir) / "timing.txt", names)
    t = wave["time"]
    stop = stop_time(bits, ui)
    if t[-1] < stop - ui / 10:
        raise ValueError(f"the timing transient ends at {t[-1]:.4e} s, short of {stop:.4e} s")
    early = min(RESYNC_WINDOW[0], PAD_WINDOW[0]) * ui
    late = max(RESYNC_WINDOW[1], PAD_WINDOW[1]) * ui
    clocks = crossing.clock_edges(t, wave["v(ck_buf)"], vdd / 2, CLOCK_START + SETTLED_UI * ui - early,
                                  t[-1] - late)

    # The source holds its last level after the pattern
    held = np.concatenate([bits, np.full(8, bits[-1])])
    streams = {}
    for stream, q, qb in (("main", "v(xdut.dm)", "v(xdut.dmb)"), ("post", "v(xdut.dp)", "v(xdut.dpb)")):
        resync = wave[q] - wave[qb]
        window = np.array(RESYNC_WINDOW) * ui
        streams[stream] = (resync, crossing.stream_bits(t, resync, clocks, window, held))
    main_bits, post_bits = streams["main"][1], streams["post"][1]
    if not np.array_equal(post_bits[1:], main_bits[:-1]):
        raise ValueError("the post stream at the resync outputs is not the main stream one UI late")
    return t, clocks, wave["v(txp)"] - wave["v(txn)"], streams


def measure_timing(run_dir, vdd, bits=TIMING_PATTERN, ui=UI, post_subtracted=True):
    """Crossing delays at the resync outputs and the pads, in ps, with the count of each."""
    t, clocks, pads, streams = timing_streams(run_dir, vdd, bits, ui)
    figures = {}
    for stream, (resync, _) in streams.items():
        delays, _, _ = crossing.stream_delays(t, resync, clocks, np.array(RESYNC_WINDOW) * ui)
        for direction, values in delays.items():
            figures[f"resync_delay_{stream}_{direction}_ps"] = float(np.mean(values)) * 1e12
            figures[f"resync_edges_{stream}_{direction}"] = values.size
    main, post, _ = crossing.pad_delays(t, pads, clocks, streams["main"][1], streams["post"][1],
                                        np.array(PAD_WINDOW) * ui, post_subtracted=post_subtracted)
    for stream, delays in (("main", main), ("post", post)):
        for direction, values in delays.items():
            figures[f"pad_delay_{stream}_{direction}_ps"] = float(np.mean(values)) * 1e12
            figures[f"pad_edges_{stream}_{direction}"] = values.size
    return figures


def output_capacitance(text):
    """Mean capacitance of the two legs over both data states, with the four values, in fF."""
    values = {f"{state}_{leg}": echoed(text, f"{state}_{leg}_ff") for state in ("one", "zero") for leg in ("txp", "txn")}
    for state in ("one", "zero"):
        dm = echoed(text, f"{state}_dm")
        if (dm > 0.5) != (state == "one"):
            raise ValueError(f"dm reads {dm:.4g} V in the data state '{state}'")
    return float(np.mean(list(values.values()))), values


def read_runs(run_dir, vdd, corner, temp, ui=UI):
    """Return the driver parameters and the figures of the decks in run_dir, with the current and
    voltage steps and their grid."""
    run_dir = Path(run_dir)
    text = (run_dir / "passive.log").read_text(errors="replace")
    main_bits = np.array(MAIN_PATTERN, dtype=np.uint8)
    post_bits = np.array(POST_PATTERN, dtype=np.uint8)

    # Read the rppd legs, the far-end pad and the output capacitance
    rppd_ohms = echoed(text, "rppd_ohms")
    far_ohms = echoed(text, "far_ohms")
    far_ff = echoed(text, "far_ff")
    output_ff, states = output_capacitance((run_dir / "output.log").read_text(errors="replace"))

    # Read the levels
    levels = read_levels(run_dir)
    r_dc = dc_load_ohms(rppd_ohms, far_ohms)
    main, post = tap_currents(levels[1, 1], levels[1, 0], levels[0, 0], levels[0, 1], r_dc)
    if abs(post[0]) > 1e-3 * main[0]:
        raise ValueError(f"the post tap carries {post[0] * 1e3:.4g} mA at code 0")
    post[0] = 0.0

    # Read the step and the crossing delays
    # The differential load is the DC load with the two legs' capacitances in series.
    tau = r_dc * output_ff * 1e-15 / 2
    grid, step, voltage_step, feedthrough = measure_step(run_dir, main_bits, post_bits, vdd, tau, ui)
    # A post tap with the main tap's sign is kept, as in tap_currents, and its edges are timed as they fall.
    figures = measure_timing(run_dir, vdd, np.array(TIMING_PATTERN, dtype=np.uint8), ui,
                             post_subtracted=post[TIMING_CODE] >= 0)
    figures.update({f"output_{key}_ff": value for key, value in states.items()})
    figures["load_tau_ps"] = tau * 1e12
    figures["voltage_step_20_80_ps"] = rise_time(grid, voltage_step) * 1e12
    figures["current_step_20_80_ps"] = rise_time(grid, step) * 1e12
    figures["post_feedthrough_mv"] = feedthrough * 1e3

    parameters = {
        "corner": corner,
        "vdd_v": vdd,
        "temp_c": temp,
        "unit_interval_ps": ui * 1e12,
        "load_ohms": rppd_ohms,
        "termination_ohms": far_ohms,
        "output_ff": output_ff,
        "far_pad_ff": far_ff,
        "main_ma": main * 1e3,
        "post_ma": post * 1e3,
        "step_ps": np.round(grid * 1e12, 6),
        "step": step,
        **{key: figures[key] for key in DELAY_KEYS},
    }
    return parameters, grid, step, figures


def all_decks(run_dir, header, netlist, vdd, far_length, ui=UI):
    """Write every deck that read_runs needs into run_dir, the longest first."""
    main_bits = np.array(MAIN_PATTERN, dtype=np.uint8)
    post_bits = np.array(POST_PATTERN, dtype=np.uint8)
    return [timing_deck(run_dir, header, netlist, vdd, np.array(TIMING_PATTERN, dtype=np.uint8), far_length, ui=ui),
            step_deck(run_dir, header, netlist, vdd, main_bits, post_bits, far_length, ui=ui),
            level_deck(run_dir, header, netlist, far_length),
            passive_deck(run_dir, header, netlist, far_length),
            output_deck(run_dir, header, netlist, vdd)]


def characterise(run_dir, header, netlist, vdd, corner, temp=None, out=None, report=print, ui=UI,
                 workers=None, far_leg=None):
    """Measure the driver parameters at one corner and write the parameter file.

    The header sets the corner. Without temp, $SIGNOFF_TEMP gives the temperature
    that the file records. The transients are clocked at one bit every ui. Under
    signoff ($SIGNOFF_DIR set) the decks run one at a time, and otherwise three run
    side by side unless workers is smaller. far_leg is the (length, ohms) of a far-end
    leg already sized at this corner.
    """
    if temp is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise ValueError("no temperature given and SIGNOFF_TEMP is not set")
        temp = float(os.environ["SIGNOFF_TEMP"])
    if workers is None:
        workers = 1 if os.environ.get("SIGNOFF_DIR") else 3
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    out = Path(out) if out else run_dir / f"driver_{corner}.params"
    write_spiceinit(run_dir)
    began = time.monotonic()

    def progress(message):
        report(f"characterise {corner}: {message} ({time.monotonic() - began:.0f} s)")

    # Size the far-end legs
    if far_leg is None:
        far_length, far_ohms = termination.size_far_leg(run_dir, header)
        progress(f"far-end leg {far_ohms:.3f} ohm at l = {far_length * 1e6:.4f} um")
    else:
        far_length, far_ohms = far_leg
        progress(f"far-end leg {far_ohms:.3f} ohm at l = {far_length * 1e6:.4f} um, as sized by the caller")

    # Run the decks, the longest first
    # signoff counts one core for each bench run, so under signoff the decks go one at a time.
    decks = all_decks(run_dir, header, netlist, vdd, far_length, ui)
    titles = {"timing": f"timing transient at code {TIMING_CODE}", "step": "step transient",
              "levels": f"combiner levels at codes 0 to {CODES - 1}", "passive": "rppd and pads",
              "output": "output capacitance"}

    def run(deck):
        progress(f"{titles[deck.stem]} started")
        text = run_ngspice(deck, run_dir)
        progress(f"{titles[deck.stem]} done")
        return text

    progress(f"{len(decks)} decks, {min(3, workers)} at a time")
    with ThreadPoolExecutor(max_workers=min(3, workers)) as pool:
        list(pool.map(run, decks))

    # Read the results and write the parameter file
    parameters, grid, step, figures = read_runs(run_dir, vdd, corner, temp, ui)
    write_parameters(out, parameters)
    progress(f"output_ff {parameters['output_ff']:.1f} fF, "
             + ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
             + f", written to {out}")
    return out


def main():
    parser = argparse.ArgumentParser(description="Measure the driver parameters of the C++ model at one corner")
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args()
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        sys.exit(f"characterise: {error.args[0]} is not set")
    characterise(run_dir / "characterise", header, netlist, vdd, corner, temp, args.out,
                 report=lambda message: print(message, flush=True))


if __name__ == "__main__":
    main()
