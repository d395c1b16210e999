# IBIS generator and its tables

import re
import sys
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ibis.parser import parse_ibis_file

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


def junction(volts):
    """Drain junctions of the switch pair, the same in both states and reaching amperes."""
    return -5.0 * np.maximum(0.0, -volts - 0.5) ** 2


def load(volts):
    return (volts - VDD) / LOAD_OHMS


def switched(volts):
    """A tail that turns off below 0.3 V, with 100 kohm of output resistance above it."""
    return TAIL * np.clip((volts - 0.1) / 0.2, 0, 1) + np.maximum(0.0, volts - 0.3) / 100e3


@pytest.fixture
def sweeps(tmp_path):
    write_sweep(tmp_path / "iv_power.txt", "vpower", load)
    write_sweep(tmp_path / "iv_high.txt", "vpin", lambda v: load(v) + ground_diode(v) + junction(v))
    write_sweep(tmp_path / "iv_low.txt", "vpin", lambda v: load(v) + ground_diode(v) + junction(v) + switched(v))
    return tmp_path


def test_tables_keep_the_junctions_in_the_clamps(sweeps):
    tables, axes = generate.iv_tables(sweeps, VDD)
    clamp, pulldown = axes["gnd_clamp"], axes["pulldown"]
    assert clamp[0] == pytest.approx(-1.3) and clamp[-1] == pytest.approx(2.6) and clamp.size == 79
    assert pulldown[0] == pytest.approx(0.4) and pulldown[-1] == pytest.approx(2.6) and pulldown.size == 45
    assert axes["pullup"] is clamp and axes["power_clamp"] is clamp

    # the switched leg alone in the pull-down, nothing in the pull-up
    assert tables["pulldown"] == pytest.approx(switched(pulldown), abs=1e-9)
    assert tables["pulldown"][-1] == pytest.approx(TAIL + 2.3 / 100e3)
    assert tables["pullup"] == pytest.approx(np.zeros(clamp.size), abs=0)

    # the diode and the junctions in the ground clamp, where -1.3 V draws 3.3 A
    assert tables["gnd_clamp"] == pytest.approx(ground_diode(clamp) + junction(clamp), abs=1e-9)
    assert tables["gnd_clamp"][0] == pytest.approx(-0.07 - 3.2)

    # the power clamp is referenced to vdd, so 0.5 V below vdd draws 10 mA out of the pin
    assert tables["power_clamp"] == pytest.approx(-clamp / LOAD_OHMS, abs=1e-9)
    assert tables["power_clamp"][np.argmin(np.abs(clamp - 0.5))] == pytest.approx(-10e-3)


def test_tables_refuse_a_pull_down_that_turns_back(sweeps):
    write_sweep(sweeps / "iv_low.txt", "vpin",
                lambda v: load(v) + ground_diode(v) + junction(v) + switched(v) - 0.1e-3 * (v >= 1.0))
    with pytest.raises(ValueError, match=r"the slow pull-down table is not monotonic: pulldown at 1\.000 V$"):
        generate.iv_tables(sweeps, VDD, "slow")


def test_tables_refuse_a_junction_in_one_state(sweeps):
    write_sweep(sweeps / "iv_low.txt", "vpin",
                lambda v: load(v) + ground_diode(v) + switched(v) + 0.5 * np.maximum(0.0, v - VDD - 0.6))
    with pytest.raises(ValueError, match="the tt pull-down table reaches 408.0 mA"):
        generate.iv_tables(sweeps, VDD, "tt")


def test_monotonic_faults_name_each_column_and_direction():
    volts = np.array([0.0, 0.5, 1.0, 1.5])
    columns = {"typ": [1.0, 2.0, 3.0, 4.0], "min": [1.0, 2.0, 1.5, 4.0], "max": [4.0, 3.0, 2.0, 1.0]}
    assert generate.monotonic_faults(volts, columns) == ["min at 1.000 V", "max at 0.500 V", "max at 1.000 V",
                                                         "max at 1.500 V"]
    assert generate.monotonic_faults(volts, columns, rising=False) == ["typ at 0.500 V", "typ at 1.000 V",
                                                                       "typ at 1.500 V", "min at 0.500 V",
                                                                       "min at 1.500 V"]


