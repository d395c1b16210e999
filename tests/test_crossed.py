# Crossed-corner judging tests

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("crossed", ROOT / "benches" / "crossed.py")
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

LANE_LOG = """lane at ss_passives_bcs, 1.14 V, run folder /tmp/lane
training done, code 7
post code 7
running the transistor lane
bits = 152
errors = 0
eye_height_mv = 89.4312
eye_width_ui = 0.832129
dj_ui = 0.167871
latency_ui = 3.61508
energy_pj_per_bit = 7.7369
post_code = 7
model_eye_height_mv = 85.379
model_eye_width_ui = 0.8171
model_height_error_pct = 4.53111
model_width_error_pct = 1.80606
model_dj_ui = 0.1829
model_dj_error_pct = 8.95414
"""


def lane_rows():
    return [row for row in crossed.bench_rows() if row["bench"] == "lane"]


def run(*logs, code=0, mismatch=0):
    samples = [{"label": f"sample_{index + 1}", "figures": crossed.read_figures(log)} for index, log in enumerate(logs)]
    return {"samples": samples, "exit": code, "mismatch": mismatch, "seconds": 1.0, "command": "test"}


def test_lane_rows_read_from_the_limits(report):
    rows = {row["figure"]: row for row in lane_rows()}
    report(f"lane rows: {', '.join(rows)}")
    assert set(rows) == {"errors", "bits", "eye_height_mv", "eye_width_ui", "latency_ui", "energy_pj_per_bit",
                         "model_height_error_pct", "model_width_error_pct", "model_dj_error_pct", "dj_ui"}
    assert [row["figure"] for row in lane_rows()].count("errors") == 1
    assert rows["errors"]["name"] == "prbs_every_corner"
    assert rows["dj_ui"]["stretch"] and rows["dj_ui"]["max"] == 0.15
    assert not any(row["stretch"] for figure, row in rows.items() if figure != "dj_ui")
    assert rows["bits"]["min"] == 127 and rows["energy_pj_per_bit"]["max"] == 27


def test_mismatch_rows_only_for_sampled_benches():
    names = {row["name"] for row in crossed.bench_rows()}
    assert "skew" in names
    assert "preemphasis_step_mismatch" not in names
    assert "skew" not in {row["name"] for row in crossed.bench_rows(sampled=())}


def test_lane_known_answer_holds_with_stretch_missed():
    rows = lane_rows()
    results = {("ss_passives_bcs", "lane"): run(LANE_LOG)}
    verdicts = {row["figure"]: (value, held) for row, value, held in crossed.judge_run(results[("ss_passives_bcs", "lane")], rows)}
    assert verdicts["eye_height_mv"] == (89.4312, True)
    assert verdicts["latency_ui"] == (3.61508, True)
    assert verdicts["dj_ui"] == (0.167871, False)
    failed, broken = crossed.failures(results, rows)
    assert failed == [] and broken == []


def test_missing_lane_figure_fails():
    rows = lane_rows()
    log = re.sub(r"^eye_width_ui = .*\n", "", LANE_LOG, flags=re.MULTILINE)
    failed, broken = crossed.failures({("ss_cold", "lane"): run(log)}, rows)
    assert [(name, row["figure"], value) for name, _, row, value in failed] == [("ss_cold", "eye_width_ui", None)]
    assert broken == []


def test_gating_row_missed_fails():
    rows = lane_rows()
    log = LANE_LOG.replace("eye_height_mv = 89.4312", "eye_height_mv = 39.9")
    failed, _ = crossed.failures({("ff_hot", "lane"): run(log)}, rows)
    assert [row["name"] for _, _, row, _ in failed] == ["eye_height"]


def test_failed_or_silent_run_fails_every_row():
    rows = lane_rows()
    failed, broken = crossed.failures({("ss_cold", "lane"): run(LANE_LOG, code=1)}, rows)
    assert broken == [("ss_cold", "lane", "exit 1")]
    assert len(failed) == len([row for row in rows if not row["stretch"]])
    failed, broken = crossed.failures({("ss_cold", "lane"): run("ngspice failed\n")}, rows)
    assert broken == [("ss_cold", "lane", "no figures from sample_1")]
    assert failed


