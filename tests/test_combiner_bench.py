# Combiner bench on an ideal txout stand-in

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from raistep.corners import locked_corner, write_header
from raistep.spice import write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "combiner.sp"

VDD = 1.2
UNIT_CURRENT = 250e-6
SLICES = 32
POST_SLICES = 12
LOAD_OHMS = 50
UI = 500e-12
WORKERS = 2
LADDER_SECTIONS = 200
LADDER_OHMS = 50

# Ideal figures for 32 equal units
IDEAL_PE_DB = [20 * math.log10(1 / (1 - code / 16)) for code in range(13)]
IDEAL_SWING_MVPPD = 2 * SLICES * UNIT_CURRENT * (LOAD_OHMS / 2) * 1000

# The pads and far-end termination settle with 25 ohm x 0.2 pF, about 5 ps, so the first bit is flat
# long before its mid-bit sample, and the equal-unit run lands within 1e-3 dB of the ideal. 0.02 dB
# stays well inside the 0.06 dB that a post unit 1.6 % strong adds at code 12.
PE_TOLERANCE_DB = 0.02
SWING_TOLERANCE = 0.01

FIGURES = ["pe_max_db", "pe_step_max_db", "pe_step_min_db", "swing_mvppd"]


def standin(units=None, post_weight=1.0, crossed=True, swapped=False, dead=False, offset_current=0.0,
            delay=0.0):
    """Return an ideal txout subcircuit.

    The latches are left out, so m, mb, p and pb drive the slices directly. Each slice drives a
    voltage-controlled current source per output from one rail-to-rail input, units[slice] x 250 uA
    at full input, and post_weight scales the post pair of slices 0 to 11. offset_current is drawn
    from outn outside the slices. A delay above zero passes all four inputs through matched LC
    ladders of that delay, as a stand-in for a slow latch.
    """
    units = [1.0] * SLICES if units is None else units
    outp, outn = ("outn", "outp") if swapped else ("outp", "outn")
    post_into_outp, post_into_outn = ("p", "pb") if crossed else ("pb", "p")
    posts = " ".join(f"post{index}" for index in range(POST_SLICES))
    inputs = ["m", "mb", "p", "pb"]
    ports = [f"{name}_in" for name in inputs] if delay > 0 else inputs
    lines = [
        "* Ideal txout",
        f".subckt txout {' '.join(ports)} ck {posts} ibias outp outn vddlat vdd vss",
        "rbias ibias vss 7.5k",
        f"rloadp vdd outp {LOAD_OHMS}",
        f"rloadn vdd outn {LOAD_OHMS}",
        f"ioffset outn vss {offset_current}",
        ".model closehigh sw vt=0.6 vh=0.1 ron=1m roff=1e12",
        ".model closelow sw vt=-0.6 vh=0.1 ron=1m roff=1e12",
    ]

    # delay the inputs through buffered, terminated LC ladders
    # ngspice's lossless line crashed in 7 of 20 runs of this deck, always in a later code's
    # transient, so each line is a ladder of the same delay and impedance. 50 sections rang
    # enough to move code 0 by 0.045 dB, and 200 put the cut-off near 160 GHz at 0.8 UI.
    if delay > 0:
        inductance = LADDER_OHMS * delay / LADDER_SECTIONS
        capacitance = delay / (LADDER_OHMS * LADDER_SECTIONS)
        for name in inputs:
            lines.append(f"e{name} {name}_0 vss {name}_in vss 1")
            for section in range(LADDER_SECTIONS):
                end = name if section == LADDER_SECTIONS - 1 else f"{name}_{section + 1}"
                lines.append(f"l{name}{section} {name}_{section} {end} {inductance}")
                lines.append(f"c{name}{section} {end} vss {capacitance}")
            lines.append(f"r{name} {name} vss {LADDER_OHMS}")

    for slice_index in range(SLICES):
        gain = 0.0 if dead else units[slice_index] * UNIT_CURRENT / VDD
        if slice_index >= POST_SLICES:
            lines.append(f"gmainp{slice_index} {outp} vss mb vss {gain}")
            lines.append(f"gmainn{slice_index} {outn} vss m vss {gain}")
            continue

        # gate the main and post controls with the post select
        # A switch to vss holds each idle control at 0 V. A resistor there would load the deck's
        # inverters, and the few millivolts it costs them shift the unit currents by about 0.5 %.
        select = f"post{slice_index}"
        controls = [("mainp", "mb", False), ("mainn", "m", False),
                    ("postp", post_into_outp, True), ("postn", post_into_outn, True)]
        for name, source, on_post in controls:
            control = f"c{name}{slice_index}"
            if on_post:
                through, idle = f"{select} vss closehigh", f"vss {select} closelow"
            else:
                through, idle = f"vss {select} closelow", f"{select} vss closehigh"
            lines.append(f"s{name}{slice_index} {source} {control} {through}")
            lines.append(f"s{name}idle{slice_index} {control} vss {idle}")
        lines.append(f"gmainp{slice_index} {outp} vss cmainp{slice_index} vss {gain}")
        lines.append(f"gmainn{slice_index} {outn} vss cmainn{slice_index} vss {gain}")
        lines.append(f"gpostp{slice_index} {outp} vss cpostp{slice_index} vss {gain * post_weight}")
        lines.append(f"gpostn{slice_index} {outn} vss cpostn{slice_index} vss {gain * post_weight}")

    lines.append(".ends txout")
    return "\n".join(lines) + "\n"


