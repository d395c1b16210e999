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

REPORT = (CASES / "flow_corner_slack.rpt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
SDC = (CASES / "flow_final.sdc").read_text()


def paths(text):
    return re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)[1:]


def with_slack(block, value):
    verdict = "VIOLATED" if value < 0 else "MET"
    return re.sub(r"^\s*-?\d+\.\d+\s+slack \(\w+\)$", f"            {value:.3f}   slack ({verdict})",
                  block, flags=re.MULTILINE)


def with_corner(block, corner):
    return re.sub(r"^Corner: \S+$", f"Corner: {corner}", block, flags=re.MULTILINE)


def setup_path(corner, slack):
    return with_slack(with_corner(paths(REPORT)[0], corner), slack)


def write_run(work, report=REPORT, drc=DRC, sdc=SDC, setup=0.174, hold=0.099, violations=3):
    """Lay out the files of a finished run as the flow leaves them."""
    reports = work / "reports" / flow.DESIGN_FOLDER
    logs = work / "logs" / flow.DESIGN_FOLDER
    results = work / "results" / flow.DESIGN_FOLDER
    for folder in (reports, logs, results):
        folder.mkdir(parents=True, exist_ok=True)
    (reports / "6_corner_slack.rpt").write_text(report)
    (reports / "5_route_drc.rpt").write_text(drc)
    (results / "6_1_fill.sdc").write_text(sdc)
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
        "finish__design__instance__count__stdcell": 1836,
        "finish__design__instance__area__stdcell": 28517.2}))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    return work


def test_known_slacks_of_each_corner(report):
    report("worst slack of each corner in the report excerpt")
    slacks = flow.corner_slacks(REPORT)
    assert slacks == {("slow", "max"): 0.174, ("slow", "min"): 0.131,
                      ("fast", "max"): 0.782, ("fast", "min"): 0.099}
    assert flow.worst_over_corners(slacks, "max") == 0.174
    assert flow.worst_over_corners(slacks, "min") == 0.099


@pytest.mark.parametrize("worse", ["slow", "fast"])
@pytest.mark.parametrize("reverse", [False, True])
def test_worse_corner_is_picked(worse, reverse):
    better = "fast" if worse == "slow" else "slow"
    blocks = [setup_path(worse, 0.21), setup_path(better, 0.64)]
    if reverse:
        blocks.reverse()
    slacks = flow.corner_slacks("".join(blocks))
    assert flow.worst_over_corners(slacks, "max") == 0.21
    assert slacks[(better, "max")] == 0.64


def test_worst_path_of_one_corner_is_picked_in_both_orders():
    for first, second in ((0.3, -0.05), (-0.05, 0.3)):
        slacks = flow.corner_slacks(setup_path("slow", first) + setup_path("slow", second))
        assert slacks[("slow", "max")] == -0.05


def test_negative_slack_stays_negative():
    blocks = paths(REPORT)
    blocks[0] = with_slack(blocks[0], -0.123)
    slacks = flow.corner_slacks("".join(blocks))
    assert flow.worst_over_corners(slacks, "max") == -0.123
    assert flow.worst_over_corners(slacks, "min") == 0.099


def test_missing_corner_fails():
    slow_only = "".join(block for block in paths(REPORT) if "Corner: slow" in block)
    slacks = flow.corner_slacks(slow_only)
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_over_corners(slacks, "max")


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("0.174   slack (MET)", "0.17x   slack (MET)"),
    lambda text: text.replace("0.174   slack (MET)", "-0.174   slack (MET)"),
    lambda text: text.replace("Corner: slow", "Corner:", 1),
    lambda text: text.replace("Path Type: max\n", "", 1),
    lambda text: text.replace("            0.174   slack (MET)\n", "", 1),
    lambda text: "Warning: report cut short\n" + text,
    lambda text: text + "No paths found.\n",
    lambda text: "",
])
def test_garbled_report_fails(broken):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(broken(REPORT))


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
    assert (found["setup"], found["hold"], found["violations"]) == (0.174, 0.099, 3)
    assert found["cells"] == 1836


def test_figures_disagreeing_with_the_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="setup"):
        flow.figures(write_run(tmp_path, setup=0.348))
    with pytest.raises(flow.FlowError, match="hold"):
        flow.figures(write_run(tmp_path, hold=-0.099))


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_route_drc.rpt", "6_1_fill.sdc",
                                  "6_report.json", "5_2_route.json"])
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