def test_worst_mismatch_sample_judges_the_row(report):
    resync = [row for row in crossed.bench_rows() if row["bench"] == "resync" and row["figure"] == "skew_ps"]
    # the locked 20 ps row and the project's 5 ps row both judge the skew
    assert sorted(row["max"] for row in resync) == [5, 20]
    rows = [row for row in resync if row["max"] == 20]
    logs = [f"skew_ps = {value}\nskew_delay_array_ps = 8.2\n" for value in (15.4, 18.9, 12.0)]
    result = run(*logs, mismatch=3)
    (_, value, held), = crossed.judge_run(result, rows)
    report(f"worst of three samples {value} ps")
    assert (value, held) == (18.9, True)
    logs.append("skew_ps = 20.5\n")
    (_, value, held), = crossed.judge_run(run(*logs, mismatch=4), rows)
    assert (value, held) == (20.5, False)
    short = run(*logs[:2], mismatch=10)
    assert crossed.run_problems(short) == ["2 runs where 10 were expected"]
    assert not crossed.judge_run(short, rows)[0][2]


def test_sample_folders_read_in_number_order(tmp_path):
    for index in (1, 2, 10):
        folder = tmp_path / "spec" / "resync" / f"slow_temp_-40.0_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("No. of Data Rows : 4286\n")
        (folder / "post.log").write_text(f"skew_ps = {index}.5\n")
    (tmp_path / "spec" / "resync" / "table.md").write_text("")
    samples = crossed.read_runs(tmp_path, "resync")
    assert [sample["label"][-9:] for sample in samples] == ["_sample_1", "_sample_2", "sample_10"]
    assert [sample["figures"]["skew_ps"] for sample in samples] == [1.5, 2.5, 10.5]


def test_cell_netlist_holds_the_lane_cells(tmp_path):
    cells = crossed.bench_config("lane")["cell"]
    assert set(crossed.extractions()) == {"txout", "delay_array"}
    drawn = {}
    for name, ports in (("txout", "m mb p pb ck vdd vss"), ("delay_array", "d ck m mb p pb vdd vss")):
        drawn[name] = tmp_path / f"{name}_extracted.spice"
        drawn[name].write_text(f".subckt {name} {ports}\n.ends {name}\n")
    text = crossed.cell_netlist("lane", cells, tmp_path / "cells.spice", drawn).read_text()
    for cell in cells:
        assert re.search(rf"^\.subckt {cell}\b", text, re.MULTILINE | re.IGNORECASE), cell
    assert ".subckt txout m mb p pb ck vdd vss" in text
    assert ".subckt delay_array d ck m mb p pb vdd vss" in text


def test_cell_netlist_fails_without_the_extraction(tmp_path):
    cells = crossed.bench_config("lane")["cell"]
    with pytest.raises(FileNotFoundError, match="make extract"):
        crossed.cell_netlist("lane", cells, tmp_path / "cells.spice", {"txout": tmp_path / "missing.spice"})


def test_resync_deck_includes_resolve():
    text = crossed.own_deck((ROOT / "benches" / "resync.sp").read_text(), "/run/header.spice")
    includes = re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE)
    extracted = crossed.extractions()
    assert includes[0] == "/run/header.spice"
    assert includes[1:3] == [str(extracted["delay_array"]), str(extracted["txout"])]
    assert not any(path.endswith("/delay_array.sp") for path in includes)
    # etspc_latch and etspc_resync are defined by no extraction, so their files stay; the resync latch
    # is placed on its own as a dummy clock load
    assert sorted(Path(path).name for path in includes[3:]) == ["clkbuf.sp", "etspc_latch.sp", "etspc_resync.sp",
                                                               "ser8.sp", "tspc_mux2.sp", "txpad.sp"]
    assert all(Path(path).is_file() for path in includes[3:])


def test_serializer_deck_keeps_the_resync_latch():
    # the serializer bench places etspc_resync on its own, and txout's extraction is flat
    text = crossed.own_deck((ROOT / "benches" / "serializer.sp").read_text(), "/run/header.spice")
    includes = [Path(path).name for path in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE)]
    assert "etspc_resync.sp" in includes
    assert "delay_array.sp" not in includes and "txout.sp" not in includes