def test_tables_refuse_a_short_or_missing_sweep(sweeps):
    text = (sweeps / "iv_low.txt").read_text().splitlines()
    (sweeps / "iv_low.txt").write_text("\n".join(text[:-20]) + "\n")
    with pytest.raises(ValueError, match="iv_low.txt holds 401 points"):
        generate.iv_tables(sweeps, VDD)
    (sweeps / "iv_low.txt").unlink()
    with pytest.raises(ValueError, match="cannot read"):
        generate.iv_tables(sweeps, VDD)


def write_wave(path, rise_at, fall_at, ramp=100e-12, delay=50e-12, falls=True, creep=None):
    """txp ramps linearly between 1.0 V and 1.2 V, starting `delay` after a clock edge. With
    creep = (edge, fraction, tau) that edge covers all but `fraction` of its swing in the ramp and
    the rest with the time constant tau."""
    time = np.arange(0, characterise.stop_time(generate.WAVE_PATTERN), 1e-12)
    phase = np.mod(time - characterise.CLOCK_START + UI / 4, UI) - UI / 4
    clock = VDD * np.clip(0.5 + phase / 10e-12, 0, 1) * np.clip(0.5 - (phase - UI / 2) / 10e-12, 0, 1)

    def edge(at, name):
        ramp_part = np.clip((time - at - delay) / ramp, 0, 1)
        if creep is None or creep[0] != name:
            return ramp_part
        _, fraction, tau = creep
        after = np.maximum(0.0, time - at - delay - ramp)
        return (1 - fraction) * ramp_part + fraction * (1 - np.exp(-after / tau)) * (time > at + delay + ramp)

    txp = 1.0 + 0.2 * edge(rise_at, "rising")
    if falls:
        txp -= 0.2 * edge(fall_at, "falling")
    txn = 2.2 - txp
    rows = [" time v(txp) v(txn) v(ck_buf)"] + [f" {t:.7e} {p:.7e} {n:.7e} {c:.7e}"
                                                 for t, p, n, c in zip(time, txp, txn, clock)]
    path.write_text("\n".join(rows) + "\n")


RISE_AT = characterise.CLOCK_START + (generate.WAVE_RISE_BIT + 1) * UI
FALL_AT = characterise.CLOCK_START + (generate.WAVE_FALL_BIT + 1) * UI


def test_waveforms_start_at_the_launching_clock_edge(tmp_path):
    write_wave(tmp_path / "wave.txt", RISE_AT, FALL_AT)
    grid, edges = generate.wave_edges(tmp_path, VDD)
    assert grid[1] - grid[0] == pytest.approx(generate.WAVE_STEP)
    assert grid[-1] == pytest.approx(generate.WAVE_LENGTH) and grid.size <= 1000
    for name, start, end in (("rising", 1.0, 1.2), ("falling", 1.2, 1.0)):
        edge = edges[name]
        assert edge["delay"] == pytest.approx(100e-12, abs=0.5e-12)
        assert edge["ramp_s"] == pytest.approx(60e-12, abs=0.5e-12)
        assert edge["ramp_v"] == pytest.approx(0.12, abs=1e-6)
        assert edge["values"][0] == pytest.approx(start) and edge["values"][-1] == pytest.approx(end)
        assert edge["settled_error"] == pytest.approx(0, abs=1e-6)
    assert edges["rising"]["values"][np.argmin(np.abs(grid - 100e-12))] == pytest.approx(1.1, abs=1e-3)


@pytest.mark.parametrize("name", ["rising", "falling"])
def test_waveforms_refuse_an_edge_that_settles_after_its_table(tmp_path, name):
    # 10 % of the swing left with a 1 ns time constant is still 0.8 % to 1.5 % of it from the
    # settled level at the table's end.
    write_wave(tmp_path / "wave.txt", RISE_AT, FALL_AT, creep=(name, 0.1, 1e-9))
    with pytest.raises(ValueError, match=f"the {name} edge has not settled within 2000 ps"):
        generate.wave_edges(tmp_path, VDD)

    # the same creep with a 100 ps time constant settles
    write_wave(tmp_path / "wave.txt", RISE_AT, FALL_AT, creep=(name, 0.1, 100e-12))
    _, edges = generate.wave_edges(tmp_path, VDD)
    assert abs(edges[name]["settled_error"]) < 1e-4


