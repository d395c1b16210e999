#!/usr/bin/env python3
# Logic through the stock OpenROAD flow

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from raistep.spice import read_signoff_netlist  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
DESIGN_FOLDER = Path("ihp-sg13g2") / "raistep_logic" / "base"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
CORES = 2

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
CORNER = re.compile(r"^Corner: (\S+)$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
STEP = re.compile(r"^\d_\w+\s+\d+\s+\d+\s+\S+$")
DERATE = re.compile(r"^set_timing_derate -(early|late) (\S+)$")
VIOLATION = re.compile(r"^violation type:")
WORST = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")


class FlowError(RuntimeError):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {what}: {error}") from error


def read_metrics(path):
    try:
        return json.loads(read_text(path, "the flow's metrics"))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error


def corner_slacks(text, corner):
    """Return the worst setup ("max") and hold ("min") slack in one corner's report.

    The report holds report_checks paths from a session with that corner alone, then the
    session's own worst slack of each type. Every path must give its type and one slack, a
    corner line must name this corner, and the worst path of each type must repeat the
    session's worst slack, or the report is refused.
    """
    if "No paths found" in text:
        raise FlowError(f"the {corner} report has a path type with no paths")

    # Take out the session's worst slacks
    session = {}
    lines = []
    for line in text.splitlines(keepends=True):
        if line.startswith("worst slack"):
            match = WORST.match(line.strip())
            if not match:
                raise FlowError(f"unparsed worst slack line: {line.strip()!r}")
            if match.group(1) in session:
                raise FlowError(f"the {corner} report gives its worst {match.group(1)} slack twice")
            session[match.group(1)] = float(match.group(2))
        else:
            lines.append(line)

    blocks = re.split(r"^(?=Startpoint:)", "".join(lines), flags=re.MULTILINE)
    if blocks[0].strip():
        raise FlowError(f"the {corner} report starts with an unknown line: {blocks[0].split()[0]}")
    paths = blocks[1:]
    if not paths:
        raise FlowError(f"the {corner} report has no paths")

    # Read each path
    worst = {}
    for block in paths:
        kinds, slacks = [], []
        for line in block.splitlines():
            if line.startswith("Path Type:"):
                match = PATH_TYPE.match(line)
                if not match:
                    raise FlowError(f"unparsed path type line: {line!r}")
                kinds.append(match.group(1))
            elif line.startswith("Corner:"):
                match = CORNER.match(line)
                if not match or match.group(1) != corner:
                    raise FlowError(f"the {corner} report holds the line {line!r}")
            elif "slack" in line:
                match = SLACK.match(line)
                if not match:
                    raise FlowError(f"unparsed slack line: {line!r}")
                value = float(match.group(1))
                if (value < 0) != (match.group(2) == "VIOLATED"):
                    raise FlowError(f"slack and verdict disagree: {line!r}")
                slacks.append(value)
        if len(kinds) != 1 or len(slacks) != 1:
            start = block.splitlines()[0]
            raise FlowError(f"path '{start}' needs one type and one slack")
        worst[kinds[0]] = min(worst.get(kinds[0], slacks[0]), slacks[0])

    # Compare the worst paths with the session's worst slacks
    for kind in ("max", "min"):
        if kind not in worst:
            raise FlowError(f"the {corner} report has no {kind} paths")
        if kind not in session:
            raise FlowError(f"the {corner} report has no worst {kind} slack")
        if abs(worst[kind] - session[kind]) > 0.0015:
            raise FlowError(f"the worst {kind} path at {corner} has {worst[kind]} of slack, "
                            f"but the session's worst slack is {session[kind]}")
    return worst


def worst_over_corners(slacks, kind, corners=CORNERS):
    """Worst slack of one path type over the given corners, each of which must be present."""
    missing = [corner for corner in corners if (corner, kind) not in slacks]
    if missing:
        raise FlowError(f"no {kind} paths at corner {', '.join(missing)}")
    return min(slacks[(corner, kind)] for corner in corners)


def check_derates(sdc_text):
    """Refuse constraints whose timing derates are not the specification's 5 %."""
    found = {}
    for line in sdc_text.splitlines():
        match = DERATE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise FlowError(f"unparsed derate line: {line!r}") from error
    for edge, value in DERATES.items():
        if edge not in found:
            raise FlowError(f"the constraints have no {edge} derate")
        if abs(found[edge] - value) > 1e-6:
            raise FlowError(f"the {edge} derate is {found[edge]}, not {value}")


def route_violations(metrics, drc_text):
    """Detailed-routing violations, counted in the metrics and in the router's report alike."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"the routing metrics have no {key}")
    count = metrics[key]
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{key} is {count!r}, not a count")
    listed = sum(1 for line in drc_text.splitlines() if VIOLATION.match(line))
    if listed != count:
        raise FlowError(f"{key} is {count}, but the router's report lists {listed}")
    return count


def figures(work):
    """Read the three figures of a finished run under the flow's WORK_HOME `work`."""
    work = Path(work)
    reports = work / "reports" / DESIGN_FOLDER
    logs = work / "logs" / DESIGN_FOLDER
    results = work / "results" / DESIGN_FOLDER

    check_derates(read_text(results / "6_1_fill.sdc", "the final constraints"))
    slacks = {}
    for corner in CORNERS:
        text = read_text(reports / f"6_{corner}_slack.rpt", f"the {corner} report")
        for kind, slack in corner_slacks(text, corner).items():
            slacks[(corner, kind)] = slack
    setup = worst_over_corners(slacks, "max")
    hold = worst_over_corners(slacks, "min")

    violations = route_violations(read_metrics(logs / "5_2_route.json"),
                                  read_text(reports / "5_route_drc.rpt", "the router's report"))
    final = read_metrics(logs / "6_report.json")
    size = {}
    for name in ("count", "area"):
        key = f"finish__design__instance__{name}__stdcell"
        if key not in final:
            raise FlowError(f"the flow's metrics have no {key}")
        size[name] = final[key]
    return {"slacks": slacks, "setup": setup, "hold": hold, "violations": violations,
            "cells": size["count"], "area": size["area"]}


def flow_environment(environment=None):
    """Return the environment for the flow's make, without the settings of an outer make.

    Under `make test` the outer make's -j and jobserver reach the flow through MAKEFLAGS, and
    the stock flow then stops at once with no rule for 2_1_floorplan.sdc.
    """
    environment = dict(os.environ if environment is None else environment)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def run(work, flow_home):
    """Run the stock flow from synthesis to its final report in `work`."""
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"{flow_home} holds no ORFS Makefile")

    # Start from an empty work folder, because make would keep old results
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    target = work / "logs" / DESIGN_FOLDER / "6_report.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", str(target)]
    print("flow: " + " ".join(command), flush=True)

    # Run the flow, echoing each finished step
    # signoff's bench time-out stops a hung flow.
    began = time.monotonic()
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=flow_environment())
        for line in process.stdout:
            log.write(line)
            if STEP.match(line):
                step, seconds = line.split()[:2]
                print(f"flow: step {step} took {seconds} s", flush=True)
        process.wait()
    elapsed = time.monotonic() - began
    if process.returncode != 0:
        raise FlowError(f"the flow failed with exit code {process.returncode}, see {work / 'flow.log'}")
    print(f"flow: finished in {elapsed:.0f} s", flush=True)
    return elapsed


def main():
    parser = argparse.ArgumentParser(description="Run the logic through the stock OpenROAD flow")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.run_dir:
        sys.exit("flow: no run folder (set SIGNOFF_DIR or give --run-dir)")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("flow: FLOW_HOME is not set")

    read_signoff_netlist("flow")
    work = Path(args.run_dir) / "orfs"
    try:
        run(work, flow_home)
        found = figures(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")

    # Report each corner, then the figures
    for (corner, kind), slack in sorted(found["slacks"].items()):
        check = "setup" if kind == "max" else "hold"
        print(f"flow: {check} slack at {corner} {slack:.3f} ns", flush=True)
    print(f"flow: {found['cells']} cells, {found['area']:.0f} um2", flush=True)
    print(f"setup_slack_ns = {found['setup']:.3f}", flush=True)
    print(f"hold_slack_ns = {found['hold']:.3f}", flush=True)
    print(f"route_violations = {found['violations']}", flush=True)


if __name__ == "__main__":
    main()
