# Lane bench on an ideal driver

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from raistep.corners import write_header

ROOT = Path(__file__).resolve().parent.parent

# Ideal tap currents: 32 x 250 uA from 1.2 V at 2 Gb/s, and the stand-in's other supplies:
# 1.2 V across 6 kohm on the clock domain and 4 kohm on the serializer, and the 100 uA reference
IDEAL_DRIVER_PJ = 32 * 250e-6 * 1.2 / 2e9 * 1e12
IDEAL_CLOCK_PJ = 1.2 ** 2 / 6e3 / 2e9 * 1e12
IDEAL_SERIALIZER_PJ = 1.2 ** 2 / 4e3 / 2e9 * 1e12
IDEAL_BIAS_PJ = 100e-6 * 1.2 / 2e9 * 1e12
IDEAL_ENERGY_PJ = IDEAL_DRIVER_PJ + IDEAL_CLOCK_PJ + IDEAL_SERIALIZER_PJ + IDEAL_BIAS_PJ


def run_bench(folder, *arguments, **settings):
    header = write_header(folder / "header.spice", process="tt", temp=27, vdd=1.2)
    netlist = folder / "cells.spice"
    netlist.write_text((ROOT / "circuits" / "txpad.sp").read_text())
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("SIGNOFF_PATTERN", "SIGNOFF_BITS")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt", OPENBLAS_NUM_THREADS="1",
                       **{f"SIGNOFF_{name.upper()}": value for name, value in settings.items()})
    print(f"running the lane bench with {' '.join(arguments)}", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), *arguments],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)}
    return result, figures


def test_known_latency_and_open_eye(tmp_path):
    result, figures = run_bench(tmp_path, "--ideal", "7.3", "--code", "10")
    assert result.returncode == 0, result.stdout + result.stderr
    print(figures)

    # The crossing lags the current step by half its ramp.
    expected = 7.3 + 40e-12 / 0.6 / 2 / 500e-12
    assert figures["latency_ui"] == pytest.approx(expected, abs=0.03)
    assert figures["errors"] == 0
    assert figures["bits"] >= 127
    assert 80 < figures["eye_height_mv"] < 120
    assert 0.8 < figures["eye_width_ui"] < 1.0
    assert figures["dj_ui"] == pytest.approx(1 - figures["eye_width_ui"], abs=1e-6)
    assert figures["energy_pj_per_bit"] == pytest.approx(IDEAL_ENERGY_PJ, rel=0.02)
    assert figures["energy_driver_pj_per_bit"] == pytest.approx(IDEAL_DRIVER_PJ, rel=0.02)
    assert figures["energy_clock_pj_per_bit"] == pytest.approx(IDEAL_CLOCK_PJ, rel=0.01)
    assert figures["energy_serializer_pj_per_bit"] == pytest.approx(IDEAL_SERIALIZER_PJ, rel=0.01)
    assert figures["energy_bias_pj_per_bit"] == pytest.approx(IDEAL_BIAS_PJ, rel=0.01)


def test_shorter_latency_and_no_preemphasis(tmp_path):
    result, figures = run_bench(tmp_path, "--ideal", "4.6", "--code", "0")
    assert result.returncode == 0, result.stdout + result.stderr
    print(figures)
    expected = 4.6 + 40e-12 / 0.6 / 2 / 500e-12
    assert figures["latency_ui"] == pytest.approx(expected, abs=0.03)

    # Code 0 leaves the 14 dB line's eye far smaller than code 10 does
    assert figures["eye_height_mv"] < 40


def test_latency_beyond_limit_fails(tmp_path):
    result, figures = run_bench(tmp_path, "--ideal", "12.8", "--code", "10")
    assert result.returncode != 0
    assert "latency_ui" not in figures


def test_faster_rate_scales_latency_and_energy(tmp_path):
    result, figures = run_bench(tmp_path, "--ideal", "7.3", "--code", "10", "--bit-rate", "2.5e9")
    assert result.returncode == 0, result.stdout + result.stderr
    print(figures)

    # 400 ps bits, so the same latency in UI and 0.8 of the energy per bit
    expected = 7.3 + 40e-12 / 0.6 / 2 / 400e-12
    assert figures["latency_ui"] == pytest.approx(expected, abs=0.03)
    assert figures["errors"] == 0
    assert figures["bits"] >= 127
    assert figures["energy_pj_per_bit"] == pytest.approx(IDEAL_ENERGY_PJ * 0.8, rel=0.02)