def graded_units(steps_db):
    """Slice currents, in units, for which code k raises pre-emphasis by steps_db[k - 1].

    With T units in all and P_k of them on the post tap, pre-emphasis is 20 log10(T / (T - 2 P_k)),
    and slices 12 to 31 stay at one unit.
    """
    levels_db = np.concatenate([[0.0], np.cumsum(steps_db)])
    settled = 10 ** (-levels_db / 20)
    total = 2 * (SLICES - POST_SLICES) / (1 + settled[-1])
    post = total / 2 * (1 - settled)
    return list(np.diff(post)) + [1.0] * (SLICES - POST_SLICES)


def build(folder, corner="tt", seed=None, **options):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "standin.sp").write_text(standin(**options))
    write_spiceinit(folder)

    # place a corner header and the stand-in under the title
    # The clock buffer, the input inverters, txpad and the far-end rppd need the kit models. A seed
    # loads the mismatch sections of the MOS, resistor and capacitor libraries, as signoff's samples do.
    header = folder / "header.spice"
    write_header(header, **locked_corner(corner))
    if seed is not None:
        text = re.sub(r"^(\.lib .*corner(?:MOSlv|RES|CAP)\.lib \w+)$", r"\1_mismatch", header.read_text(),
                      flags=re.MULTILINE)
        assert text.count("_mismatch") == 3, text
        header.write_text(text + f".option seed={seed}\n")
    title, deck = DECK.read_text().split("\n", 1)
    deck = f"{title}\n.include header.spice\n.include standin.sp\n{deck}"

    # point the cell includes at the project
    replacements = {f"circuits/{cell}.sp": str(ROOT / "circuits" / f"{cell}.sp") for cell in ("clkbuf", "txpad")}
    for old, new in replacements.items():
        pattern = rf"^\.include\s+{re.escape(old)}\s*$"
        assert len(re.findall(pattern, deck, re.MULTILINE | re.IGNORECASE)) == 1, f"no single .include of {old}"
        deck = re.sub(pattern, f".include {new}", deck, flags=re.MULTILINE | re.IGNORECASE)
    (folder / "combiner.sp").write_text(deck)


class Run:
    def __init__(self, name, result):
        self.name = name
        self.returncode = result.returncode
        self.output = result.stdout + result.stderr
        self.figures = {key: float(value) for key, value in
                        re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}
        self.pe_db = {int(code): float(value) for code, value in
                      re.findall(r"^code (\d+): pre-emphasis ([-+0-9.eE]+) dB", result.stdout, re.MULTILINE)}
        self.errors = re.findall(r"^error: .*$", result.stdout, re.MULTILINE)


