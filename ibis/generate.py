#!/usr/bin/env python3
# IBIS and AMI files of the Raistep driver

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from raistep import characterise, measure, skew, termination  # noqa: E402
from raistep.corners import locked_corner, write_header  # noqa: E402
from raistep.spice import write_spiceinit  # noqa: E402

OUT = ROOT / "ibis"
RUNS = ROOT / "build" / "ibis" / "runs"
# Drawn blocks from their extraction where there is one, else from their schematic
DRAWN = {
    "txout": (ROOT / "build" / "extracted" / "txout_merged.spice",
              [ROOT / "circuits" / name for name in ("txout.sp", "etspc_resync.sp", "combiner.sp")]),
    "delay_array": (ROOT / "build" / "extracted" / "delay_array_merged.spice",
                    [ROOT / "circuits" / name for name in ("delay_array.sp", "etspc_latch.sp")]),
}
CELLS = [ROOT / "circuits" / name for name in ("clkbuf.sp", "txpad.sp")]

# IBIS columns typ, min and max
CORNERS = ("tt", "slow", "fast")
WORKERS = 2

COMPONENT = "raistep"
MODEL = "raistep_tx"
LIBRARY = "raistep_tx.so"
AMI_FILE = "raistep_tx.ami"
FIXTURE_OHMS = 50.0
# Written into the .ami and the library alike
DEFAULT_CODE = 8
CHECKED_RATES_GBPS = (1.0, 2.0, 2.5)

# I-V sweep and table axes (V). The pull-down table starts at 0.4 V, because below it the pin sits
# under the switch pair's common source and the off switch conducts backwards in both states,
# which bends the difference between them. The output never goes below about 0.8 V in use.
SWEEP = (-1.5, 2.7, 0.01)
CLAMP_TABLE = (-1.3, 2.6, 0.05)
PULLDOWN_TABLE = (0.4, 2.6, 0.05)
# The switched leg adds at most its tail current, so more than this means a junction leaked in.
SWITCHED_LIMIT = 0.05

# Waveform pattern and table: a table point every 2.5 ps for 2 ns, because the falling edge takes
# well over 1 ns to settle
WAVE_PATTERN = [0] * 9 + [1] * 6 + [0] * 8
WAVE_RISE_BIT = 9
WAVE_FALL_BIT = 15
WAVE_STEP = 2.5e-12
WAVE_LENGTH = 2000e-12
# The end of a table must lie within 1 mV of a 200 mV swing of its settled level, each taken as
# the mean over one clock period to remove the clock's ripple
WAVE_SETTLED = 0.005


# Cells and corners

def cell_netlist(path):
    """Write the cells that the decks place, each drawn block from its extraction where there is one."""
    parts = ["* cells of the IBIS decks\n"]
    sources = []
    for name, (extracted, schematic) in DRAWN.items():
        found = extracted.is_file()
        sources.append(f"{name} {'extracted' if found else 'schematic'}")
        for source in [extracted] if found else schematic:
            parts.append(f"\n* {source.relative_to(ROOT)}\n" + source.read_text())
    for source in CELLS:
        parts.append(f"\n* {source.relative_to(ROOT)}\n" + source.read_text())
    path.write_text("".join(parts))
    return ", ".join(sources)


def corner_folder(corner, runs):
    folder = runs / corner
    folder.mkdir(parents=True, exist_ok=True)
    settings = locked_corner(corner)
    write_header(folder / "header.spice", **settings)
    write_spiceinit(folder)
    return folder, settings


# Decks

def _pin_sources(dm, vdd):
    # The kit inverters between source and input invert the data.
    levels = {"m": 0 if dm else vdd, "mb": vdd if dm else 0, "p": vdd, "pb": 0}
    return "".join(f"v{name}src {name}src 0 dc {level:g}\n" for name, level in levels.items())


