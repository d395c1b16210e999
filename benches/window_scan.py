#!/usr/bin/env python3
# Resync window scan

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import resync_post  # noqa: E402
import resync_stimulus as stimulus  # noqa: E402
from raistep import revision  # noqa: E402

STEPS_PS = (10, 20, 30, 45, 60, 80, 100, 130)
POINTS = (("tt", 2.0e9), ("slow", 2.0e9), ("fast", 2.0e9), ("sf", 2.0e9), ("fs", 2.0e9), ("slow", 2.5e9))
EDGE_PS = 2.0
RUNS = ROOT / "build" / "window"
PAGE = ROOT / "doc" / "resync_window.md"


def run_name(corner, rate, step):
    return f"{corner}_{rate / 1e9:g}g_{step}ps"


def simulate(corner, rate, step, reuse=False):
    """One nominal run of the resync bench with the resync clock stepped by `step` ps."""
    out = RUNS / run_name(corner, rate, step)
    found = sorted(out.glob("spec/resync/*/resync.txt"))
    if reuse and len(found) == 1:
        print(f"reusing {run_name(corner, rate, step)}", flush=True)
        return found[0].parent
    # Name the unit interval too, because signoff sim would otherwise add the 2.5 Gb/s rows' own point.
    command = ["signoff", "sim", "signoff/raistep.toml", "resync", "--corner", corner, "--samples", "0",
               "--at", f"window={step}p", "--at", f"ui={1e12 / rate:g}p", "--out", str(out)]
    print(f"running {run_name(corner, rate, step)}", flush=True)
    log = out.with_suffix(".log")
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    found = sorted(out.glob("spec/resync/*/resync.txt"))
    if len(found) != 1:
        raise RuntimeError(f"{run_name(corner, rate, step)} left {len(found)} waveform files; see {log}")
    return found[0].parent


def offsets(folders):
    """Crossing delays by data offset (ps, positive where the data comes later), None where a crossing is lost."""
    table = {}
    for step, folder in folders.items():
        try:
            run = resync_post.Run(folder)
        except ValueError as error:
            print(f"step {step} ps: {error}", flush=True)
            table[step] = table[-step] = None
            continue
        delays = {}
        for side, sign in ((stimulus.LANE, 0), (stimulus.SETUP, 1), (stimulus.HOLD, -1)):
            try:
                values = []
                for stream in resync_post.STAGES["resync"]:
                    intervals = run.section(side)
                    _, delay, _ = run.resync_stream(stream).delays(intervals)
                    values.append(delay)
                delays[sign * step] = np.concatenate(values)
            except ValueError:
                delays[sign * step] = None
        for offset, values in delays.items():
            if offset == 0 and 0 in table and values is not None and table[0] is not None:
                if values.shape != table[0].shape or np.max(np.abs(values - table[0])) > 0.05e-12:
                    raise ValueError(f"the repeat at the lane's phase differs between runs at {step} ps")
            table.setdefault(offset, values)
    return dict(sorted(table.items()))


def window_edges(table, edge=EDGE_PS * 1e-12):
    """Plateau offset, setup and hold edges (ps), and the lane's distance from the plateau (ps).

    The plateau is the offset where the delays change least between its neighbours. An edge is
    the first offset outward from it at which a crossing moves by `edge` or more, or is lost.
    """
    keys = list(table)
    valid = [k for k in keys if table[k] is not None]
    if 0 not in valid:
        raise ValueError("the repeat at the lane's phase has lost a crossing")
    flatness = {}
    for i in range(1, len(keys) - 1):
        low, middle, high = table[keys[i - 1]], table[keys[i]], table[keys[i + 1]]
        if low is not None and middle is not None and high is not None:
            flatness[keys[i]] = float(np.max(np.abs(high - low)))
    if not flatness:
        raise ValueError("no three neighbouring offsets keep every crossing")
    plateau = min(flatness, key=lambda k: (flatness[k], abs(k)))
    reference = table[plateau]

    def first_edge(direction):
        ordered = [k for k in keys if (k - plateau) * direction > 0]
        ordered.sort(key=lambda k: abs(k - plateau))
        for k in ordered:
            if table[k] is None or np.max(np.abs(table[k] - reference)) >= edge:
                return k
        return None

    lane_distance = float(np.max(np.abs(table[0] - reference))) * 1e12
    return plateau, first_edge(1), first_edge(-1), lane_distance