def simulate(tmp_path, report, cases):
    """Run one bench copy for each case, two at a time, and return the runs by name."""
    for name, options in cases.items():
        build(tmp_path / name, **options)

    def run_case(name):
        report(f"{name}: running ngspice")
        result = subprocess.run(["ngspice", "-b", "combiner.sp"], cwd=tmp_path / name,
                                capture_output=True, text=True)
        (tmp_path / name / "combiner.log").write_text(result.stdout + result.stderr)
        run = Run(name, result)
        shown = ", ".join(f"{key} {run.figures[key]:.4g}" for key in FIGURES if key in run.figures)
        report(f"{name}: exit {run.returncode}; {shown or 'no figures'}; {' '.join(run.errors)}")
        return run

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(cases, pool.map(run_case, cases)))


def assert_complete(run):
    assert run.returncode == 0, run.output[-3000:]
    assert not run.errors, run.errors
    missing = [key for key in FIGURES if key not in run.figures]
    assert not missing, f"{run.name}: figures missing {missing}"
    assert sorted(run.pe_db) == list(range(13)), f"{run.name}: codes {sorted(run.pe_db)}"


def assert_stopped(run):
    assert run.returncode != 0, f"{run.name}: the deck finished with {run.figures}"
    assert not set(FIGURES) & set(run.figures), f"{run.name}: figures printed {run.figures}"
    assert run.errors, run.output[-3000:]


def test_equal_units_give_ideal_figures(tmp_path, report):
    run = simulate(tmp_path, report, {"ideal": {}})["ideal"]
    assert_complete(run)

    # compare every code with 20 log10(1 / (1 - k/16))
    for code, expected in enumerate(IDEAL_PE_DB):
        assert run.pe_db[code] == pytest.approx(expected, abs=PE_TOLERANCE_DB), f"code {code}"
    figures = run.figures
    assert figures["pe_max_db"] == pytest.approx(IDEAL_PE_DB[12], abs=PE_TOLERANCE_DB)
    assert figures["pe_step_max_db"] == pytest.approx(IDEAL_PE_DB[12] - IDEAL_PE_DB[11], abs=PE_TOLERANCE_DB)
    assert figures["pe_step_min_db"] == pytest.approx(IDEAL_PE_DB[1], abs=PE_TOLERANCE_DB)
    assert figures["swing_mvppd"] == pytest.approx(IDEAL_SWING_MVPPD, rel=SWING_TOLERANCE)
    assert figures["far_leg_ohms"] == pytest.approx(LOAD_OHMS, rel=0.01)


def test_offset_output_averages_both_edges(tmp_path, report):
    offset_current = 1e-3
    run = simulate(tmp_path, report, {"offset": {"offset_current": offset_current}})["offset"]
    assert_complete(run)

    # shift vd by 25 mV, so the rising run grows and the falling run shrinks
    offset = offset_current * LOAD_OHMS / 2
    first = IDEAL_SWING_MVPPD / 2 / 1000
    for code in range(13):
        settled = first * (1 - code / 16)
        expected = (10 * math.log10((first + offset) / (settled + offset))
                    + 10 * math.log10((first - offset) / (settled - offset)))
        assert run.pe_db[code] == pytest.approx(expected, abs=PE_TOLERANCE_DB), f"code {code}"
    assert run.figures["swing_mvppd"] == pytest.approx(IDEAL_SWING_MVPPD, rel=SWING_TOLERANCE)


def test_largest_and_smallest_step_in_both_orders(tmp_path, report):
    # place a 1.6 dB and a 0.4 dB step at codes 3 and 11, then swap them
    flat = [0.8] * 12
    strong_low = list(flat)
    strong_low[2], strong_low[10] = 1.6, 0.4
    strong_high = list(flat)
    strong_high[2], strong_high[10] = 0.4, 1.6
    cases = {"strong_code3": strong_low, "strong_code11": strong_high}
    runs = simulate(tmp_path, report, {name: {"units": graded_units(steps)} for name, steps in cases.items()})

    for name, steps in cases.items():
        run = runs[name]
        assert_complete(run)
        levels_db = np.concatenate([[0.0], np.cumsum(steps)])
        for code, expected in enumerate(levels_db):
            assert run.pe_db[code] == pytest.approx(expected, abs=PE_TOLERANCE_DB), f"{name} code {code}"
        assert run.figures["pe_max_db"] == pytest.approx(levels_db[-1], abs=PE_TOLERANCE_DB)
        assert run.figures["pe_step_max_db"] == pytest.approx(1.6, abs=PE_TOLERANCE_DB)
        assert run.figures["pe_step_min_db"] == pytest.approx(0.4, abs=PE_TOLERANCE_DB)


