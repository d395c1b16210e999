# C++ model command-line tool

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from raistep import budget_eye, channel, prbs
from raistep.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NOMINAL = CASES / "model_nominal.params"
TOOL = ROOT / "build" / "model" / "raistep_model"


@pytest.fixture(scope="module")
def tool():
    result = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"make model failed:\n{result.stdout}{result.stderr}"
    return TOOL


def run(tool, *arguments, check=True):
    result = subprocess.run([str(tool), *map(str, arguments)], capture_output=True, text=True, timeout=300)
    if check:
        assert result.returncode == 0, f"raistep_model {' '.join(map(str, arguments))} failed:\n{result.stderr}"
    return result


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def bits_file(folder, count=250):
    path = folder / "bits.txt"
    path.write_text("".join(map(str, prbs7(count))) + "\n")
    return path


def peak_time(values, interval):
    index = int(np.argmax(values))
    before, top, after = values[index - 1:index + 2]
    return (index + 0.5 * (before - after) / (before - 2 * top + after)) * interval


def test_pulse_matches_budget(tool, tmp_path, report):
    report("far-end pulse at 14 dB against the budget's FFT of the same line and edge")
    out = tmp_path / "pulse.txt"
    printed = figures(run(tool, "pulse", "--params", NOMINAL, "--loss-db", 14, "--out", out).stdout)
    table = np.loadtxt(out)
    reference = budget_eye.pulse_response(channel.line_for_loss(14.0))
    interval = budget_eye.UNIT_INTERVAL / budget_eye.SAMPLES_PER_UI
    assert np.allclose(np.diff(table[:, 0]), interval, rtol=1e-4)

    count = min(len(table), len(reference))
    peak = reference.max()
    rms = np.sqrt(np.mean((table[:count, 1] - reference[:count]) ** 2)) / peak
    shift = peak_time(table[:, 1], interval) - peak_time(reference, interval)
    report(f"peak {table[:, 1].max():.3f} V/A against {peak:.3f} V/A, rms error {rms * 100:.3f} % of peak, "
           f"peak time {shift * 1e12:+.2f} ps")
    assert rms < 0.01
    assert abs(shift) < 5e-12
    assert abs(printed["pulse_peak_v_per_a"] / peak - 1) < 0.01
    assert abs(printed["length_m"] - 2.0885) < 1e-3


def test_eye_matches_budget(tool, tmp_path, report):
    report("eye at code 10 on 250 PRBS7 bits against the budget's eye")
    wave = tmp_path / "wave.txt"
    result = run(tool, "eye", "--params", NOMINAL, "--loss-db", 14, "--code", 10, "--bits", bits_file(tmp_path),
                 "--wave", wave)
    eye = figures(result.stdout)
    pulse = budget_eye.pulse_response(channel.line_for_loss(14.0))
    height, width = budget_eye.measure_eye(pulse, *budget_eye.tap_currents(10))
    report(f"model {eye['eye_height_mv']:.2f} mV {eye['eye_width_ui']:.4f} UI, budget {height * 1e3:.2f} mV {width:.4f} UI")
    assert abs(eye["eye_height_mv"] / (height * 1e3) - 1) < 0.03
    assert abs(eye["eye_width_ui"] - width) < 0.02
    assert abs(eye["dj_ui"] + eye["eye_width_ui"] - 1) < 1e-3
    assert eye["slicer_errors"] == 0

    table = np.loadtxt(wave)
    assert table.shape == (250 * 64, 2)
    assert abs(table[1, 0] - table[0, 0] - 500e-12 / 64) < 1e-16


def test_negated_post_moves_eye(tool, tmp_path, report):
    report("code 10 with post_ma negated against nominal")
    bits = bits_file(tmp_path, 400)
    common = ["--loss-db", 14, "--code", 10, "--bits", bits]
    nominal = figures(run(tool, "eye", "--params", NOMINAL, *common).stdout)["eye_height_mv"]
    negated = figures(run(tool, "eye", "--params", CASES / "model_post_negated.params", *common).stdout)["eye_height_mv"]
    report(f"nominal {nominal:.2f} mV, negated post {negated:.2f} mV")
    assert negated < 0.8 * nominal


