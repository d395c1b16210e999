# IBIS table readers of the generator

import sys
from pathlib import Path

import numpy as np
import pytest

from raistep import characterise

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ibis"))

import generate  # noqa: E402

VDD = 1.2
LOAD_OHMS = 50.0
TAIL = 8e-3
UI = characterise.UI


def write_sweep(path, source, current_into_pin):
    """Write a DC sweep as ngspice's wrdata does, with the source current of opposite sign."""
    start, stop, step = generate.SWEEP
    volts = np.round(np.arange(start, stop + step / 2, step), 6)
    rows = [f" v-sweep i({source})"] + [f" {v:.8e} {-current_into_pin(v):.8e}" for v in volts]
    path.write_text("\n".join(rows) + "\n")


def ground_diode(volts):
    return -0.1 * np.maximum(0.0, -volts - 0.6)


def load(volts):
    return (volts - VDD) / LOAD_OHMS


@pytest.fixture
def sweeps(tmp_path):
    write_sweep(tmp_path / "iv_gnd.txt", "vgnd", ground_diode)
    write_sweep(tmp_path / "iv_power.txt", "vpower", load)
    write_sweep(tmp_path / "iv_high.txt", "vpin", lambda v: load(v) + ground_diode(v))
    write_sweep(tmp_path / "iv_low.txt", "vpin", lambda v: load(v) + ground_diode(v) + TAIL)
    return tmp_path


def test_tables_split_the_tail_from_the_load_and_diodes(sweeps):
    tables = generate.iv_tables(sweeps, VDD)
    axis = generate.table_axis()
    assert axis[0] == pytest.approx(-1.3) and axis[-1] == pytest.approx(2.6) and axis.size == 79
    assert tables["pulldown"] == pytest.approx(np.full(axis.size, TAIL), abs=1e-9)
    assert tables["pullup"] == pytest.approx(np.zeros(axis.size), abs=1e-9)
    assert tables["gnd_clamp"] == pytest.approx(ground_diode(axis), abs=1e-9)

    # the power clamp is referenced to vdd, so 0.5 V below vdd draws 10 mA out of the pin
    assert tables["power_clamp"] == pytest.approx(-axis / LOAD_OHMS, abs=1e-9)
    assert tables["power_clamp"][np.argmin(np.abs(axis - 0.5))] == pytest.approx(-10e-3)


def test_tables_refuse_a_short_or_missing_sweep(sweeps):
    text = (sweeps / "iv_low.txt").read_text().splitlines()
    (sweeps / "iv_low.txt").write_text("\n".join(text[:-20]) + "\n")
    with pytest.raises(ValueError, match="iv_low.txt holds 401 points"):
        generate.iv_tables(sweeps, VDD)
    (sweeps / "iv_low.txt").unlink()
    with pytest.raises(ValueError, match="cannot read"):
        generate.iv_tables(sweeps, VDD)


def write_wave(path, rise_at, fall_at, ramp=100e-12, delay=50e-12, falls=True):
    """txp ramps linearly between 1.0 V and 1.2 V, starting `delay` after a clock edge."""
    time = np.arange(0, characterise.stop_time(generate.WAVE_PATTERN), 1e-12)
    phase = np.mod(time - characterise.CLOCK_START + UI / 4, UI) - UI / 4
    clock = VDD * np.clip(0.5 + phase / 10e-12, 0, 1) * np.clip(0.5 - (phase - UI / 2) / 10e-12, 0, 1)
    txp = 1.0 + 0.2 * np.clip((time - rise_at - delay) / ramp, 0, 1)
    if falls:
        txp -= 0.2 * np.clip((time - fall_at - delay) / ramp, 0, 1)
    txn = 2.2 - txp
    rows = [" time v(txp) v(txn) v(ck_buf)"] + [f" {t:.7e} {p:.7e} {n:.7e} {c:.7e}"
                                                 for t, p, n, c in zip(time, txp, txn, clock)]
    path.write_text("\n".join(rows) + "\n")


def test_waveforms_start_at_the_launching_clock_edge(tmp_path):
    rise_at = characterise.CLOCK_START + (generate.WAVE_RISE_BIT + 1) * UI
    fall_at = characterise.CLOCK_START + (generate.WAVE_FALL_BIT + 1) * UI
    write_wave(tmp_path / "wave.txt", rise_at, fall_at)
    grid, edges = generate.wave_edges(tmp_path, VDD)
    assert grid[1] - grid[0] == pytest.approx(generate.WAVE_STEP)
    for name, start, end in (("rising", 1.0, 1.2), ("falling", 1.2, 1.0)):
        edge = edges[name]
        assert edge["delay"] == pytest.approx(100e-12, abs=0.5e-12)
        assert edge["ramp_s"] == pytest.approx(60e-12, abs=0.5e-12)
        assert edge["ramp_v"] == pytest.approx(0.12, abs=1e-6)
        assert edge["values"][0] == pytest.approx(start) and edge["values"][-1] == pytest.approx(end)
    assert edges["rising"]["values"][np.argmin(np.abs(grid - 100e-12))] == pytest.approx(1.1, abs=1e-3)


def test_waveforms_refuse_a_missing_edge(tmp_path):
    rise_at = characterise.CLOCK_START + (generate.WAVE_RISE_BIT + 1) * UI
    write_wave(tmp_path / "wave.txt", rise_at, 0, falls=False)
    with pytest.raises(ValueError, match="0 falling crossings"):
        generate.wave_edges(tmp_path, VDD)
