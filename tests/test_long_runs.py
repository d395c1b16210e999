# Long-run measurement tests

import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from raistep import long_runs
from raistep.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
TOOL = ROOT / "build" / "model" / "raistep_model"


def printed(phases, best=30, bits=1000, errors=None):
    """Text as `raistep_model long` prints it, for (height_mv, errors, expected) per phase."""
    lines = [f"phase = {phase} height_mv = {height:.3f} errors = {count} expected_errors = {expected:.6e}"
             for phase, (height, count, expected) in enumerate(phases)]
    errors = phases[best][1] if errors is None else errors
    lines += ["eye_height_mv = 80.000", "eye_width_ui = 0.8100", "dj_ui = 0.1900", f"best_phase = {best}",
              f"bits_measured = {bits}", f"slicer_errors = {errors}", f"expected_errors = {phases[best][2]:.6e}"]
    return "\n".join(lines) + "\n"


def flat_phases(count=64):
    return [(80.0 - abs(phase - 30), 0, 1e-20) for phase in range(count)]


def test_counted_rate_and_bound(report):
    report("rate from counted errors, and 3/N with none")
    assert long_runs.counted_rate(0, 1_000_000) == (3e-6, "bound")
    assert long_runs.counted_rate(0, 2_000_000) == (1.5e-6, "bound")
    assert long_runs.counted_rate(25, 1_000_000) == (2.5e-5, "counted")
    for errors, bits in ((-1, 100), (101, 100), (1.5, 100), (0, 0)):
        with pytest.raises(ValueError):
            long_runs.counted_rate(errors, bits)


def test_gaussian_tail_known_values():
    assert long_runs.gaussian_tail(0, 2) == pytest.approx(0.5)
    assert long_runs.gaussian_tail(2, 2) == pytest.approx(0.158655, rel=1e-5)
    assert long_runs.gaussian_tail(-2, 2) == pytest.approx(0.841345, rel=1e-5)
    assert long_runs.gaussian_tail(14.068, 2) == pytest.approx(1e-12, rel=0.01)
    with pytest.raises(ValueError):
        long_runs.gaussian_tail(1, 0)


def test_extrapolated_rate():
    assert long_runs.extrapolated_rate(2.5, 1_000_000) == pytest.approx(2.5e-6)
    for bad in (-1.0, float("nan"), 2e6):
        with pytest.raises(ValueError):
            long_runs.extrapolated_rate(bad, 1_000_000)


def test_parse_long_run():
    phases = flat_phases()
    phases[30] = (80.0, 0, 3.5e-24)
    phases[0] = (-20.0, 499, 501.2)
    run = long_runs.parse_long_run(printed(phases))
    assert run.bits == 1000 and run.best_phase == 30 and run.errors == 0
    assert run.expected_errors == pytest.approx(3.5e-24)
    assert run.phases[0] == long_runs.Phase(-20.0, 499, 501.2)
    assert run.eye_height_mv == 80.0 and run.dj_ui == pytest.approx(0.19)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("bits_measured = 1000\n", ""),
    lambda text: text + "eye_width_ui = 0.8\n",
    lambda text: text.replace("dj_ui = 0.1900", "dj_ui = 0.19O0"),
    lambda text: re.sub(r"^phase = 17 .*\n", "", text, flags=re.MULTILINE),
    lambda text: text.replace("phase = 5 height_mv", "phase = 5 height_mV"),
    lambda text: text.replace("slicer_errors = 0", "slicer_errors = 2"),
    lambda text: text.replace("best_phase = 30", "best_phase = 64"),
    lambda text: "",
])
def test_missing_or_garbled_output_fails(garble):
    with pytest.raises(ValueError):
        long_runs.parse_long_run(garble(printed(flat_phases())))


def test_bathtub_counts_where_errors_are_seen():
    phases = flat_phases()
    phases[2] = (-5.0, 120, 118.0)
    phases[3] = (2.0, 9, 11.0)
    run = long_runs.parse_long_run(printed(phases, bits=1000))
    points = long_runs.bathtub(run, least_counted=10)
    assert points[2] == (2 / 64 - 0.5, 0.12, "counted")
    assert points[3] == (3 / 64 - 0.5, pytest.approx(0.011), "extrapolated")
    assert points[30][2] == "extrapolated" and points[30][0] == pytest.approx(30 / 64 - 0.5)