def test_drawn_schematics_needs_the_extractions(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extract"):
        crossed.drawn_schematics(extracted={"txout": tmp_path / "missing.spice"})


def test_mismatch_runs_go_alone_after_lanes():
    single, sampled = crossed.schedule()
    assert [(point["name"], bench) for point, bench in sampled] == [("ss_cold", "resync"), ("ff_hot", "resync")]
    assert [bench for _, bench in single[:4]] == ["lane"] * 4
    assert ("ss_passives_bcs", "resync") in [(point["name"], bench) for point, bench in single]


def test_doc_names_sampled_nominal_and_stretch_runs(tmp_path):
    rows = crossed.bench_rows()
    figures = {
        "combiner": "pe_max_db = 12\npe_step_max_db = 1.9\npe_step_min_db = 0.5\nswing_mvppd = 400\n",
        "serializer": "errors = 0\nsetup_min_ps = 260\nhold_min_ps = 20\n",
        "lane": LANE_LOG,
        "resync": ("skew_ps = 4.5\nskew_delay_array_ps = 8\nhold_min_ps = 50\nerrors = 0\ndcd_ps = 0.4\n"
                   "spread_ps = 0.8\noffset_ps = 0.5\nwindow_setup_ps = 0.6\nwindow_hold_ps = 0.3\n"),
    }
    results = {}
    for point in crossed.POINTS:
        for bench in crossed.BENCHES:
            count = crossed.SAMPLES.get(bench, 0) if "at" in point else 0
            results[(point["name"], bench)] = run(*[figures[bench]] * max(count, 1), mismatch=count)
    failed, broken = crossed.write_doc(results, rows, tmp_path / "crossed.md")
    text = (tmp_path / "crossed.md").read_text()
    assert failed == [] and broken == []
    assert "10 fixed-seed mismatch samples at ff_hot and ss_cold" in text
    assert "so their runs are nominal" in text
    assert "jitter (dj_ui, at most 0.15 UI)" in text
    assert "0.1679 UI (missed, stretch)" in text
    sample = [line for line in text.splitlines() if line.startswith("| 10 | 4.5 ps |")]
    assert len(sample) == 1 and sample[0].count("| 8 ps |") == 2 and sample[0].count("| 0.4 ps |") == 2
    assert "Every gating row holds at every crossed point." in text


def test_pending_rows_read_only_spec_keys(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("raistep:spec:resync_skew  worst 8.6 ps\nraistep:faults  later\ntxout:spec:swing_code0  x\n"
                       "raistep:spec:eye_height\n\n")
    assert crossed.pending_rows(pending) == {"resync_skew", "eye_height"}


def test_pending_row_is_missed_but_does_not_fail(tmp_path):
    rows = crossed.bench_rows(pending={"resync_skew"})
    resync = [row for row in rows if row["bench"] == "resync" and row["figure"] == "skew_ps"]
    assert {row["name"]: row["pending"] for row in resync} == {"skew": False, "resync_skew": True}
    results = {("ss_cold", "resync"): run("skew_ps = 7.5\n", "skew_ps = 8.5\n", mismatch=2)}
    failed, broken = crossed.failures(results, resync)
    assert failed == [] and broken == []
    results = {("ss_cold", "resync"): run("skew_ps = 21\n")}
    failed, _ = crossed.failures(results, resync)
    assert [(name, row["name"], value) for name, _, row, value in failed] == [("ss_cold", "skew", 21.0)]


def test_exit_of_missed_rows_alone_is_not_a_broken_run():
    missed = "resync slow: skew_ps=7.2\nrow resync_skew, missed on the schematic: 7.2 ps (at most 5)\n"
    assert crossed.exit_is_missed_rows(1, missed)
    assert not crossed.exit_is_missed_rows(0, missed)
    assert not crossed.exit_is_missed_rows(2, missed)
    assert not crossed.exit_is_missed_rows(1, "resync slow: skew_ps=7.2\n")
    assert not crossed.exit_is_missed_rows(1, missed + "row skew, not measured: 1 of 10 runs gave no value\n")
    result = run("skew_ps = 7.2\n", code=1)
    assert crossed.run_problems(result) == ["exit 1"]
    result["exit_is_missed_rows"] = True
    assert crossed.run_problems(result) == []


def test_kept_results_read_back(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    results = {}
    for point in crossed.POINTS:
        for bench in crossed.BENCHES:
            # signoff sim keeps each run in a folder of its own, a bench on its own header in one folder
            folder = tmp_path / f"{point['name']}_{bench}"
            folder = folder / "spec" / bench / "tt" if "at" in point else folder
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("skew_ps = 3.5\n")
            (tmp_path / f"{point['name']}_{bench}.log").write_text("command\nrow resync_skew, missed\n")
            results[(point["name"], bench)] = {"command": "c", "exit": 1, "seconds": 2.0, "mismatch": 0,
                                               "samples": []}
    crossed.save_results(results, tmp_path / "results.json")
    back = crossed.load_results(tmp_path / "results.json")
    assert back[("ss_cold", "resync")]["samples"][0]["figures"] == {"skew_ps": 3.5}
    assert back[("ss_cold", "resync")]["exit_is_missed_rows"]
    assert back[("ss_passives_bcs", "resync")]["samples"] == [{"label": "nominal", "figures": {"skew_ps": 3.5}}]
    (tmp_path / "results.json").write_text("[]\n")
    with pytest.raises(ValueError, match="holds no run"):
        crossed.load_results(tmp_path / "results.json")
