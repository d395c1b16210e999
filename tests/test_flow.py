# Flow report reading

import importlib.util
import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SLOW = (CASES / "flow_slow_slack.rpt").read_text()
FAST = (CASES / "flow_fast_slack.rpt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
SDC = (CASES / "flow_final.sdc").read_text()


def paths(text):
    return re.split(r"^(?=Startpoint:)", text.split("worst slack")[0], flags=re.MULTILINE)[1:]


def with_slack(block, value):
    verdict = "VIOLATED" if value < 0 else "MET"
    return re.sub(r"^\s*-?\d+\.\d+\s+slack \(\w+\)$", f"            {value:.3f}   slack ({verdict})",
                  block, flags=re.MULTILINE)


def worst_lines(setup, hold):
    return f"worst slack max {setup:.3f}\nworst slack min {hold:.3f}\n"


def of_type(text, kind):
    return [block for block in paths(text) if f"Path Type: {kind}\n" in block]


def report_of(setup_slacks, hold_slacks):
    """A corner report whose setup and hold paths carry the given slacks, in that order."""
    setup = [with_slack(of_type(SLOW, "max")[0], value) for value in setup_slacks]
    hold = [with_slack(of_type(SLOW, "min")[0], value) for value in hold_slacks]
    return "".join(setup + hold) + worst_lines(min(setup_slacks), min(hold_slacks))


def write_run(work, slow=SLOW, fast=FAST, drc=DRC, sdc=SDC, violations=3):
    """Lay out the files of a finished run as the flow leaves them."""
    reports = work / "reports" / flow.DESIGN_FOLDER
    logs = work / "logs" / flow.DESIGN_FOLDER
    results = work / "results" / flow.DESIGN_FOLDER
    for folder in (reports, logs, results):
        folder.mkdir(parents=True, exist_ok=True)
    (reports / "6_slow_slack.rpt").write_text(slow)
    (reports / "6_fast_slack.rpt").write_text(fast)
    (reports / "5_route_drc.rpt").write_text(drc)
    (results / "6_1_fill.sdc").write_text(sdc)
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": 2225,
        "finish__design__instance__area__stdcell": 34729.4}))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    return work


def test_known_slacks_of_each_corner(report):
    report("worst slack of each path type in the two corner excerpts")
    assert flow.corner_slacks(SLOW, "slow") == {"max": 0.140, "min": 0.055}
    assert flow.corner_slacks(FAST, "fast") == {"max": 0.770, "min": 0.023}


def test_corner_lines_of_the_same_corner_are_read():
    text = SLOW.replace("Path Type: max\n", "Path Type: max\nCorner: slow\n")
    assert flow.corner_slacks(text, "slow") == {"max": 0.140, "min": 0.055}


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worse_corner_is_picked(tmp_path, worse):
    better = "fast" if worse == "slow" else "slow"
    reports = {worse: report_of([0.21], [0.64]), better: report_of([0.64], [0.08])}
    found = flow.figures(write_run(tmp_path, slow=reports["slow"], fast=reports["fast"]))
    assert found["setup"] == 0.21
    assert found["hold"] == 0.08
    assert found["slacks"][(worse, "max")] == 0.21
    assert found["slacks"][(better, "min")] == 0.08


@pytest.mark.parametrize("order", [(0.3, -0.05), (-0.05, 0.3)])
def test_worst_path_of_one_corner_is_picked_in_both_orders(order):
    slacks = flow.corner_slacks(report_of(list(order), [0.4, 0.12]), "slow")
    assert slacks == {"max": -0.05, "min": 0.12}
    slacks = flow.corner_slacks(report_of([0.4], list(reversed(order))), "slow")
    assert slacks == {"max": 0.4, "min": -0.05}


def test_negative_slack_stays_negative():
    blocks = paths(SLOW)
    blocks[0] = with_slack(blocks[0], -0.123)
    text = "".join(blocks) + worst_lines(-0.123, 0.055)
    assert flow.corner_slacks(text, "slow") == {"max": -0.123, "min": 0.055}


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("0.140   slack (MET)", "0.14x   slack (MET)"),
    lambda text: text.replace("0.140   slack (MET)", "-0.140   slack (MET)"),
    lambda text: text.replace("Path Type: max\n", "", 1),
    lambda text: text.replace("            0.197   slack (MET)\n", "", 1),
    lambda text: text.replace("Path Type: max\n", "Path Type: max\nCorner: fast\n", 1),
    lambda text: text.replace("Path Type: max\n", "Path Type: max\nCorner:\n", 1),
    lambda text: "".join(of_type(text, "max")) + worst_lines(0.140, 0.055),
    lambda text: text.replace("worst slack max 0.140", "worst slack max 0.14o"),
    lambda text: text.replace("worst slack max 0.140", "worst slack max 0.097"),
    lambda text: text.replace("worst slack min 0.055\n", ""),
    lambda text: text + "worst slack max 0.140\n",
    lambda text: "Warning: report cut short\n" + text,
    lambda text: text + "No paths found.\n",
    lambda text: "",
])
def test_garbled_report_fails(broken):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(broken(SLOW), "slow")


def test_derates_are_checked():
    flow.check_derates(SDC)
    with pytest.raises(flow.FlowError, match="late"):
        flow.check_derates(SDC.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(flow.FlowError, match="early"):
        flow.check_derates(SDC.replace("-early 0.9500", "-early 0.9000"))
    with pytest.raises(flow.FlowError):
        flow.check_derates(SDC.replace("-late 1.0500", "-late 1.05x"))


def test_route_violations_are_counted():
    assert flow.route_violations({"detailedroute__route__drc_errors": 3}, DRC) == 3
    assert flow.route_violations({"detailedroute__route__drc_errors": 0}, "") == 0
    with pytest.raises(flow.FlowError):
        flow.route_violations({"detailedroute__route__drc_errors": 2}, DRC)
    with pytest.raises(flow.FlowError):
        flow.route_violations({}, DRC)
    with pytest.raises(flow.FlowError):
        flow.route_violations({"detailedroute__route__drc_errors": "3"}, DRC)


def test_figures_of_a_finished_run(tmp_path, report):
    report("figures of a laid-out run")
    found = flow.figures(write_run(tmp_path))
    assert (found["setup"], found["hold"], found["violations"]) == (0.140, 0.023, 3)
    assert (found["cells"], found["area"]) == (2225, 34729.4)


@pytest.mark.parametrize("name", ["6_slow_slack.rpt", "6_fast_slack.rpt", "5_route_drc.rpt",
                                  "6_1_fill.sdc", "6_report.json", "5_2_route.json"])
def test_missing_file_fails(tmp_path, name):
    work = write_run(tmp_path)
    for path in work.rglob(name):
        path.unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_garbled_metrics_fail(tmp_path):
    work = write_run(tmp_path)
    (work / "logs" / flow.DESIGN_FOLDER / "6_report.json").write_text("{\"finish__timing")
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_missing_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(flow.sys, "argv", ["flow.py"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert "run folder" in str(stop.value)


def test_missing_flow_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(tmp_path / "work", tmp_path / "noflow")


def test_flow_environment_drops_the_outer_make():
    outer = {"PATH": "/usr/bin", "FLOW_HOME": "/opt/orfs/flow", "MAKEFLAGS": " -j2 --jobserver-auth=fifo:/tmp/x",
             "MFLAGS": "-j2", "MAKELEVEL": "1", "MAKEOVERRIDES": ""}
    environment = flow.flow_environment(outer)
    assert environment == {"PATH": "/usr/bin", "FLOW_HOME": "/opt/orfs/flow"}
    assert "MAKEFLAGS" in outer