def test_opening_around_best_phase():
    rates = [1.0] * 64
    for phase in range(20, 41):
        rates[phase] = 1e-15
    rates[45] = 1e-15  # apart from the run, so not counted
    assert long_runs.opening_ui(rates, 30, 1e-12) == pytest.approx(21 / 64)
    assert long_runs.opening_ui(rates, 10, 1e-12) == 0.0
    wrapped = [1e-15 if phase < 5 or phase > 60 else 1.0 for phase in range(64)]
    assert long_runs.opening_ui(wrapped, 0, 1e-12) == pytest.approx(8 / 64)
    with pytest.raises(ValueError):
        long_runs.opening_ui(rates, 64, 1e-12)


def test_largest_loss_in_both_orders():
    losses, eyes = [12, 14, 16, 18], [72.0, 55.0, 41.0, 30.0]
    assert long_runs.largest_loss(losses, eyes, 40) == 16
    assert long_runs.largest_loss(losses[::-1], eyes[::-1], 40) == 16

    # the same heights against the other losses: only the lowest passes
    rising = [30.0, 41.0, 55.0, 72.0]
    assert long_runs.largest_loss(losses, rising, 40) is None
    assert long_runs.largest_loss([12, 14, 16, 18], [41.0, 30.0, 55.0, 72.0], 40) == 12
    assert long_runs.largest_loss(losses, [50.0, 50.0, 50.0, 50.0], 40) == 18
    assert long_runs.largest_loss(losses, [50.0, float("nan"), 50.0, 50.0], 40) == 12


def test_largest_loss_refuses_bad_input():
    with pytest.raises(ValueError):
        long_runs.largest_loss([12, 14], [50.0], 40)
    with pytest.raises(ValueError):
        long_runs.largest_loss([12, 12], [50.0, 45.0], 40)
    with pytest.raises(ValueError):
        long_runs.largest_loss([12, 14], [50.0, None], 40)
    with pytest.raises(ValueError):
        long_runs.largest_loss([], [], 40)