def test_noise_and_seeds(tool, tmp_path, report):
    report("eye with noise and jitter off for two seeds, then with 3 mV of noise")
    common = ["eye", "--params", NOMINAL, "--loss-db", 14, "--code", 10, "--bits", bits_file(tmp_path, 300)]
    quiet = [figures(run(tool, *common, "--seed", seed).stdout) for seed in (1, 2)]
    noisy = [figures(run(tool, *common, "--seed", seed, "--noise-mv", 3).stdout) for seed in (1, 2)]
    report(f"quiet {quiet[0]['eye_height_mv']:.3f} mV, noisy {noisy[0]['eye_height_mv']:.3f} and "
           f"{noisy[1]['eye_height_mv']:.3f} mV")
    assert quiet[0] == quiet[1]
    assert noisy[0]["eye_height_mv"] != noisy[1]["eye_height_mv"]
    assert max(row["eye_height_mv"] for row in noisy) < quiet[0]["eye_height_mv"] - 1


def test_sweep_centre(tool, report):
    report("sweep of codes 0 to 12 on 1016 PRBS7 bits at 14 dB")
    text = run(tool, "sweep", "--params", NOMINAL, "--loss-db", 14).stdout
    rows = re.findall(r"^code = (\d+) eye_height_mv = (\S+) eye_width_ui = (\S+) errors = (\d+) bits = (\d+)$",
                      text, re.MULTILINE)
    assert [int(row[0]) for row in rows] == list(range(13))
    clean = [int(row[0]) for row in rows if int(row[3]) == 0]
    report(f"error-free codes {clean}")
    # every error-free code leaves both slicers 20 mV of margin
    for row in rows:
        assert (int(row[3]) == 0) == (float(row[1]) > 40.0) or abs(float(row[1]) - 40.0) < 1
    assert clean == list(range(clean[0], clean[-1] + 1))
    assert figures(text)["clean_centre"] == (clean[0] + clean[-1]) // 2


def test_sweep_closed_channel(tool, report):
    report("sweep at 40 dB, where no code is error-free")
    text = run(tool, "sweep", "--params", NOMINAL, "--loss-db", 40, "--bits", 400).stdout
    assert figures(text)["clean_centre"] == -1


@pytest.mark.parametrize("pattern", ["prbs7", "prbs15", "prbs31"])
def test_tool_patterns_match_python(tool, tmp_path, report, pattern):
    report(f"{pattern} from the tool against raistep.prbs over 70000 bits")
    out = tmp_path / "bits.txt"
    text = run(tool, "prbs", "--pattern", pattern, "--bits", 70000, "--out", out).stdout
    assert figures(text)["bits_written"] == 70000
    written = np.array([int(bit) for bit in out.read_text() if bit in "01"], dtype=np.uint8)
    assert np.array_equal(written, prbs.generate(pattern, 70000))


@pytest.mark.parametrize("pattern", ["prbs15", "prbs31"])
def test_sweep_on_longer_patterns(tool, report, pattern):
    report(f"sweep of codes 0 to 12 on 4000 bits of {pattern} at 14 dB against PRBS7")
    common = ["sweep", "--params", NOMINAL, "--loss-db", 14, "--bits", 4000]
    text = run(tool, *common, "--pattern", pattern).stdout
    assert f"sweep on 4000 bits of {pattern}" in text
    rows = re.findall(r"^code = (\d+) eye_height_mv = (\S+) eye_width_ui = \S+ errors = (\d+) bits = (\d+)$",
                      text, re.MULTILINE)
    reference = re.findall(r"^code = (\d+) eye_height_mv = (\S+) eye_width_ui = \S+ errors = (\d+) bits = (\d+)$",
                           run(tool, *common).stdout, re.MULTILINE)
    assert [int(row[0]) for row in rows] == list(range(13))
    heights = [float(row[1]) for row in rows]
    prbs7_heights = [float(row[1]) for row in reference]
    report(f"eye at code 8: {heights[8]:.2f} mV on {pattern}, {prbs7_heights[8]:.2f} mV on PRBS7")
    # the longer runs of a longer pattern close the eye further at every code that opens it
    assert all(height < prbs7 for height, prbs7 in zip(heights, prbs7_heights) if prbs7 > 0)
    clean = [int(row[0]) for row in rows if int(row[2]) == 0]
    assert clean and figures(text)["clean_centre"] == (clean[0] + clean[-1]) // 2


@pytest.mark.parametrize("arguments, words", [
    (["sweep", "--params", NOMINAL, "--loss-db", 14, "--pattern", "prbs23"], "unknown pattern 'prbs23'"),
    (["sweep", "--params", NOMINAL, "--loss-db", 14, "--pattern", "PRBS15"], "unknown pattern 'PRBS15'"),
    (["prbs", "--pattern", "prbs31", "--bits", 0, "--out", "unused.txt"], "whole number from 1"),
    (["prbs", "--pattern", "prbs31", "--bits", 10], "'--out' is required"),
    (["prbs", "--pattern", "prbs31", "--bits", 10, "--out", "/no/such/folder/bits.txt"], "cannot write"),
])
def test_bad_pattern_options(tool, report, arguments, words):
    report(f"{' '.join(map(str, arguments))} must fail")
    result = run(tool, *arguments, check=False)
    assert result.returncode != 0
    assert words in result.stderr
    assert "clean_centre" not in result.stdout and "bits_written" not in result.stdout


