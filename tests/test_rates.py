# Rate sweep page

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rates  # noqa: E402

FIGURES = {"post_code": 11, "bits": 153, "errors": 0, "eye_height_mv": 69.43, "eye_width_ui": 0.8412,
           "dj_ui": 0.1588, "energy_pj_per_bit": 6.912, "model_eye_height_mv": 71.25,
           "model_eye_width_ui": 0.8533, "model_dj_ui": 0.1467}
REQUIRED = [name for name, _, _ in rates.LANE_FIGURES + rates.MODEL_FIGURES]


TEMPS = {"tt": 27, "slow": 125, "fast": -40, "sf": 125, "fs": -40}


def fake_run(out, bench, corner, figures, exit_code=0, extra="", temp=None):
    """A signoff sim run folder whose command.log prints these figures."""
    folder = out / rates.run_name(bench, corner) / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner}\n.temp {TEMPS[corner] if temp is None else temp}\n")
    printed = "".join(f"{name} = {value}\n" for name, value in figures.items())
    (folder / "command.log").write_text(f"lane at {corner}\ntraining done, code 11\n{extra}{printed}")
    return {"bench": bench, "corner": corner, "command": "signoff sim", "exit": exit_code, "seconds": 600.0,
            "cpu_seconds": 720.0}


def every_run(out, figures=FIGURES):
    return [fake_run(out, bench, corner, figures) for _, bench in rates.RATES for corner in rates.CORNERS]


def page_rows(path):
    """The result rows of the page, by rate and corner."""
    rows = {}
    for line in path.read_text().splitlines():
        key = tuple(line.split(" | ")[:2])
        if line.startswith(("| 1.0 ", "| 2.0 ", "| 2.5 ")) and key[1] in rates.CORNERS:
            rows[key] = line
    return rows


def test_figures_come_from_printed_lines(tmp_path):
    print("page of fifteen runs that hold", flush=True)
    runs = every_run(tmp_path)
    table = rates.collect(runs, tmp_path, REQUIRED)
    page = tmp_path / "rates.md"
    failed = rates.write_page(table, page, "make rates", "abc1234", 3600.0)
    text = page.read_text()
    assert failed == []
    assert len(page_rows(page)) == 15
    assert ("| 2.5 | slow | 125 | 11 | 153 | 0 | 69.4 | 0.841 | 0.159 | 6.91 | 71.2 | 0.853 | 0.147 | 10.0 | 12.0 | ok |"
            in text)
    assert "| 1.0 | fs | -40 | 11 |" in text
    assert "on revision abc1234. The 15 runs took 60.0 min and 180.0 CPU-minutes in all" in text
    assert "No run failed." in text


def test_missing_run_reads_as_failed(tmp_path):
    print("one run not made and one run folder lost", flush=True)
    runs = every_run(tmp_path)
    runs = [run for run in runs if (run["bench"], run["corner"]) != ("lane_1g", "fast")]
    lost = next(run for run in runs if (run["bench"], run["corner"]) == ("lane_2g5", "sf"))
    lost["exit"] = 1
    (tmp_path / "lane_2g5_sf" / "spec" / "lane_2g5" / "sf" / "command.log").unlink()
    table = rates.collect(runs, tmp_path, REQUIRED)
    page = tmp_path / "rates.md"
    failed = rates.write_page(table, page, "make rates", "abc1234", 60.0)
    rows = page_rows(page)
    assert {(entry["rate"], entry["corner"]) for entry in failed} == {("1.0", "fast"), ("2.5", "sf")}
    assert rows[("| 1.0", "fast")].startswith("| 1.0 | fast | missing | missing |")
    assert rows[("| 1.0", "fast")].endswith("| missing | not run | not run | failed |")
    assert "| 0 |" not in rows[("| 1.0", "fast")]
    assert rows[("| 2.5", "sf")].endswith("| missing | 10.0 | 12.0 | failed |")
    text = page.read_text()
    assert "- 1.0 Gb/s at fast: the run was not made" in text
    assert "- 2.5 Gb/s at sf: signoff sim exited 1; expected one lane_2g5 run folder at sf, found 0" in text


def test_errors_short_runs_and_garbled_lines_fail(tmp_path):
    print("errors, a short run, a garbled figure and a repeated one", flush=True)
    failures = {}
    for index, (case, figures, extra) in enumerate((
            ("errors", dict(FIGURES, errors=3), ""),
            ("short", dict(FIGURES, bits=120), ""),
            ("garbled", {name: ("0.8x" if name == "eye_width_ui" else value) for name, value in FIGURES.items()}, ""),
            ("nan", dict(FIGURES, model_dj_ui="nan"), ""),
            ("repeated", FIGURES, "dj_ui = 0.01\n"),
            ("crashed", FIGURES, "Traceback (most recent call last):\n"))):
        corner = rates.CORNERS[index % len(rates.CORNERS)]
        out = tmp_path / case
        run = fake_run(out, "lane", corner, figures, extra=extra)
        figures_read, text, temp = rates.read_run(out, "lane", corner)
        failures[case] = rates.run_failures(run, figures_read, text, REQUIRED, temp, TEMPS[corner])
        print(f"  {case}: {failures[case]}", flush=True)
    assert failures["errors"] == ["3 errors at the far end"]
    assert failures["short"] == ["120 bits compared, fewer than 127"]
    assert failures["garbled"] == ["the lane printed no eye_width_ui"]
    assert failures["nan"] == ["the lane printed no model_dj_ui"]
    assert failures["repeated"] == ["the lane printed no dj_ui"]
    assert failures["crashed"] == ["Traceback (most recent call last):"]