def test_failed_training_leaves_no_eye():
    spec = importlib.util.spec_from_file_location("long_runs_bench", ROOT / "benches" / "long_runs.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    done = {"PRBS7": {"eye_height_mv": 52.0, "status": "done"}, "PRBS31": {"eye_height_mv": 45.0, "status": "fail"}}
    failed = {"PRBS7": {"eye_height_mv": 52.0, "status": "fail"}, "PRBS31": {"eye_height_mv": 45.0, "status": "done"}}
    assert bench.judged_eye(done, "PRBS7") == 52.0
    assert math.isnan(bench.judged_eye(failed, "PRBS7"))
    eyes = [bench.judged_eye(point, "PRBS7") for point in (done, failed, done)]
    assert long_runs.largest_loss([20, 20.5, 21], eyes, 40) == 20
    # each pattern is judged on its own training
    assert math.isnan(bench.judged_eye(done, "PRBS31"))
    assert bench.judged_eye(failed, "PRBS31") == 45.0


def load_bench():
    spec = importlib.util.spec_from_file_location("long_runs_bench", ROOT / "benches" / "long_runs.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def fake_corner(bench, corner, failed_pattern=None):
    phases = flat_phases()
    run = long_runs.parse_long_run(printed(phases, bits=1_000_099))
    result = {"corner": corner, "seconds": {"characterise": 100.0, "training": 3.0, "sweep": 50.0, "total": 800.0},
              "long": {}, "codes": {}, "training": {}, "sweep": [], "failure": None, "misses": []}
    for pattern in bench.PATTERNS:
        result["codes"][pattern] = {"PRBS7": 7, "PRBS15": 8, "PRBS31": 9}[pattern]
        if pattern == failed_pattern:
            result["training"][pattern] = "fail"
            result["misses"].append(f"training on {pattern} on the 14 dB line ended fail, so {pattern} was not run")
            continue
        result["training"][pattern] = "done"
        result["long"][pattern] = run
        result["seconds"][pattern] = 190.0
    for loss_db, heights in ((14.0, (78.0, 66.0, 69.0)), (21.0, (41.0, 37.0, 38.0)), (21.5, (-60.0, -100.0, -90.0))):
        point = {"loss_db": loss_db}
        for pattern, height in zip(bench.PATTERNS, heights):
            status = "done" if height > 0 else "fail"
            point[pattern] = {"eye_height_mv": height, "code": 12 if loss_db > 20 else 7, "status": status}
        result["sweep"].append(point)
    return result


def test_page_covers_every_pattern(tmp_path):
    bench = load_bench()
    assert list(bench.PATTERNS) == ["PRBS7", "PRBS15", "PRBS31"]
    results = [fake_corner(bench, "tt"), fake_corner(bench, "slow", failed_pattern="PRBS31")]
    page = tmp_path / "long_runs.md"
    bench.write_doc(results, None, "make long-runs", page, 1_000_000, 1800, "abc1234")
    text = page.read_text()
    assert text.startswith("<!-- Generated by benches/long_runs.py (make long-runs). -->")
    assert "written by `make long-runs` on revision abc1234." in text
    assert "| tt | PRBS31 | 9 | 1,000,099 | 80.00 |" in text
    assert "| slow | PRBS31 | 9 | | not run, training fail |" in text
    assert "| fast | PRBS7 | | | not run |" in text
    assert "- slow: training on PRBS31 on the 14 dB line ended fail, so PRBS31 was not run" in text
    assert "| tt | 21 | 14 | 14 | 21.5 / 21.5 / 21.5 |" in text
    assert "| 21.5 | codes f / f / f, -60.0 / -100.0 / -90.0 |" in text
    assert "| Corner | Characterisation | Training | PRBS7 run | PRBS15 run | PRBS31 run | Loss sweep | Total |" in text


@pytest.fixture(scope="module")
def tool():
    result = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"make model failed:\n{result.stdout}{result.stderr}"
    return TOOL


def test_tool_extrapolation_against_waveform(tool, tmp_path, report):
    report("expected errors of the model tool against Gaussian tails of its own waveform, 12 mV of noise")
    bits = prbs7(3000)
    path = tmp_path / "bits.txt"
    path.write_text("".join(map(str, bits)) + "\n")
    wave_file = tmp_path / "wave.txt"
    common = ["--params", NOMINAL, "--loss-db", 14, "--code", 4, "--bits", path]
    eye = subprocess.run([tool, "eye", *map(str, common), "--wave", str(wave_file)], capture_output=True,
                         text=True, check=True).stdout
    long = subprocess.run([tool, "long", *map(str, common), "--noise-mv", "12", "--piece-bits", "700"],
                          capture_output=True, text=True, check=True).stdout
    run = long_runs.parse_long_run(long)

    # sample the noiseless waveform at the best phase of each measured bit
    cursor = float(re.search(r"cursor ([0-9.]+) ps", eye).group(1)) * 1e-12
    ui = 500e-12
    table = np.loadtxt(wave_file)
    times = 32 * ui + cursor - ui / 2 + run.best_phase * ui / 64 + np.arange(run.bits) * ui
    values = np.interp(times, table[:, 0], table[:, 1]) * 1e3
    sent = bits[32:32 + run.bits]
    margins = np.where(sent == 1, values - 20.0, -20.0 - values)
    expected = sum(long_runs.gaussian_tail(margin, 12.0) for margin in margins)
    report(f"{run.bits} bits: tool {run.expected_errors:.2f}, waveform {expected:.2f}, counted {run.errors}")
    assert expected > 20
    assert run.expected_errors == pytest.approx(expected, rel=0.01)
    assert abs(run.errors - expected) < 5 * math.sqrt(expected) + 2
    assert run.eye_height_mv == pytest.approx(float(re.search(r"eye_height_mv = (\S+)", eye).group(1)), abs=1e-3)


def test_tool_refuses_bad_bits(tool, tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0101x\n")
    result = subprocess.run([str(tool), "long", "--params", str(NOMINAL), "--loss-db", "14", "--code", "7",
                             "--bits", str(path)], capture_output=True, text=True)
    assert result.returncode != 0 and "not 0, 1" in result.stderr
    with pytest.raises(ValueError):
        long_runs.parse_long_run(result.stdout)