@pytest.mark.parametrize("case, words", [
    ("model_no_such_file.params", "cannot open"),
    ("model_missing_key.params", "missing key 'far_pad_ff'"),
    ("model_unknown_key.params", "unknown key 'output_pf'"),
    ("model_old_format.params", "key 'near_pad_ff' is from the old format"),
    ("model_repeated_key.params", "key 'load_ohms' repeats"),
    ("model_wrong_count.params", "key 'main_ma' needs 13 values"),
    ("model_garbled.params", "key 'termination_ohms' has a value that is not a finite number"),
    ("model_step_count.params", "key 'step' has 300 values"),
])
def test_bad_parameter_file(tool, tmp_path, report, case, words):
    report(f"{case} must be refused")
    result = run(tool, "eye", "--params", CASES / case, "--loss-db", 14, "--code", 10, "--bits", bits_file(tmp_path),
                 check=False)
    assert result.returncode != 0
    assert words in result.stderr
    assert "eye_height_mv" not in result.stdout


@pytest.mark.parametrize("arguments, words", [
    (["--bits", CASES / "model_bad_bits.txt"], "character 17 is '2'"),
    (["--bits", CASES / "model_no_such_bits.txt"], "cannot open the bits file"),
    (["--bits", CASES / "model_nominal.params", "--code", 13], "from 0 to 12"),
    (["--bits", CASES / "model_bad_bits.txt", "--speed", 2], "unknown option '--speed'"),
])
def test_bad_eye_options(tool, report, arguments, words):
    report(f"eye with {' '.join(map(str, arguments))} must fail")
    options = {"--params": NOMINAL, "--loss-db": 14, "--code": 10}
    for index in range(0, len(arguments), 2):
        options[arguments[index]] = arguments[index + 1]
    flat = [item for pair in options.items() for item in pair]
    result = run(tool, "eye", *flat, check=False)
    assert result.returncode != 0
    assert words in result.stderr


def test_loss_out_of_range(tool, report):
    report("a loss of 0.2 dB must fail")
    result = run(tool, "pulse", "--params", NOMINAL, "--loss-db", 0.2, check=False)
    assert result.returncode != 0
    assert "loss must be" in result.stderr


def near_end(tool, folder, params, bits, code=0):
    bits_path = folder / "near_bits.txt"
    bits_path.write_text("".join(map(str, bits)) + "\n")
    out = folder / "near.txt"
    result = run(tool, "near", "--params", params, "--code", code, "--bits", bits_path, "--out", out)
    table = np.loadtxt(out)
    return result.stdout, table[:, 0], table[:, 1]


def mid_crossing(t, v):
    level = (v[0] + v[-1]) / 2
    index = int(np.nonzero(v >= level)[0][0])
    return t[index - 1] + (level - v[index - 1]) / (v[index] - v[index - 1]) * (t[index] - t[index - 1])


def test_near_end_lumped_load(tool, tmp_path, report):
    report("near end into the lumped load: levels, offsets and the output capacitance's delay")
    bits = [0] * 8 + [1] * 8
    text, t, v = near_end(tool, tmp_path, NOMINAL, bits)
    assert "post fall +1.000 ps" in text
    assert figures(text)["samples_per_ui"] == 512
    assert v[0] == pytest.approx(-0.2, abs=1e-6)
    assert v[-1] == pytest.approx(0.2, abs=1e-4)
    plain = mid_crossing(t, v)

    # Ten times the nominal 200 fF a leg adds about tau ln 2 to the mid crossing of a slow ramp
    heavy = tmp_path / "heavy.params"
    heavy.write_text(NOMINAL.read_text().replace("output_ff = 200", "output_ff = 2000"))
    _, t_heavy, v_heavy = near_end(tool, tmp_path, heavy, bits)
    delay = mid_crossing(t_heavy, v_heavy) - plain
    tau = 50 * 2000e-15 / 2 - 50 * 200e-15 / 2
    report(f"mid crossing {delay * 1e12:.2f} ps later, tau {tau * 1e12:.1f} ps")
    assert 0.5 * tau < delay < 1.1 * tau
