# Driver characterisation tests

import threading
import time
from pathlib import Path

import numpy as np
import pytest

from raistep import characterise as chz
from raistep import corners

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["clkbuf", "delay_array", "etspc_latch", "etspc_resync", "combiner", "txout", "txpad"]

# 32 units of 250 uA give differential amplitudes of 0.125 mA a unit
UNIT_MA = 0.125
IDEAL_MAIN_MA = np.array([(32 - code) * UNIT_MA for code in range(13)])
IDEAL_POST_MA = np.array([code * UNIT_MA for code in range(13)])


def nominal_parameters():
    grid = np.arange(0, 401, 2.0)
    return {
        "corner": "tt",
        "vdd_v": 1.2,
        "temp_c": 27,
        "unit_interval_ps": 500,
        "load_ohms": 50.0,
        "termination_ohms": 50.0,
        "output_ff": 1000.0,
        "far_pad_ff": 200.0,
        "main_ma": IDEAL_MAIN_MA,
        "post_ma": IDEAL_POST_MA,
        "step_ps": grid,
        "step": 1 - np.exp(-grid / 30.0),
        "pad_delay_main_rise_ps": 138.5,
        "pad_delay_main_fall_ps": 138.0,
        "pad_delay_post_rise_ps": 131.25,
        "pad_delay_post_fall_ps": 131.0,
        "resync_delay_main_rise_ps": 52.25,
        "resync_delay_main_fall_ps": 52.5,
        "resync_delay_post_rise_ps": 51.75,
        "resync_delay_post_fall_ps": 52.0,
    }


def written(tmp_path, parameters=None):
    parameters = nominal_parameters() if parameters is None else parameters
    parameters["step"] = parameters["step"] / parameters["step"][-1]
    return chz.write_parameters(tmp_path / "driver.params", parameters)