def iv_deck(folder, header, netlist, vdd):
    """DC sweeps of txp with txout and its pads driving high and low, and of the supply-side ESD
    diode and load resistor alone."""
    start, stop, step = SWEEP
    posts = " ".join(["0"] * 12)
    deck = f"""* Raistep output I-V tables
.include {header}
.include {netlist}

* supplies, bias reference and static inputs, high state at code 0
vsup vdd 0 {{vdd}}
vlat vddlat 0 {{vdd}}
vsupdrv vdrv 0 {{vdd}}
iref vdd ibias dc 100u
{_pin_sources(True, vdd)}{characterise._drivers()}vckhigh ck 0 {{vdd}}
xdut m mb p pb ck {posts} ibias txp txn vddlat vdd 0 txout

* pads, wires, swept pin and the other leg in the fixture
xpadp txp vdd 0 txpad
xpadn txn vdd 0 txpad
xcw_txp txp 0 cparasitic c={characterise.LANE_WIRE_FF}f
xcw_txn txn 0 cparasitic c={characterise.LANE_WIRE_FF}f
vpin txp 0 dc {vdd - 0.2:g}
* The IBIS fixture is an ideal resistor by definition, so the kit's rppd is not used here.
rfixn txn vdd {FIXTURE_OHMS:g}

* supply-side ESD diode as placed in txpad, and the output load resistor as placed in the combiner
vpower ppin 0 dc 0
xdpower vdd ppin 0 diodevdd_2kv
xrpower vdd ppin 0 {characterise.RPPD}
.nodeset v(ibias)=0.75 v(txn)={{vdd-0.2}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* The pull-down table is the difference of two sweeps of up to 0.1 A, so the default reltol of
* 1e-3 leaves steps of 10 uA in it that break its monotonicity.
option reltol=1e-6 abstol=1e-13 vntol=1e-9
dc vpin {start} {stop} {step}
wrdata {folder / 'iv_high.txt'} i(vpin)
alter vmsrc dc = {vdd:g}
alter vmbsrc dc = 0
dc vpin {start} {stop} {step}
wrdata {folder / 'iv_low.txt'} i(vpin)
dc vpower {start} {stop} {step}
wrdata {folder / 'iv_power.txt'} i(vpower)
quit 0
.endc
.end
"""
    path = folder / "iv.sp"
    path.write_text(deck)
    return path


def wave_deck(folder, header, netlist, vdd):
    """Transient of txout at code 0 into the fixture on both legs, fed as in the step deck."""
    bits = np.array(WAVE_PATTERN, dtype=np.uint8)
    posts = " ".join(["0"] * 12)
    levels = "".join(f".include {level}\n" for level in characterise.LEVELS)
    clock = characterise.clock_source("ck", "ck", vdd)
    data = characterise.data_source("main", "data_main", bits, vdd)
    deck = f"""* Raistep output waveforms into the IBIS fixture
.include {header}
.include {netlist}
{levels}
* supplies and bias reference
vdd vdd 0 {{vdd}}
vlat vddlat 0 {{vdd}}
vaux vaux 0 {{vdd}}
ibias vaux ibias dc 100u

* clock and data, the post pair held still at code 0
{clock}{data}xbuf ck ck_buf vdd 0 clkbuf
xmain data_main ck_buf m mb main_p main_pb vdd 0 delay_array
xdut m mb 0 vdd ck_buf {posts} ibias txp txn vddlat vdd 0 txout

* wires, unused latch outputs, pads and fixture
xcw_ck ck_buf 0 cparasitic c=10f
xcw_main_p main_p 0 cparasitic c={characterise.LATCH_INPUT_FF}f
xcw_main_pb main_pb 0 cparasitic c={characterise.LATCH_INPUT_FF}f
xcw_m m 0 cparasitic c={characterise.ROUTE_FF}f
xcw_mb mb 0 cparasitic c={characterise.ROUTE_FF}f
xcw_txp txp 0 cparasitic c={characterise.LANE_WIRE_FF}f
xcw_txn txn 0 cparasitic c={characterise.LANE_WIRE_FF}f
xpadp txp vdd 0 txpad
xpadn txn vdd 0 txpad
rfixp txp vdd {FIXTURE_OHMS:g}
rfixn txn vdd {FIXTURE_OHMS:g}
.nodeset v(ibias)=0.75 v(txp)={{vdd-0.2}} v(txn)={{vdd-0.2}}

{characterise.transient_control("v(txp) v(txn) v(ck_buf)", characterise.stop_time(bits), characterise.MAX_STEP / 5,
                                folder / 'wave.txt')}"""
    path = folder / "wave.sp"
    path.write_text(deck)
    return path