def test_half_units_halve_swing_and_keep_emphasis(tmp_path, report):
    run = simulate(tmp_path, report, {"half_units": {"units": [0.5] * SLICES}})["half_units"]
    assert_complete(run)
    assert run.figures["swing_mvppd"] == pytest.approx(IDEAL_SWING_MVPPD / 2, rel=SWING_TOLERANCE)
    assert run.figures["pe_max_db"] == pytest.approx(IDEAL_PE_DB[12], abs=PE_TOLERANCE_DB)


def test_post_pair_not_crossed_reverses_emphasis(tmp_path, report):
    run = simulate(tmp_path, report, {"uncrossed": {"crossed": False}})["uncrossed"]
    assert_complete(run)

    # the post tap now adds to the main tap one bit late, so the first bit is the small one
    assert run.figures["pe_max_db"] == pytest.approx(-IDEAL_PE_DB[12], abs=PE_TOLERANCE_DB)
    assert run.figures["pe_step_max_db"] == pytest.approx(-IDEAL_PE_DB[1], abs=PE_TOLERANCE_DB)
    assert run.figures["pe_step_min_db"] == pytest.approx(IDEAL_PE_DB[11] - IDEAL_PE_DB[12], abs=PE_TOLERANCE_DB)


def test_far_end_holds_50_ohm_in_mismatch_samples(tmp_path, report):
    # Copies with rppd mismatch of their own missed 50 ohm by up to 0.52 ohm at slow.
    seeds = [1, 2, 6]
    runs = simulate(tmp_path, report, {f"slow_seed{seed}": {"corner": "slow", "seed": seed} for seed in seeds})
    for run in runs.values():
        assert_complete(run)
        assert run.figures["far_leg_ohms"] == pytest.approx(LOAD_OHMS, abs=0.01), run.name
        assert run.figures["pe_max_db"] == pytest.approx(IDEAL_PE_DB[12], abs=PE_TOLERANCE_DB), run.name


def test_late_crossing_is_still_sampled(tmp_path, report):
    # A 0.8 UI delay puts the code 0 crossings near the end of their one-UI window, so the last
    # sample of the falling run lies within 0.2 UI of the end of the first run.
    run = simulate(tmp_path, report, {"late": {"delay": 0.8 * UI}})["late"]
    assert_complete(run)
    for code, expected in enumerate(IDEAL_PE_DB):
        assert run.pe_db[code] == pytest.approx(expected, abs=PE_TOLERANCE_DB), f"code {code}"
    assert run.figures["swing_mvppd"] == pytest.approx(IDEAL_SWING_MVPPD, rel=SWING_TOLERANCE)


def test_crossing_beyond_one_ui_stops_deck(tmp_path, report):
    run = simulate(tmp_path, report, {"too_late": {"delay": 1.2 * UI}})["too_late"]
    assert_stopped(run)
    assert any("crossing" in error for error in run.errors), run.errors


def test_doubled_post_weight_stops_deck(tmp_path, report):
    # At code 11 the post tap outweighs the main tap and the settled level changes sign.
    run = simulate(tmp_path, report, {"post_doubled": {"post_weight": 2.0}})["post_doubled"]
    assert_stopped(run)
    assert any("wrong sign" in error for error in run.errors), run.errors


def test_swapped_outputs_stop_deck(tmp_path, report):
    run = simulate(tmp_path, report, {"swapped": {"swapped": True}})["swapped"]
    assert_stopped(run)
    assert any("crossing" in error for error in run.errors), run.errors


def test_dead_output_stops_deck(tmp_path, report):
    run = simulate(tmp_path, report, {"dead": {"dead": True}})["dead"]
    assert_stopped(run)