def test_exit_code_alone_fails(tmp_path):
    run = fake_run(tmp_path, "lane_1g", "tt", FIGURES, exit_code=1)
    figures, text, temp = rates.read_run(tmp_path, "lane_1g", "tt")
    assert figures["eye_height_mv"] == 69.43
    assert rates.run_failures(run, figures, text, REQUIRED, temp, 27.0) == ["signoff sim exited 1"]


def test_missed_rows_are_named(tmp_path):
    print("a missed project row, a missed stretch row and a row not measured", flush=True)
    run = fake_run(tmp_path, "lane", "fs", FIGURES, exit_code=1)
    figures, text, temp = rates.read_run(tmp_path, "lane", "fs")
    sim_log = ("lane fs: bits=153, errors=0\n"
               "row model_dj, missed on the schematic: 23.4 % (at most 20) at fs\n"
               "row jitter, missed on the schematic: 0.161 UI (at most 0.15) at fs\n"
               "row prbs_every_corner, met on the schematic: 0 bits (at most 0) at fs\n"
               "row latency, not measured: the bench printed no latency_ui\n")
    failures = rates.run_failures(run, figures, text, REQUIRED, temp, -40.0, sim_log, rates.stretch_rows())
    assert "jitter" in rates.stretch_rows() and "model_dj" not in rates.stretch_rows()
    assert failures == ["signoff sim exited 1", "row model_dj, missed on the schematic: 23.4 % (at most 20) at fs",
                        "row latency, not measured: the bench printed no latency_ui"]

    # the page reads the sim log that sits beside the run folder
    (tmp_path / "lane_fs.log").write_text(sim_log)
    table = rates.collect([run], tmp_path, REQUIRED)
    entry = next(entry for entry in table if (entry["bench"], entry["corner"]) == ("lane", "fs"))
    assert entry["failures"] == failures


def test_run_at_another_temperature_fails(tmp_path):
    print("a tt run moved to 125 °C by a row's at, and one with no header", flush=True)
    run = fake_run(tmp_path, "lane_1g", "tt", FIGURES, temp=125)
    figures, text, temp = rates.read_run(tmp_path, "lane_1g", "tt")
    assert rates.run_failures(run, figures, text, REQUIRED, temp, 27.0) == [
        "the run was simulated at 125 °C, not at the corner's 27 °C"]
    (tmp_path / "lane_1g_tt" / "spec" / "lane_1g" / "tt" / "header.spice").unlink()
    figures, text, temp = rates.read_run(tmp_path, "lane_1g", "tt")
    assert rates.run_failures(run, figures, text, REQUIRED, temp, 27.0) == [
        "the run folder holds no corner header with one .temp line"]


def test_row_conditions_are_pinned_to_the_corner():
    print("commands of the sweep", flush=True)
    assert rates.row_conditions("lane_1g") == ["temp"]
    assert rates.row_conditions("lane_2g5") == []
    assert rates.sim_command("lane_1g", "fs", "out", ["temp"]) == [
        "signoff", "sim", "signoff/raistep.toml", "lane_1g", "--corner", "fs", "--samples", "0",
        "--at", "temp=-40", "--out", "out"]
    assert rates.sim_command("lane_1g", "tt", "out", ["temp"])[-3] == "temp=27"
    assert "--at" not in rates.sim_command("lane_2g5", "slow", "out", rates.row_conditions("lane_2g5"))


def test_cpu_time_counts_the_run_alone(tmp_path):
    print("a run that spends about 0.6 s of CPU in a grandchild and sleeps 0.4 s", flush=True)
    burn = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass\n"
    script = (f"import subprocess, sys, time\nsubprocess.run([sys.executable, '-c', {burn!r}], check=True)\n"
              "time.sleep(0.4)\nsys.exit(3)\n")
    code, seconds, cpu = rates.run_measured([sys.executable, "-c", script], tmp_path / "run.log", cwd=tmp_path)
    print(f"  exit {code}, {seconds:.2f} s, {cpu:.2f} CPU-s", flush=True)
    assert code == 3
    assert 0.55 < cpu < 1.0
    assert seconds > cpu + 0.35


def test_page_from_kept_runs(tmp_path):
    print("page written again from results.json", flush=True)
    import json
    import subprocess

    runs = every_run(tmp_path)
    (tmp_path / "results.json").write_text(json.dumps({"revision": "abc1234", "command": "make rates",
                                                       "seconds": 1800.0, "runs": runs}))
    page = tmp_path / "rates.md"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "rates.py"), "--page", "--out", str(tmp_path),
                             "--doc", str(page)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "The runs were made by `make rates` on revision abc1234. The 15 runs took 30.0 min" in page.read_text()

    # a run whose folder is gone fails the rewrite
    (tmp_path / "lane_tt" / "spec" / "lane" / "tt" / "command.log").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "rates.py"), "--page", "--out", str(tmp_path),
                             "--doc", str(page)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "- 2.0 Gb/s at tt: expected one lane run folder at tt, found 0" in page.read_text()
