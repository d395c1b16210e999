# Eye and run-length budget

import argparse
import math
import numbers
import sys
import tempfile
from pathlib import Path

import numpy as np

from raistep import channel
from raistep.prbs import prbs7

UNIT_INTERVAL = 500e-12
SLICES = 32
UNIT_CURRENT = 250e-6
LOAD = 50.0
PAD_CAPACITANCE = 200e-15
TERMINATION = 100.0
TOP_CODE = 12
RISE_TIME = 40e-12
SAMPLES_PER_UI = 64
PERIODS = 4
STARTUP = 10e-9
DISCARDED_BITS = 32
COMPARED_BITS = 127


def _positive(value, name):
    if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return float(value)


# differential tap currents i_d = (i_p - i_n) / 2 for one bit
def tap_currents(code, main_unit=UNIT_CURRENT, post_unit=UNIT_CURRENT, swing=None):
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= TOP_CODE:
        raise ValueError(f"code must be an integer from 0 to {TOP_CODE}, not {code!r}")
    main_unit = _positive(main_unit, "main unit current")
    post_unit = _positive(post_unit, "post unit current")
    scale = 1.0
    if swing is not None:
        scale = _positive(swing, "swing") / (SLICES * main_unit * LOAD)
    return scale * (SLICES - code) * main_unit / 2, scale * code * post_unit / 2


# far-end differential voltage per ampere of differential drive current
def transimpedance(line, frequency, pad=PAD_CAPACITANCE):
    omega = 2 * np.pi * frequency
    chain, factor = line.differential_chain(np.where(frequency == 0, 1e-3, frequency), scaled=True)
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    far = 1 / TERMINATION + 1j * omega * pad / 2
    near = 1 / (2 * LOAD) + 1j * omega * pad / 2
    return factor / (near * (a + b * far) + c + d * far)


# one-bit response to a unit differential current with linear edges
def pulse_response(line, rise_time=RISE_TIME, pad=PAD_CAPACITANCE):
    rise_time = _positive(rise_time, "rise time")
    interval = UNIT_INTERVAL / SAMPLES_PER_UI

    # The record spans whole PRBS7 periods, so whatever the FFT wraps around is exactly the part of
    # the tail that the periodic pattern would fold back anyway.
    count = 127 * SAMPLES_PER_UI * PERIODS
    frequency = np.fft.rfftfreq(count, interval)

    # linear edge whose 20-80 % time is the rise time
    ramp = rise_time / 0.6
    spectrum = UNIT_INTERVAL * np.sinc(frequency * UNIT_INTERVAL) * np.sinc(frequency * ramp)
    spectrum = spectrum * np.exp(-2j * np.pi * frequency * (ramp / 2 + UNIT_INTERVAL / 2))
    return np.fft.irfft(transimpedance(line, frequency, pad) * spectrum, count) / interval