def test_waveforms_refuse_a_missing_edge(tmp_path):
    write_wave(tmp_path / "wave.txt", RISE_AT, 0, falls=False)
    with pytest.raises(ValueError, match="0 falling crossings"):
        generate.wave_edges(tmp_path, VDD)


# Generated file

def switched_faults(text):
    """Columns of the .ibs pull-down and pull-up tables that turn back or reach the junction range."""
    status, contents = parse_ibis_file(text)
    if status != "Success!":
        raise ValueError(f"the .ibs file does not parse: {status}")
    curves = contents["models"][generate.MODEL].iv_data.curves
    faults = []
    # The pull-up's voltages are below vdd, so its current into the pin falls as they rise.
    for key, rising in (("pulldown", True), ("pullup", False)):
        curve = curves[key]
        columns = {"typ": curve.i_typ, "min": curve.i_min, "max": curve.i_max}
        faults += [f"{key} {fault}" for fault in generate.monotonic_faults(curve.v, columns, rising)]
        faults += [f"{key} {name} reaches {np.max(np.abs(current)) * 1e3:.0f} mA" for name, current in columns.items()
                   if np.max(np.abs(current)) > generate.SWITCHED_LIMIT]
    return faults


def test_generated_switched_tables_are_monotonic_without_junctions(report):
    text = (ROOT / "ibis" / "raistep.ibs").read_text()
    faults = switched_faults(text)
    report(f"raistep.ibs: {len(faults)} faults in the pull-down and pull-up tables")
    assert faults == []


def test_switched_check_finds_a_turn_and_a_junction():
    text = (ROOT / "ibis" / "raistep.ibs").read_text()
    pulldown = text.index("[Pulldown]")
    row = re.compile(r"^(\s+1\.000\s+\S+\s+)(\S+)(.*)$", re.M).search(text, pulldown)
    turned = text[:row.start(2)] + "1.0e-3" + text[row.end(2):]
    assert switched_faults(turned) == ["pulldown min at 1.000 V"]

    pullup = text.index("[Pullup]")
    row = re.compile(r"^(\s+-1\.000\s+)(\S+)(.*)$", re.M).search(text, pullup)
    leaked = text[:row.start(2)] + "-2.5" + text[row.end(2):]
    assert switched_faults(leaked) == ["pullup typ at -0.950 V", "pullup typ reaches 2500 mA"]

    with pytest.raises(ValueError, match="does not parse"):
        switched_faults(text.replace("[Pulldown]", "[Pulldwn]"))


def test_c_comp_is_the_characterised_output_capacitance(report):
    status, contents = parse_ibis_file((ROOT / "ibis" / "raistep.ibs").read_text())
    assert status == "Success!", status
    c_comp = contents["models"][generate.MODEL].ccomp
    output = [characterise.read_parameters(ROOT / "ibis" / f"driver_{corner}.params")["output_ff"] * 1e-15
              for corner in generate.CORNERS]
    report(f"C_comp {', '.join(f'{value * 1e15:.2f}' for value in c_comp)} fF, output_ff "
           f"{', '.join(f'{value * 1e15:.2f}' for value in output)} fF (typ, min, max)")
    assert list(c_comp) == pytest.approx(output, rel=1e-9)


def test_c_comp_is_written_from_each_corner():
    axes = {"pulldown": generate.table_axis(generate.PULLDOWN_TABLE)}
    axes.update(dict.fromkeys(("pullup", "gnd_clamp", "power_clamp"), generate.table_axis(generate.CLAMP_TABLE)))
    grid = np.arange(0, 100e-12, generate.WAVE_STEP)
    edge = {"values": np.linspace(1.0, 1.2, grid.size), "ramp_v": 0.12, "ramp_s": 60e-12}
    corners = {name: {"vdd": VDD, "temp": 27, "output_ff": value, "edges": {"rising": edge, "falling": edge},
                      "tables": {key: np.zeros(axis.size) for key, axis in axes.items()}}
               for name, value in zip(generate.CORNERS, (251.234, 262.5, 240.001))}
    text = generate.ibs_text("banner", "schematic", corners, axes, grid)
    line = next(line for line in text.splitlines() if line.startswith("C_comp"))
    assert line.split()[1:] == ["251.234f", "262.5f", "240.001f"]