def edited(tmp_path, old, new):
    path = written(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# Parameter file

def test_round_trip(tmp_path, report):
    report("write and read back a parameter file")
    path = written(tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0] == "# Raistep driver parameters, written by raistep.characterise at tt"
    values = chz.read_parameters(path)
    assert values["corner"] == "tt"
    assert values["termination_ohms"] == 50.0
    assert np.allclose(values["main_ma"], IDEAL_MAIN_MA)
    assert np.allclose(values["post_ma"], IDEAL_POST_MA)
    assert values["pad_delay_main_fall_ps"] == 138.0
    assert values["resync_delay_post_rise_ps"] == 51.75
    assert values["output_ff"] == 1000.0
    keys = [line.split(" = ")[0] for line in lines[1:]]
    assert keys == [key for key, _, _ in chz.PARAMETERS]
    assert values["step_ps"].size == values["step"].size == 201


@pytest.mark.parametrize("old, new, message", [
    ("termination_ohms = 50", "termination_ohms = 5O", "termination_ohms"),
    ("far_pad_ff = 200\n", "", "far_pad_ff"),
    ("output_ff = 1000\n", "output_ff = 1000\nbond_ff = 3\n", "unknown key 'bond_ff'"),
    ("output_ff = 1000\n", "near_pad_ff = 260\n", "key 'near_pad_ff' is from the old format"),
    ("pad_delay_post_fall_ps = 131\n", "skew_post_fall_ps = -3\n", "key 'skew_post_fall_ps' is from the old format"),
    ("pad_delay_main_rise_ps = 138.5\n", "", "key 'pad_delay_main_rise_ps' is missing"),
    ("load_ohms = 50\n", "load_ohms = 50\nload_ohms = 50\n", "repeats"),
    ("main_ma = 4 ", "main_ma = ", "main_ma"),
    ("step_ps = 0 2 ", "step_ps = 0 ", "step"),
    ("post_ma = 0 0.125", "post_ma = 0.125 0.125", "post_ma"),
    ("resync_delay_post_rise_ps = 51.75", "resync_delay_post_rise_ps", "resync_delay_post_rise_ps"),
    ("vdd_v = 1.2", "vdd_v = nan", "vdd_v"),
])
def test_reader_refuses(tmp_path, report, old, new, message):
    report(f"the reader refuses {new.strip()[:30]!r}")
    path = edited(tmp_path, old, new)
    with pytest.raises(ValueError, match=message):
        chz.read_parameters(path)


def test_reader_names_the_line(tmp_path, report):
    report("a bad value is reported with its line")
    path = edited(tmp_path, "load_ohms = 50", "load_ohms = fifty")
    with pytest.raises(ValueError, match=r"driver\.params:6: key 'load_ohms'"):
        chz.read_parameters(path)


def test_writer_refuses_a_bad_step(tmp_path, report):
    report("the writer refuses a step that does not end at 1 or is spaced wider than 2 ps")
    parameters = nominal_parameters()
    parameters["step"] = parameters["step"] * 0.9
    with pytest.raises(ValueError, match="step"):
        chz.write_parameters(tmp_path / "bad.params", parameters)
    parameters = nominal_parameters()
    parameters["step_ps"] = np.arange(0, 401, 4.0)
    parameters["step"] = 1 - np.exp(-parameters["step_ps"] / 30.0)
    with pytest.raises(ValueError, match="step_ps"):
        chz.write_parameters(tmp_path / "bad.params", parameters)

    # a lead ahead of the crossing is kept, a grid that starts late or misses 0 is not
    for start, accepted in ((-500, True), (2, False), (-501, False)):
        parameters = nominal_parameters()
        parameters["step_ps"] = np.arange(start, 801, 2.0)
        parameters["step"] = np.clip(1 - np.exp(-(parameters["step_ps"] - start) / 30.0), 0, 1)
        parameters["step"] = parameters["step"] / parameters["step"][-1]
        if accepted:
            values = chz.read_parameters(chz.write_parameters(tmp_path / "lead.params", parameters))
            assert values["step_ps"][0] == -500
        else:
            with pytest.raises(ValueError, match="step_ps"):
                chz.write_parameters(tmp_path / "bad.params", parameters)


# Level arithmetic

def ideal_levels(r_dc, main, post, offset=0.0):
    return r_dc * (main - post) + offset, r_dc * (main + post) + offset, -r_dc * (main - post) + offset, \
        -r_dc * (main + post) + offset


def test_dc_load():
    assert chz.dc_load_ohms(50, 50) == pytest.approx(50)
    assert chz.dc_load_ohms(60, 40) == pytest.approx(48)
    assert chz.dc_load_ohms(40, 60) == pytest.approx(48)


def test_levels_give_tap_currents(report):
    report("known levels give the tap amplitudes, with an offset averaged out")
    r_dc = 50.0
    main, post = IDEAL_MAIN_MA * 1e-3, IDEAL_POST_MA * 1e-3
    found_main, found_post = chz.tap_currents(*ideal_levels(r_dc, main, post, offset=3e-3), r_dc)
    assert np.allclose(found_main, main, rtol=1e-9)
    assert np.allclose(found_post, post, atol=1e-12)

    # Unequal taps in both orders
    a, b = 3.2e-3, 0.9e-3
    found = chz.tap_currents(*ideal_levels(r_dc, np.array([a]), np.array([b])), r_dc)
    assert (found[0][0], found[1][0]) == pytest.approx((a, b))
    found = chz.tap_currents(*ideal_levels(r_dc, np.array([b + a]), np.array([a])), r_dc)
    assert (found[0][0], found[1][0]) == pytest.approx((a + b, a))


def test_swapped_levels_fail(report):
    report("a post tap of the wrong sign or an inverted output fails")
    r_dc = 50.0
    main, post = IDEAL_MAIN_MA * 1e-3, IDEAL_POST_MA * 1e-3
    v11, v10, v00, v01 = ideal_levels(r_dc, main, post)
    # A post tap of the wrong sign is kept, negative, for the model to show
    found_main, found_post = chz.tap_currents(v10, v11, v01, v00, r_dc)
    assert np.allclose(found_main, main, rtol=1e-9)
    assert np.allclose(found_post, -post, atol=1e-12)
    with pytest.raises(ValueError, match="wrong sign"):
        chz.tap_currents(v00, v01, v11, v10, r_dc)
    with pytest.raises(ValueError):
        chz.tap_currents(v11, v10[:-1], v00, v01, r_dc)


# Step helpers

def test_step_checks(report):
    report("rise time of a known ramp, and steps that overshoot or fall back")
    grid = np.arange(0, 401) * 1e-12
    ramp = np.clip(grid / 100e-12, 0, 1)
    assert chz.rise_time(grid, ramp) == pytest.approx(60e-12, abs=1e-15)
    chz.check_step(ramp)
    with pytest.raises(ValueError, match="not monotone"):
        chz.check_step(np.where(grid > 150e-12, ramp - 0.1, ramp) / 1.0)
    with pytest.raises(ValueError, match="ends at"):
        chz.check_step(ramp * 0.97)


def test_normalised_step_of_a_known_edge(report):
    report("an exponential edge cut from a waveform starts at 0 one UI ahead, crosses half at 0 and ends at 1")
    t = np.arange(0, 6e-9, 1e-12)
    crossing_start = 2e-9
    tau = 30e-12
    v = np.where(t < crossing_start, -0.2, 0.2 - 0.4 * np.exp(-(t - crossing_start) / tau))
    crossing = crossing_start + tau * np.log(2)
    grid, step = chz.normalised_step(t, v, crossing, 500e-12, 5, 1e-12, 500e-12, 800e-12)
    assert grid[0] == pytest.approx(-500e-12, abs=1e-18)
    assert grid[-1] == pytest.approx(800e-12, abs=1e-18)
    assert step[0] == 0
    assert step[-1] == pytest.approx(1, abs=1e-3)
    assert np.interp(0.0, grid, step) == pytest.approx(0.5, abs=1e-3)
    assert np.max(np.abs(step[grid < -30e-12])) < 1e-9
    expected = tau * np.log(0.8 / 0.2)
    assert chz.rise_time(grid, step) == pytest.approx(expected, rel=0.03)
    chz.check_step(step)


def precursor_edge(t, crossing, depth, centre, width=30e-12):
    """A 60 ps ramp from -0.2 V to 0.2 V through 0 V at crossing, with a Gaussian dip of depth
    (of the swing) centred at centre."""
    ramp = 0.4 * np.clip((t - crossing) / 60e-12 + 0.5, 0, 1) - 0.2
    return ramp - 0.4 * depth * np.exp(-0.5 * ((t - centre) / width) ** 2)


def test_step_keeps_its_precursor(report):
    report("a 3 % dip 120 ps ahead of the crossing stays in the step, one 600 ps ahead fails the settle check")
    t = np.arange(0, 6e-9, 1e-12)
    crossing = 2e-9
    v = precursor_edge(t, crossing, 0.03, crossing - 120e-12)
    grid, step = chz.normalised_step(t, v, crossing, 500e-12, 5, 1e-12, 500e-12, 800e-12)
    lowest = int(np.argmin(step))
    report(f"step low point {step[lowest]:.4f} at {grid[lowest] * 1e12:.0f} ps")
    assert step[lowest] == pytest.approx(-0.03, abs=1e-3)
    assert grid[lowest] == pytest.approx(-120e-12, abs=2e-12)
    chz.check_step(step)

    # the same dip before the step starts
    early = precursor_edge(t, crossing, 0.03, crossing - 600e-12)
    with pytest.raises(ValueError, match="has not settled"):
        chz.normalised_step(t, early, crossing, 500e-12, 5, 1e-12, 500e-12, 800e-12)
    faint = precursor_edge(t, crossing, 0.003, crossing - 600e-12)
    chz.normalised_step(t, faint, crossing, 500e-12, 5, 1e-12, 500e-12, 800e-12)

    # a waveform that starts inside the settle window
    with pytest.raises(ValueError, match="does not cover"):
        chz.normalised_step(t[t > crossing - 1.1e-9], v[t > crossing - 1.1e-9], crossing, 500e-12, 5, 1e-12,
                            500e-12, 800e-12)


def test_check_step_judges_the_edge_after_its_precursor(report):
    report("a 5 % dip ahead of the edge passes, the same dip after the edge's top fails")
    grid = np.arange(-500, 801) * 1e-12
    ramp = np.clip(grid / 100e-12 + 0.5, 0, 1)
    dip = 0.05 * np.exp(-0.5 * ((grid + 150e-12) / 30e-12) ** 2)
    chz.check_step(ramp - dip)
    late = 0.05 * np.exp(-0.5 * ((grid - 300e-12) / 30e-12) ** 2)
    with pytest.raises(ValueError, match="not monotone"):
        chz.check_step(ramp - late)
    with pytest.raises(ValueError, match="half its swing"):
        chz.check_step(ramp * 0.4)
    with pytest.raises(ValueError, match="below"):
        chz.check_step(np.full(grid.size, 1.0))


def rc_response(t, current, resistance, capacitance):
    """Voltage of a current into R parallel C, integrated exactly for a current linear between samples."""
    tau = resistance * capacitance
    v = np.zeros_like(current)
    for index in range(1, t.size):
        h = t[index] - t[index - 1]
        decay = np.exp(-h / tau)
        slope = (current[index] - current[index - 1]) / h
        v[index] = (v[index - 1] * decay + resistance * current[index - 1] * (1 - decay)
                    + resistance * slope * (h - tau * (1 - decay)))
    return v


def test_current_step_through_a_known_rc(report):
    report("a 60 ps current step through 50 ohm and 500 fF is recovered, and twice the capacitance shows")
    t = np.arange(0, 2e-9, 1e-12)
    current = 8e-3 * np.clip((t - 0.5e-9) / 100e-12, 0, 1)
    resistance, capacitance = 50.0, 500e-15
    v = rc_response(t, current, resistance, capacitance)
    tau = resistance * capacitance
    recovered = chz.output_current(t, v, tau) / resistance
    error = np.max(np.abs(recovered - current)) / 8e-3
    doubled = np.max(np.abs(chz.output_current(t, v, 2 * tau) / resistance - current)) / 8e-3
    report(f"largest error {error:.2%} of the step with tau = RC, {doubled:.2%} with 2 RC")
    assert error < 0.005
    assert doubled > 0.1
    assert chz.rise_time(t, recovered / 8e-3) == pytest.approx(60e-12, abs=0.5e-12)
    assert chz.rise_time(t, v / v[-1]) > 63e-12
    with pytest.raises(ValueError):
        chz.output_current(t, v, float("nan"))


# One characterisation with the kit

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterise")
    header = corners.write_header(folder / "header.spice", process="tt", temp=27, vdd=1.2)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    print("\n    characterising the driver at tt with the kit, about two minutes", flush=True)
    began = time.monotonic()
    # One deck at a time, because pytest runs beside the sign-off, which holds every core.
    path = chz.characterise(folder / "run", header, netlist, 1.2, "tt", 27, workers=1,
                            report=lambda message: print(f"    {message}", flush=True))
    print(f"    characterised in {time.monotonic() - began:.0f} s", flush=True)
    return chz.read_parameters(path)


def test_typical_levels(typical, report):
    report(f"main {np.round(typical['main_ma'], 3)} mA, post {np.round(typical['post_ma'], 3)} mA")
    assert np.allclose(typical["main_ma"], IDEAL_MAIN_MA, rtol=0.1)
    assert typical["post_ma"][0] == 0
    assert np.allclose(typical["post_ma"][1:], IDEAL_POST_MA[1:], rtol=0.1)
    assert typical["load_ohms"] == pytest.approx(50, rel=0.1)
    assert typical["termination_ohms"] == pytest.approx(50, rel=0.01)
    assert 700 < typical["output_ff"] < 1300
    assert typical["far_pad_ff"] == pytest.approx(200, rel=0.1)


def test_typical_step_and_delays(typical, report):
    grid = typical["step_ps"] * 1e-12
    rise = chz.rise_time(grid, typical["step"])
    report(f"20-80 % current step {rise * 1e12:.1f} ps, output_ff {typical['output_ff']:.1f} fF, delays "
           + ", ".join(f"{key} {typical[key]:.2f}" for key in chz.DELAY_KEYS))
    lowest = int(np.argmin(typical["step"]))
    report(f"the step starts at {grid[0] * 1e12:.0f} ps, crosses {np.interp(0, grid, typical['step']):.3f} at 0 "
           f"and dips to {typical['step'][lowest]:.4f} at {grid[lowest] * 1e12:.0f} ps")
    assert 15e-12 < rise < 80e-12
    assert grid[0] == pytest.approx(-chz.STEP_LEAD_UI * chz.UI, abs=1e-15)
    assert grid[-1] >= 300e-12
    assert 0.4 < np.interp(0, grid, typical["step"]) < 0.6
    for stream in ("main", "post"):
        for direction in ("rise", "fall"):
            pad = typical[f"pad_delay_{stream}_{direction}_ps"]
            resync = typical[f"resync_delay_{stream}_{direction}_ps"]
            assert 20 < resync < pad < 300
    main = (typical["pad_delay_main_rise_ps"] + typical["pad_delay_main_fall_ps"]) / 2
    assert all(abs(typical[f"pad_delay_{stream}_{direction}_ps"] - main) < 20
               for stream in ("main", "post") for direction in ("rise", "fall"))


def run_counted(tmp_path, monkeypatch, signoff_dir):
    """Run characterise on stand-in decks and return the most that ran at once and the far-end length used."""
    lock = threading.Lock()
    running, peak, lengths = [], [0], []

    def fake_run(deck, run_dir):
        with lock:
            running.append(deck)
            peak[0] = max(peak[0], len(running))
        time.sleep(0.2)
        with lock:
            running.remove(deck)
        return ""

    def fake_decks(run_dir, header, netlist, vdd, far_length, ui):
        lengths.append(far_length)
        return [tmp_path / f"{name}.sp" for name in ("timing", "step", "levels", "passive", "output")]

    monkeypatch.setattr(chz, "run_ngspice", fake_run)
    monkeypatch.setattr(chz, "all_decks", fake_decks)
    monkeypatch.setattr(chz, "read_runs", lambda *args: ({"output_ff": 1000.0}, None, None, {}))
    monkeypatch.setattr(chz, "write_parameters", lambda out, parameters: out)
    monkeypatch.setattr(chz, "write_spiceinit", lambda folder: None)
    if signoff_dir:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    else:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    lines = []
    chz.characterise(tmp_path / "characterise", tmp_path / "header.spice", tmp_path / "cells.spice", 1.2,
                              "tt", temp=27, report=lines.append, far_leg=(2.0404e-6, 49.999))
    print("\n".join(lines), flush=True)
    return peak[0], lengths, lines


def test_decks_one_at_a_time_under_signoff(tmp_path, monkeypatch):
    peak, lengths, lines = run_counted(tmp_path, monkeypatch, signoff_dir=True)
    assert peak == 1
    assert lengths == [2.0404e-6]
    assert sum("started" in line for line in lines) == 5 and sum(" done" in line for line in lines) == 5


def test_decks_side_by_side_outside_signoff(tmp_path, monkeypatch):
    peak, lengths, lines = run_counted(tmp_path, monkeypatch, signoff_dir=False)
    assert peak == 3
    assert lengths == [2.0404e-6]


def write_levels(path, order):
    """A levels.txt whose differential level names its input case and code, rows in the given order."""
    rows = []
    for sweep, (case, code) in enumerate(order):
        dm, dp = chz.LEVEL_CASES[case]
        level = (1 if case in (0, 1) else -1) * (0.1 + 0.01 * code + 0.001 * case)
        rows.append([sweep, 1.0 + level / 2, 1.0 - level / 2, 1.2 * dm, 1.2 * dp,
                     1.2 * (code > 0), 1.2 * (code > 11)])
    header = " v-sweep v(outp) v(outn) v(xdut.dm) v(xdut.dp) v(post0) v(post11)\n"
    path.write_text(header + "".join(" " + " ".join(f"{value: .8e}" for value in row) + "\n" for row in rows))


def test_levels_read_case_by_case(tmp_path):
    cases = range(len(chz.LEVEL_CASES))
    write_levels(tmp_path / "levels.txt", [(case, code) for case in cases for code in range(chz.CODES)])
    levels = chz.read_levels(tmp_path)
    for case, inputs in enumerate(chz.LEVEL_CASES):
        sign = 1 if case in (0, 1) else -1
        expected = sign * (0.1 + 0.01 * np.arange(chz.CODES) + 0.001 * case)
        assert np.allclose(levels[inputs], expected, atol=1e-9), inputs


def test_levels_in_the_old_order_fail(tmp_path):
    cases = range(len(chz.LEVEL_CASES))
    write_levels(tmp_path / "levels.txt", [(case, code) for code in range(chz.CODES) for case in cases])
    with pytest.raises(ValueError, match="do not read"):
        chz.read_levels(tmp_path)