# Readers

def table_axis(table):
    start, stop, step = table
    return np.round(np.arange(start, stop + step / 2, step), 6)


def read_iv(folder, name, vector):
    wave = measure.read_wrdata(folder / name, [vector])
    sweep, current = wave["time"], -wave[vector]
    start, stop, step = SWEEP
    expected = int(round((stop - start) / step)) + 1
    if sweep.size != expected or abs(sweep[0] - start) > 1e-6 or abs(sweep[-1] - stop) > 1e-6:
        raise ValueError(f"{folder / name} holds {sweep.size} points from {sweep[0]:g} V, "
                         f"not {expected} from {start:g} V to {stop:g} V")
    return sweep, current


def monotonic_faults(volts, columns, rising=True):
    """Points where a column of a table turns back, as 'column at volts' strings."""
    faults = []
    for name, current in columns.items():
        steps = np.diff(np.asarray(current, float)) * (1 if rising else -1)
        faults += [f"{name} at {volts[index + 1]:.3f} V" for index in np.nonzero(steps < 0)[0]]
    return faults


def iv_tables(folder, vdd, corner=""):
    """Return the four IBIS tables of one corner, current into the pin (A), and their axes.

    A CML leg has no high-impedance state, and its high state is the one with its own switch off.
    The clamp tables therefore hold everything the leg draws in the high state: the power clamp the
    load resistor and the supply-side ESD diode, swept alone, and the ground clamp the rest (the
    ground-side ESD diode and the junctions of the switch pair). The pull-down holds what the leg
    adds in the low state, and the pull-up, which adds nothing, is zero.
    """
    sweep, high = read_iv(folder, "iv_high.txt", "i(vpin)")
    _, low = read_iv(folder, "iv_low.txt", "i(vpin)")
    _, power = read_iv(folder, "iv_power.txt", "i(vpower)")
    clamp_axis, pulldown_axis = table_axis(CLAMP_TABLE), table_axis(PULLDOWN_TABLE)

    def at(current, pin):
        if np.min(pin) < sweep[0] - 1e-9 or np.max(pin) > sweep[-1] + 1e-9:
            raise ValueError(f"the table reaches {np.min(pin):g} V to {np.max(pin):g} V, beyond the sweep")
        return np.interp(pin, sweep, current)

    tables = {
        "pulldown": at(low - high, pulldown_axis),
        "pullup": np.zeros(clamp_axis.size),
        "gnd_clamp": at(high - power, clamp_axis),
        "power_clamp": at(power, vdd - clamp_axis),
    }

    # check the switched tables
    faults = monotonic_faults(pulldown_axis, {"pulldown": tables["pulldown"]})
    if faults:
        raise ValueError(f"the {corner} pull-down table is not monotonic: {', '.join(faults)}")
    largest = np.max(np.abs(tables["pulldown"]))
    if largest > SWITCHED_LIMIT:
        raise ValueError(f"the {corner} pull-down table reaches {largest * 1e3:.1f} mA")
    return tables, {"pulldown": pulldown_axis, "pullup": clamp_axis, "gnd_clamp": clamp_axis,
                    "power_clamp": clamp_axis}