# height at the best phase (lowest one minus highest zero) and width from the 0 V crossings
def measure_eye(pulse, main, post, bits=None):
    bits = prbs7(127) if bits is None else np.asarray(bits)
    period = len(bits) * SAMPLES_PER_UI
    if pulse.ndim != 1 or len(pulse) % period or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse must be a finite record of whole PRBS periods")
    folded = pulse.reshape(-1, period).sum(axis=0)
    symbols = 2.0 * bits - 1
    drive = np.zeros(period)
    drive[::SAMPLES_PER_UI] = main * symbols - post * np.roll(symbols, 1)
    waveform = np.fft.irfft(np.fft.rfft(drive) * np.fft.rfft(folded), period)

    equalised = main * folded - post * np.roll(folded, SAMPLES_PER_UI)
    cursor = int(np.argmax(equalised))
    best_height, best_phase = -np.inf, cursor
    for offset in range(-SAMPLES_PER_UI // 2, SAMPLES_PER_UI // 2):
        samples = waveform[(np.arange(len(bits)) * SAMPLES_PER_UI + cursor + offset) % period]
        height = samples[bits == 1].min() - samples[bits == 0].max()
        if height > best_height:
            best_height, best_phase = height, cursor + offset

    after = np.roll(waveform, -1)
    crossing = np.nonzero(np.signbit(waveform) != np.signbit(after))[0]
    if best_height <= 0 or crossing.size == 0:
        return float(best_height), 0.0
    times = crossing + waveform[crossing] / (waveform[crossing] - after[crossing])
    phases = np.mod(times - best_phase, SAMPLES_PER_UI)
    spread = (phases.max() - phases.min()) / SAMPLES_PER_UI
    return float(best_height), float(max(0.0, 1 - spread))


def eye_table(line, main_unit=UNIT_CURRENT, post_unit=UNIT_CURRENT, swing=None, rise_time=RISE_TIME):
    pulse = pulse_response(line, rise_time)
    rows = []
    for code in range(TOP_CODE + 1):
        main, post = tap_currents(code, main_unit, post_unit, swing)
        height, width = measure_eye(pulse, main, post)
        rows.append((code, height, width))
    return rows


def best_code(main_unit=UNIT_CURRENT, post_unit=UNIT_CURRENT, swing=None, rise_time=RISE_TIME):
    rows = eye_table(channel.line_for_loss(14.0), main_unit, post_unit, swing, rise_time)
    return max(rows, key=lambda row: row[1])[0]


# 50 % point of the far-end step on the written subcircuit, from the source's own 50 % point
def flight_ps(subckt_file, folder=None, stop=100e-9):
    subckt_file = Path(subckt_file)
    if not subckt_file.is_file():
        raise FileNotFoundError(f"no channel subcircuit at {subckt_file}")
    start, edge = 100e-12, 40e-12
    with tempfile.TemporaryDirectory() as scratch:
        time, voltage, final = channel.simulate_transient(
            subckt_file, folder or scratch, f"pulse(0 0.5 {start:g} {edge:g} {edge:g} 1 2)", stop, step=2e-12)
    if not final > 0:
        raise RuntimeError(f"channel settles at {final} V, not above 0")
    above = np.nonzero(voltage >= final / 2)[0]
    if above.size == 0 or above[0] == 0:
        raise RuntimeError(f"far-end step never reaches 50 % within {stop * 1e9:.0f} ns")
    index = above[0]
    crossing = time[index - 1] + (final / 2 - voltage[index - 1]) / (voltage[index] - voltage[index - 1]) * (
        time[index] - time[index - 1])
    return (crossing - start - edge / 2) * 1e12


def run_bits(flight_ps, latency_ui=12, unit_interval=UNIT_INTERVAL):
    if not (isinstance(flight_ps, numbers.Real) and math.isfinite(flight_ps) and flight_ps >= 0):
        raise ValueError(f"flight must be a time in ps not below 0, not {flight_ps!r}")
    if not isinstance(latency_ui, numbers.Integral) or latency_ui < 0:
        raise ValueError(f"latency must be a whole number of UI, not {latency_ui!r}")
    if not unit_interval > 0:
        raise ValueError(f"the unit interval must be above 0, not {unit_interval!r}")
    unit_ps = unit_interval * 1e12
    startup = math.ceil(STARTUP * 1e12 / unit_ps - 1e-9)
    flight = math.ceil(flight_ps / unit_ps - 1e-9)
    return startup + latency_ui + flight + DISCARDED_BITS + COMPARED_BITS


def _print_table(title, rows):
    print(title)
    print("  code  height_mv  width_ui")
    for code, height, width in rows:
        print(f"  {code:4d}  {height * 1e3:9.1f}  {width:8.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Far-end eye against pre-emphasis code, and the lane run length.")
    parser.add_argument("--main-ua", type=float, default=UNIT_CURRENT * 1e6, help="main unit current (uA)")
    parser.add_argument("--post-ua", type=float, default=UNIT_CURRENT * 1e6, help="post unit current (uA)")
    parser.add_argument("--swing-mv", type=float, default=None, help="code-0 swing (mVppd), scales both taps")
    parser.add_argument("--rise-ps", type=float, default=RISE_TIME * 1e12, help="driver edge, 20-80 % (ps)")
    parser.add_argument("--latency-ui", type=int, default=12, help="latency budget (UI)")
    parser.add_argument("--run-folder", default=None, help="folder for the ngspice step run")
    arguments = parser.parse_args(argv)
    levels = dict(main_unit=arguments.main_ua * 1e-6, post_unit=arguments.post_ua * 1e-6,
                  swing=None if arguments.swing_mv is None else arguments.swing_mv * 1e-3,
                  rise_time=arguments.rise_ps * 1e-12)

    # eye on the lane channel and on the lossy one
    lane = channel.line_for_loss(14.0)
    lossy = channel.line_for_loss(40.0)
    print(f"computing eyes ({lane.length:.3f} m and {lossy.length:.3f} m lines)", flush=True)
    try:
        lane_rows = eye_table(lane, **levels)
        lossy_rows = eye_table(lossy, **levels)
    except ValueError as error:
        parser.error(str(error))
    _print_table("14 dB line, far-end eye", lane_rows)
    best = max(lane_rows, key=lambda row: row[1])
    print(f"largest eye height: code {best[0]} ({best[1] * 1e3:.1f} mV, {best[2]:.3f} UI)")
    _print_table("40 dB line, far-end eye", lossy_rows)
    open_codes = [code for code, height, _ in lossy_rows if height > 0]

    # run length from the flight time of the written subcircuit
    print("measuring flight time on the ngspice channel", flush=True)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(arguments.run_folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        subckt = folder / "channel_14db.sp"
        channel.write_subckt(lane, "channel_14db", subckt)
        flight = flight_ps(subckt, folder / "flight")
    unit_ps = UNIT_INTERVAL * 1e12
    print("lane run length")
    print(f"  start-up        {math.ceil(STARTUP * 1e12 / unit_ps - 1e-9):4d} bits ({STARTUP * 1e9:.0f} ns)")
    print(f"  latency budget  {arguments.latency_ui:4d} bits")
    print(f"  flight          {math.ceil(flight / unit_ps - 1e-9):4d} bits ({flight:.1f} ps)")
    print(f"  discarded       {DISCARDED_BITS:4d} bits")
    print(f"  compared        {COMPARED_BITS:4d} bits")
    total = run_bits(flight, arguments.latency_ui)
    print(f"  total           {total:4d} bits ({total * unit_ps / 1e3:.1f} ns)")

    if open_codes:
        print(f"FAIL: the 40 dB line leaves the eye open at codes {open_codes}")
        return 1
    print("the 40 dB line closes the eye at every code")
    return 0


if __name__ == "__main__":
    sys.exit(main())