@pytest.mark.parametrize("arguments, settings, pattern, least", [
    (["--pattern", "prbs31", "--bits", "300"], {}, "prbs31", 300),
    ([], {"pattern": "15.0", "bits": "260.0"}, "prbs15", 260),
])
def test_longer_patterns_and_runs(tmp_path, arguments, settings, pattern, least):
    result, figures = run_bench(tmp_path, "--ideal", "7.3", "--code", "10", *arguments, **settings)
    assert result.returncode == 0, result.stdout + result.stderr
    print(figures)
    assert f"sending {pattern.upper()}" in result.stdout
    assert figures["errors"] == 0
    assert least <= figures["bits"] < least + 40
    expected = 7.3 + 40e-12 / 0.6 / 2 / 500e-12
    assert figures["latency_ui"] == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("settings, words", [
    ({"pattern": "16"}, "SIGNOFF_PATTERN='16'"),
    ({"pattern": "prbs15"}, "SIGNOFF_PATTERN='prbs15'"),
    ({"bits": "12.5"}, "SIGNOFF_BITS='12.5'"),
])
def test_garbled_settings_fail(tmp_path, settings, words):
    result, figures = run_bench(tmp_path, "--ideal", "7.3", "--code", "10", **settings)
    assert result.returncode != 0
    assert words in result.stderr
    assert not figures


def test_phases_scale_with_rate():
    sys.path.insert(0, str(ROOT / "benches"))
    import lane

    timing = lane.TIMING.at_rate(2.5e9)
    assert timing.ui == pytest.approx(400e-12)
    for name in ("ck500_delay", "ck1g_delay", "ck2g_delay", "launch_early", "launch_late"):
        assert getattr(timing, name) == pytest.approx(0.8 * getattr(lane.TIMING, name))
    assert timing.fast_edge == lane.TIMING.fast_edge
    assert lane.TIMING.at_rate(2e9) == lane.TIMING


def test_netlist_source_names_extracted_cells(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import lane

    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench lane\n* txout, extracted by the project\n* txout\n"
                       ".subckt txout a b\n.ends\n* txpad\n.subckt txpad pad vdd vss\n.ends\n")
    assert lane.netlist_source(netlist) == "schematic, txout extracted"
    netlist.write_text("* The cells of bench lane\n* txpad\n.subckt txpad pad vdd vss\n.ends\n")
    assert lane.netlist_source(netlist) == "schematic"
    with pytest.raises(FileNotFoundError):
        lane.netlist_source(tmp_path / "missing.spice")


def test_post_lines_tie_to_a_driven_rail(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import lane

    deck = lane.write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", [],
                           tmp_path / "channel.sp", [0x5a, 0xa5], 12, 20e-9, lane.TIMING, 1.2, 2.04e-6).read_text()
    driven = {line.split()[1] for line in deck.splitlines() if re.match(r"^v\w+ ", line)}
    rails = set(lane.post_lines(12).split()) - {"0"}
    assert rails and rails <= driven, f"post rails {rails}, driven nodes {driven}"
    assert lane.post_lines(0).split() == ["0"] * 12


def fake_run(out, figures, trace=True):
    folder = out / "spec" / "lane" / "slow_bits_640.0_pattern_15.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("lane at slow\n" + "".join(f"{name} = {value}\n"
                                                                  for name, value in figures.items()))
    (folder / "cells.spice").write_text("* The cells of bench lane\n* txout, extracted by the project\n")
    if trace:
        (folder / "training_trace.txt").write_text("# code errors\n" + "".join(
            f"{code} {0 if 4 <= code <= 12 else 900 - 60 * code}\n" for code in range(13)))
    from raistep import prbs
    (folder / "sent_bits.txt").write_text("".join(map(str, prbs.prbs15(704))) + "\n")
    return folder