def wave_edges(folder, vdd):
    """Return the rising and falling txp waveforms on the table grid from their launching clock edge,
    and the 20-80 % time and swing of each, after checking that each table ends settled."""
    wave = measure.read_wrdata(folder / "wave.txt", ["v(txp)", "v(txn)", "v(ck_buf)"])
    t, txp, clock = wave["time"], wave["v(txp)"], wave["v(ck_buf)"]
    clock_times, clock_rising = skew.crossings(t, clock, vdd / 2)
    clock_times = clock_times[clock_rising]
    grid = np.arange(0, WAVE_LENGTH + WAVE_STEP / 2, WAVE_STEP)
    period = characterise.UI
    middle = (np.max(txp) + np.min(txp)) / 2
    times, directions = skew.crossings(t, txp, middle)

    def period_mean(end):
        return float(np.mean(np.interp(np.linspace(end - period, end, 201), t, txp)))

    edges = {}
    for name, bit, rising in (("rising", WAVE_RISE_BIT, True), ("falling", WAVE_FALL_BIT, False)):
        # find the output crossing in the bit's own UI and the clock edge that launched it
        nominal = characterise.CLOCK_START + bit * characterise.UI
        inside = (times > nominal) & (times < nominal + 2 * characterise.UI) & (directions == rising)
        if np.count_nonzero(inside) != 1:
            raise ValueError(f"{np.count_nonzero(inside)} {name} crossings of txp near {nominal:.4e} s, one expected")
        crossing = times[inside][0]
        launch = clock_times[clock_times < crossing]
        if launch.size == 0:
            raise ValueError(f"no clock edge before the {name} crossing at {crossing:.4e} s")
        origin = launch[-1]

        # settled level: the clock period before the next edge's own period, or the transient's last
        later = times[times > crossing]
        settled_end = later[0] - period if later.size else t[-1]
        if origin + WAVE_LENGTH > settled_end - period:
            raise ValueError(f"the {name} table runs into the next edge or past the transient")
        values = np.interp(origin + grid, t, txp)
        start, final, settled = values[0], period_mean(origin + WAVE_LENGTH), period_mean(settled_end)
        swing = settled - start
        if abs(swing) < 0.05 or (swing > 0) != rising:
            raise ValueError(f"the {name} edge moves txp by {swing * 1e3:.1f} mV")
        if abs(final - settled) > WAVE_SETTLED * abs(swing):
            raise ValueError(f"the {name} edge has not settled within {WAVE_LENGTH * 1e12:.0f} ps: its table ends "
                             f"{(final - settled) * 1e3:+.2f} mV from its settled level, "
                             f"{abs(final - settled) / abs(swing) * 100:.2f} % of its swing")
        normal = (values - start) / swing
        twenty = _first_time(grid, normal, 0.2)
        eighty = _first_time(grid, normal, 0.8)
        edges[name] = {"values": values, "delay": crossing - origin, "ramp_v": 0.6 * abs(swing),
                       "ramp_s": eighty - twenty, "settled_error": (final - settled) / swing}
    return grid, edges


def _first_time(grid, normal, level):
    above = np.nonzero(normal >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"the edge does not cross {level:g} of its swing after the table starts")
    j = above[0]
    return grid[j - 1] + (level - normal[j - 1]) * (grid[j] - grid[j - 1]) / (normal[j] - normal[j - 1])


def driver_parameters(folder, vdd, corner, temp):
    """Driver parameters of the model from the characterisation decks, and the current step's rise time."""
    parameters, grid, step, _ = characterise.read_runs(folder, vdd, corner, temp)
    return parameters, characterise.rise_time(grid, step)


# Writers

def _iv_block(keyword, axis, tables):
    lines = [f"[{keyword}]", "|  voltage          I(typ)          I(min)          I(max)"]
    for index, volts in enumerate(axis):
        currents = [tables[corner][index] for corner in CORNERS]
        lines.append(f"   {volts:>7.3f}  " + "  ".join(f"{current:>14.6e}" for current in currents))
    return lines