def write_page(results, steps, tree):
    lines = [
        "# Resync window",
        "",
        "The resync latches open on the rising edge of the 2 GHz clock, and the delay array launches m, mb, p and pb on "
        "its falling edge. This page gives the window in which the data at the resync inputs may move while every "
        "differential crossing at the resync outputs (dm - dmb and dp - dpb) stays within "
        f"{EDGE_PS:g} ps of its value on the window's plateau.",
        "",
        "Each run of the resync bench (benches/resync.sp, fed from ser8 on the lane's phases) sends one byte three times: "
        "at the lane's phase, with the resync clock moved earlier by the step (the data later, the setup side) and "
        "with it moved later by the step (the data earlier, the hold side). The offsets below are the data's, "
        "positive where it comes later than in the lane. The plateau is the offset at which the crossings change "
        "least between its neighbours, and an edge is the first offset outward from it at which a crossing moves "
        f"by {EDGE_PS:g} ps or more, or is lost. The project rows hold the movement at +30 ps and -30 ps "
        "(+20 ps and -20 ps at 2.5 Gb/s) to 2 ps.",
        "",
        f"Made by `make window` (benches/window_scan.py) at revision {tree}, nominal runs on the "
        f"extracted delay array and txout, steps of {', '.join(str(step) for step in steps)} ps.",
        "",
        "| Corner | Rate (Gb/s) | Plateau (ps) | Setup edge (ps) | Hold edge (ps) | Lane's phase from the plateau (ps) |",
        "|---|---|---|---|---|---|",
    ]
    for (corner, rate), result in results.items():
        if isinstance(result, str):
            lines.append(f"| {corner} | {rate / 1e9:g} | failed: {result} | | | |")
            continue
        plateau, setup, hold, lane = result
        setup_text = f"{setup:+d}" if setup is not None else f"beyond +{max(steps)}"
        hold_text = f"{hold:+d}" if hold is not None else f"beyond -{max(steps)}"
        lines.append(f"| {corner} | {rate / 1e9:g} | {plateau:+d} | {setup_text} | {hold_text} | {lane:.2f} |")
    lines += ["", "An edge is known to the step of the scan only. A lane's phase more than "
              f"{EDGE_PS:g} ps from the plateau lies off it.", ""]
    PAGE.write_text("\n".join(lines))
    print(f"wrote {PAGE.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="Scan the resync window at every corner")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--reuse", action="store_true", help="measure the runs left by an earlier scan again")
    parser.add_argument("--point", action="append", help="CORNER:RATE_GBPS, one point of the scan alone "
                        "(the page is then not written)")
    args = parser.parse_args()
    if args.jobs < 1:
        sys.exit("window_scan: --jobs must be at least 1")
    points = POINTS
    if args.point:
        try:
            points = [(text.split(":")[0], float(text.split(":")[1]) * 1e9) for text in args.point]
        except (IndexError, ValueError):
            sys.exit(f"window_scan: --point takes CORNER:RATE_GBPS, got {args.point}")

    # Run every point and step, noting the revision that the runs are made on
    stamp = RUNS / "revision.txt"
    if args.reuse:
        try:
            tree = stamp.read_text().strip()
        except OSError:
            sys.exit(f"window_scan: {stamp} is missing, so the runs cannot be measured again")
    else:
        tree = revision.revision()
        RUNS.mkdir(parents=True, exist_ok=True)
        stamp.write_text(tree + "\n")
    jobs = [(corner, rate, step) for corner, rate in points for step in STEPS_PS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        folders = list(pool.map(lambda job: (job, simulate(*job, reuse=args.reuse)), jobs))

    # Find each point's window
    results = {}
    for corner, rate in points:
        chosen = {step: folder for (c, r, step), folder in folders if (c, r) == (corner, rate)}
        try:
            table = offsets(chosen)
            plateau, setup, hold, lane = window_edges(table)
            results[corner, rate] = (plateau, setup, hold, lane)
            print(f"{corner} at {rate / 1e9:g} Gb/s: plateau {plateau:+d} ps, setup edge {setup}, hold edge {hold}, "
                  f"lane {lane:.2f} ps from the plateau", flush=True)
        except ValueError as error:
            results[corner, rate] = str(error)
            print(f"{corner} at {rate / 1e9:g} Gb/s: {error}", flush=True)
    if points == POINTS:
        write_page(results, STEPS_PS, tree)
    if any(isinstance(result, str) for result in results.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