PAGE_FIGURES = {"bits": 656, "errors": 0, "eye_height_mv": 71.3, "eye_width_ui": 0.84, "dj_ui": 0.16,
                "post_code": 8, "latency_ui": 3.6, "energy_pj_per_bit": 7.7, "model_eye_height_mv": 70.1,
                "model_eye_width_ui": 0.83, "model_height_error_pct": 1.7, "model_width_error_pct": 1.2}


def test_page_records_figures_and_limits(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import lane

    fake_run(tmp_path / "out", PAGE_FIGURES)
    page = tmp_path / "doc" / "lane_prbs15.md"
    page.parent.mkdir()
    failures = lane.write_page(page, "slow", "prbs15", 640, ["signoff", "sim"], 0, tmp_path / "out", 1500, 2400,
                               "make lane-prbs15", "abc1234")
    text = page.read_text()
    print(text)
    assert failures == []
    assert "| PRBS15 errors (bits compared) | lane, txout extracted | 0 (at least 640) | 0 (656) |" in text
    assert "| Far-end eye height (mV) | lane, txout extracted | at least 40 mV at slow | 71.3, met |" in text
    # 0.16 UI misses the stretch row, and the page says so
    assert "| Deterministic jitter (UI) | lane, txout extracted | at most 0.15 UI at slow (stretch) | 0.160, not met |" in text
    assert ("On PRBS15 the lane misses the specification's stretch limit on the deterministic jitter, "
            "0.160 UI against at most 0.15 UI.") in text
    assert "| Trained post code | model, Verilator, PRBS15 | | 8 |" in text
    assert "on revision abc1234, which ran `signoff sim` in 25.0 min and 40.0 CPU-minutes" in text
    assert "704 sent bits hold runs of up to 14 equal bits, against 15" in text
    assert "| Errors | 900 | 840 | 780 | 720 | 0 |" in text
    assert "No part of the run failed." in text


def test_page_lists_failures(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import lane

    short = dict(PAGE_FIGURES, bits=600, errors=2)
    del short["dj_ui"]
    fake_run(tmp_path / "out", short, trace=False)
    page = tmp_path / "lane_prbs15.md"
    failures = lane.write_page(page, "slow", "prbs15", 640, ["signoff", "sim"], 1, tmp_path / "out", 60, 60,
                               "make lane-prbs15", "abc1234")
    text = page.read_text()
    assert "signoff sim exited 1" in failures
    assert "the lane printed no dj_ui" in failures
    assert "600 bits compared, fewer than 640" in failures
    assert "2 errors at the far end" in failures
    assert ("| Deterministic jitter (UI) | lane, txout extracted | at most 0.15 UI at slow (stretch) "
            "| not measured |") in text
    assert "lane misses" not in text
    assert "No training trace was written." in text
    for failure in failures:
        assert f"- {failure}" in text

    # an empty run folder fails as well
    empty = tmp_path / "empty"
    empty.mkdir()
    failures = lane.write_page(tmp_path / "empty.md", "slow", "prbs15", 640, ["signoff", "sim"], 0, empty, 1, 1,
                               "make lane-prbs15", "abc1234")
    assert any("found 0" in failure for failure in failures)


def test_training_must_name_its_pattern():
    sys.path.insert(0, str(ROOT / "benches"))
    import lane
    from raistep import prbs

    head = "training on the 14.0 dB line, noise 3.00 mV, jitter 1.00 ps rms, seed 1\n"
    lane.check_training_pattern(head + "pattern PRBS15\n", prbs.pattern("prbs15"))
    lane.check_training_pattern(head + "pattern PRBS31\n", prbs.pattern("prbs31"))
    lane.check_training_pattern(head + "pattern PRBS7\n", prbs.pattern("prbs7"))
    # a bench without the plusarg says nothing and trains on PRBS7
    lane.check_training_pattern(head, prbs.pattern("prbs7"))
    for text, pattern in ((head, "prbs15"), (head + "pattern PRBS7\n", "prbs31"),
                          (head + "pattern PRBS31\n", "prbs7"), (head + "pattern PRBS15\n", "prbs31"),
                          (head + "pattern PRBS15\npattern PRBS7\n", "prbs15")):
        with pytest.raises(RuntimeError, match="does not say"):
            lane.check_training_pattern(text, prbs.pattern(pattern))