def ibs_text(banner, source, corners, axes, grid):
    """Text of the .ibs file from the per-corner results."""
    tt, slow, fast = (corners[name] for name in CORNERS)

    def triple(key, unit=""):
        return "  ".join(f"{corners[name][key]:.6g}{unit}" for name in CORNERS)

    lines = [
        f"| {banner}",
        "[IBIS Ver]      7.1",
        "[File Name]     raistep.ibs",
        "[File Rev]      1.0",
        f"[Source]        ngspice 45 runs of the delay array and txout ({source}) with its pads at the tt, slow and fast corners",
        "[Notes]         The output is a CML leg with a 50 ohm rppd load to vdd, which sits in the",
        "                POWER Clamp table with the pad's supply-side ESD diode. The GND Clamp holds",
        "                the rest of the leg with its switch off, junctions included. The pull-down",
        "                is what the tail current at pre-emphasis code 0 adds in the low state, and",
        "                the pull-up is zero. Pre-emphasis, edge shape and the crossing delays of",
        f"                each stream are in the algorithmic model {AMI_FILE}.",
        "|",
        f"[Component]     {COMPONENT}",
        "[Manufacturer]  Raistep",
        "[Package]",
        "|  variable      typ        min        max",
        "R_pkg           0          NA         NA",
        "L_pkg           0          NA         NA",
        "C_pkg           0          NA         NA",
        "|",
        "[Pin]  signal_name  model_name",
        f"1      txp          {MODEL}",
        f"2      txn          {MODEL}",
        "3      vdd          POWER",
        "4      vss          GND",
        "|",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        "1           2        NA     0           NA          NA",
        "|",
        f"[Model]         {MODEL}",
        "Model_type      Output",
        "Polarity        Non-Inverting",
        f"Vmeas = {(tt['edges']['rising']['values'][0] + tt['edges']['rising']['values'][-1]) / 2:.3f}",
        f"Vref = {tt['vdd']:.3f}",
        f"Rref = {FIXTURE_OHMS:g}",
        "Cref = 0",
        f"C_comp          {triple('output_ff', 'f')}",
        "|",
        f"[Voltage Range]      {tt['vdd']:.3f}  {slow['vdd']:.3f}  {fast['vdd']:.3f}",
        f"[Temperature Range]  {tt['temp']:g}  {slow['temp']:g}  {fast['temp']:g}",
        "|",
    ]
    for keyword, key in (("Pulldown", "pulldown"), ("Pullup", "pullup"), ("GND Clamp", "gnd_clamp"),
                         ("POWER Clamp", "power_clamp")):
        lines += _iv_block(keyword, axes[key], {name: corners[name]["tables"][key] for name in CORNERS})
        lines.append("|")

    # ramp and waveforms
    lines.append("[Ramp]")
    for short, name in (("r", "rising"), ("f", "falling")):
        edges = [corners[corner]["edges"][name] for corner in CORNERS]
        parts = [f"{edge['ramp_v']:.4f}/{edge['ramp_s'] * 1e12:.2f}p" for edge in edges]
        lines.append(f"dV/dt_{short}          " + "  ".join(parts))
    lines.append(f"R_load = {FIXTURE_OHMS:g}")
    lines.append("|")
    for name, keyword in (("rising", "Rising Waveform"), ("falling", "Falling Waveform")):
        lines += [f"[{keyword}]", f"R_fixture = {FIXTURE_OHMS:g}", f"V_fixture = {tt['vdd']:.3f}",
                  f"V_fixture_min = {slow['vdd']:.3f}", f"V_fixture_max = {fast['vdd']:.3f}",
                  "|  time          V(typ)        V(min)        V(max)"]
        for index, moment in enumerate(grid):
            volts = [corners[corner]["edges"][name]["values"][index] for corner in CORNERS]
            lines.append(f"   {moment * 1e12:>7.1f}p  " + "  ".join(f"{value:>12.6f}" for value in volts))
        lines.append("|")
    lines += [
        "[Algorithmic Model]",
        f"Executable  Linux_gcc_64  {LIBRARY}  {AMI_FILE}",
        "[End Algorithmic Model]",
        "|",
        "[End]",
    ]
    return "\n".join(lines) + "\n"


def rate_list(rates):
    words = [f"{rate:.1f}" for rate in rates]
    return (", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]) + " Gb/s"


def ami_text(banner):
    corners = " ".join(f'"{name}"' for name in CORNERS)
    characterised = 1e-9 / characterise.UI
    return f"""| {banner}
({MODEL}
    (Description "Raistep CML transmitter with one post-cursor tap, the driver's measured step and the crossing delay of each stream and edge. The corners were characterised at {characterised:.1f} Gb/s and the lane was checked at {rate_list(CHECKED_RATES_GBPS)}. The bit time is taken from the simulator.")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1") (Description "AMI version of the interface"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description "AMI_Init returns the channel with the tap filter and step"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True) (Description "AMI_GetWave places every edge with the crossing delay of its stream and direction"))
    )
    (Model_Specific
        (post_code (Usage In) (Type Integer) (Range {DEFAULT_CODE} 0 12) (Default {DEFAULT_CODE})
            (Description "Pre-emphasis code, post-cursor tail current in 1/32 steps of the total"))
        (corner (Usage In) (Type String) (List {corners}) (Default "tt")
            (Description "Driver data of the corner, tt with the typ column, slow with min and fast with max"))
        (driver_step (Usage In) (Type Boolean) (List True False) (Default True)
            (Description "Shape every edge with the driver's step; False when the channel impulse already holds it"))
        (driver_file (Usage In) (Type String) (Value "")
            (Description "Driver parameter file of raistep.characterise that replaces the corner's data, or empty"))
    )
)
"""


def cpp_text(banner, parameters):
    """Generated C++ data of each corner, the same numbers as the parameter files."""

    def numbers(values, per_line=8):
        values = [f"{float(value):.6g}" for value in np.atleast_1d(values)]
        rows = [", ".join(values[index:index + per_line]) for index in range(0, len(values), per_line)]
        return "{\n        " + ",\n        ".join(rows) + "}"

    lines = [f"// {banner}", "", '#include "raistep_tx.hpp"', "", "namespace raistep_ami {", "",
             "namespace {", "",
             "std::vector<double> scaled(std::vector<double> values, double factor) {",
             "    for (double& value : values) {", "        value *= factor;", "    }", "    return values;", "}",
             "", "}  // namespace", "",
             "std::vector<raistep::DriverParameters> embedded_corners() {",
             "    std::vector<raistep::DriverParameters> corners;"]
    for corner in CORNERS:
        values = parameters[corner]
        spacing = float(values["step_ps"][1] - values["step_ps"][0])
        lines += [
            "",
            f"    // {corner}",
            "    {",
            "        raistep::DriverParameters data;",
            f'        data.source = "embedded {corner}";',
            f'        data.corner = "{corner}";',
            f"        data.vdd = {float(values['vdd_v']):.6g};",
            f"        data.temperature = {float(values['temp_c']):.6g};",
            f"        data.unit_interval = {float(values['unit_interval_ps']):.6g}e-12;",
            f"        data.load = {float(values['load_ohms']):.6g};",
            f"        data.termination = {float(values['termination_ohms']):.6g};",
            f"        data.output_capacitance = {float(values['output_ff']):.6g}e-15;",
            f"        data.far_pad = {float(values['far_pad_ff']):.6g}e-15;",
            f"        data.main_current = scaled({numbers(values['main_ma'])}, 1e-3);",
            f"        data.post_current = scaled({numbers(values['post_ma'])}, 1e-3);",
            f"        data.step_interval = {spacing:.6g}e-12;",
            f"        data.step = {numbers(values['step'], 10)};",
            f"        data.step_lead = {-float(values['step_ps'][0]):.6g}e-12;",
        ]
        for key in characterise.DELAY_KEYS:
            lines.append(f"        data.{key.removesuffix('_ps')} = {float(values[key]):.6g}e-12;")
        lines += ["        corners.push_back(data);", "    }"]
    lines += ["    return corners;", "}", "",
              "int default_post_code() {", f"    return {DEFAULT_CODE};", "}", "",
              "const char* checked_rates() {", f'    return "{rate_list(CHECKED_RATES_GBPS)}";', "}", "",
              "}  // namespace raistep_ami"]
    return "\n".join(lines) + "\n"


def write_generated(path, banner, text, comment):
    """Write a generated file whose first line is the banner."""
    first = f"{comment} {banner}"
    if not text.startswith(first):
        text = f"{first}\n{text}"
    path.write_text(text)
    return path


# Runs

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the .ibs, .ami and driver data from ngspice runs")
    parser.add_argument("--runs", type=Path, default=RUNS, help="run folder")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the generated files")
    args = parser.parse_args(argv)
    began = time.monotonic()

    def say(message):
        print(f"generate: {message} ({time.monotonic() - began:.0f} s)", flush=True)

    # set up every corner
    args.runs.mkdir(parents=True, exist_ok=True)
    netlist = args.runs / "cells.spice"
    source = cell_netlist(netlist)
    banner = (f"Generated by ibis/generate.py from ngspice runs of the delay array and txout ({source}) with its pads "
              f"at {', '.join(CORNERS[:-1])} and {CORNERS[-1]}. Do not edit.")
    say(f"drawn blocks: {source}; corners {', '.join(CORNERS)}")
    jobs, settings = [], {}
    for corner in CORNERS:
        folder, settings[corner] = corner_folder(corner, args.runs)
        header, vdd = folder / "header.spice", settings[corner]["vdd"]
        far_length, far_ohms = termination.size_far_leg(folder, header)
        say(f"{corner}: far-end leg {far_ohms:.3f} ohm at l = {far_length * 1e6:.4f} um")
        decks = characterise.all_decks(folder, header, netlist, vdd, far_length)
        jobs += [(corner, deck) for deck in [wave_deck(folder, header, netlist, vdd), *decks,
                                             iv_deck(folder, header, netlist, vdd)]]

    # run the decks, longest first, two at a time
    order = ["timing", "step", "wave", "levels", "iv", "output", "passive"]
    jobs.sort(key=lambda job: order.index(job[1].stem) if job[1].stem in order else len(order))

    def run(job):
        corner, deck = job
        start = time.monotonic()
        characterise.run_ngspice(deck, deck.parent)
        say(f"{corner} {deck.stem} done in {time.monotonic() - start:.0f} s")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(run, jobs))

    # read each corner
    corners, parameters = {}, {}
    for corner in CORNERS:
        folder, vdd, temp = args.runs / corner, settings[corner]["vdd"], settings[corner]["temp"]
        parameters[corner], rise = driver_parameters(folder, vdd, corner, temp)
        grid, edges = wave_edges(folder, vdd)
        tables, axes = iv_tables(folder, vdd, corner)
        values = parameters[corner]
        corners[corner] = {"vdd": vdd, "temp": temp, "output_ff": values["output_ff"], "tables": tables,
                           "edges": edges}
        delays = " and ".join(f"{stream} {values[f'pad_delay_{stream}_rise_ps']:.2f}/"
                              f"{values[f'pad_delay_{stream}_fall_ps']:.2f} ps" for stream in ("main", "post"))
        say(f"{corner}: main {values['main_ma'][0]:.3f} mA and post 0 mA at code 0, main "
            f"{values['main_ma'][DEFAULT_CODE]:.3f} mA and post {values['post_ma'][DEFAULT_CODE]:.3f} mA at code "
            f"{DEFAULT_CODE}, current step 20-80 % {rise * 1e12:.1f} ps, pad delays {delays} (rising/falling data), "
            f"C_comp {values['output_ff']:.1f} fF, pull-down {tables['pulldown'][0] * 1e3:.3f} to "
            f"{tables['pulldown'][-1] * 1e3:.3f} mA, clock to txp {edges['rising']['delay'] * 1e12:.1f} ps rising "
            f"and {edges['falling']['delay'] * 1e12:.1f} ps falling, table ends "
            f"{edges['rising']['settled_error'] * 100:+.2f} % and {edges['falling']['settled_error'] * 100:+.2f} % "
            f"of the swing from settled")

    # write the files
    args.out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in CORNERS:
        path = args.out / f"driver_{corner}.params"
        characterise.write_parameters(path, parameters[corner])
        written.append(write_generated(path, banner, path.read_text(), "#"))
    ibs = ibs_text(banner, source, corners, axes, grid)
    written.append(write_generated(args.out / "raistep.ibs", banner, ibs, "|"))
    written.append(write_generated(args.out / AMI_FILE, banner, ami_text(banner), "|"))
    parameters = {corner: characterise.read_parameters(args.out / f"driver_{corner}.params") for corner in CORNERS}
    written.append(write_generated(args.out / "raistep_tx_corners.cpp", banner, cpp_text(banner, parameters), "//"))
    for path in written:
        say(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
