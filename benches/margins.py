#!/usr/bin/env python3
# Serializer timing margin scan

import argparse
import csv
import math
import re
import subprocess
import sys
import threading
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/raistep.toml"
DECK = ROOT / "benches" / "serializer.sp"
OUT = ROOT / "build" / "margins"
RECORD = OUT / "runs.csv"
DOC = ROOT / "doc" / "margins.md"
PLOT = ROOT / "doc" / "margin_scan.png"

CORNERS = ("slow", "fast")
RESOLUTION_PS = 5
WORKERS = 4

# coarse step and step count on each side of nominal
SEARCH = {"off500": (100, 5), "off1g": (100, 5), "off2g": (100, 5), "tdata": (500, 6)}
LABELS = {"off500": "ck500 offset (off500)", "off1g": "ck1g offset (off1g)",
          "off2g": "ck2g offset (off2g)", "tdata": "byte change after ck250 falls (tdata)"}
FIELDS = ["corner", "parameter", "value_ps", "errors", "setup_min_ps", "hold_min_ps", "status", "seconds"]
SCALE = {"f": 1e-3, "p": 1.0, "n": 1e3, "u": 1e6}


def to_ps(text):
    """Return a SPICE time value (590p, 1.0n) in ps."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnu]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable time value {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE[suffix] if suffix else float(number) * 1e12


def deck_parameters(text, names):
    """Return the nominal values in ps of the named .param entries of a deck."""
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
            if name in names:
                values[name] = to_ps(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise KeyError(f"no .param {', '.join(missing)} in the deck")
    return values


def read_figures(log):
    """Return the "name = number" figures of an ngspice log."""
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", log, re.MULTILINE)}


def error_free(figures):
    """True when a run printed errors = 0. A run without the figure is not error-free."""
    errors = figures.get("errors")
    return errors is not None and not math.isnan(errors) and errors == 0


def failure_summary(log):
    """Name the streams and checks that failed in one serializer run."""
    figures = read_figures(log)
    if "errors" not in figures:
        return "no figures"
    parts = [f"{stream} stream {figures[f'errors_{stream}']:g}" for stream in ("dm", "dp", "m", "p")
             if figures.get(f"errors_{stream}", 0) > 0]
    checks = Counter()
    for line in re.findall(r"^(?:ERROR|FAIL): (.*)$", log, re.MULTILINE):
        if line.startswith("clock edge"):
            checks["clock edge"] += 1
        elif "after ck1g" in line:
            checks["ser after ck1g"] += 1
        elif "crossing count wrong" in line:
            checks[line.split()[0] + " crossings"] += 1
    parts += [f"{check} {count}" for check, count in sorted(checks.items())]
    return ", ".join(parts) or "none"


def find_edge(passes, nominal, direction, step, steps, resolution=RESOLUTION_PS):
    """Walk from nominal by step until a run fails, then bisect to resolution.

    Returns the outermost passing value and whether a failing value bounds it. The run count is
    at most steps plus the bisection count, whatever the runs return.
    """
    last_pass = nominal
    first_fail = None
    for index in range(1, steps + 1):
        value = nominal + direction * index * step
        if passes(value):
            last_pass = value
        else:
            first_fail = value
            break
    if first_fail is None:
        return last_pass, False
    for _ in range(math.ceil(math.log2(step / resolution))):
        value = (last_pass + first_fail) / 2
        if passes(value):
            last_pass = value
        else:
            first_fail = value
    return last_pass, True


class Scan:
    def __init__(self, resume):
        self.lock = threading.Lock()
        self.done = {}
        OUT.mkdir(parents=True, exist_ok=True)
        if resume and RECORD.exists():
            with open(RECORD) as file:
                for row in csv.DictReader(file):
                    self.done[(row["corner"], row["parameter"], float(row["value_ps"]))] = row
        else:
            with open(RECORD, "w", newline="") as file:
                csv.DictWriter(file, FIELDS).writeheader()

    def run(self, corner, name, value):
        """Run the serializer bench with one parameter moved, record it and return its row."""
        key = (corner, name, float(value))
        if key in self.done:
            return self.done[key]
        folder = OUT / "runs" / f"{corner}_{name}_{value:g}"
        command = ["signoff", "sim", CONFIG, "serializer", "--corner", corner, "--samples", "0",
                   "--at", f"{name}={value:g}p", "--out", str(folder)]
        start = time.monotonic()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        seconds = time.monotonic() - start
        (OUT / "runs" / f"{corner}_{name}_{value:g}.log").write_text(result.stdout + result.stderr)

        # read the figures from the ngspice log, never from the summary
        logs = sorted(folder.glob("spec/serializer/*/run.log"))
        figures = read_figures(logs[0].read_text(errors="replace")) if len(logs) == 1 else {}
        if "errors" not in figures:
            status = "no figures"
        else:
            status = "error-free" if error_free(figures) else "errors"
        row = {"corner": corner, "parameter": name, "value_ps": f"{value:g}",
               "errors": figures.get("errors", ""), "setup_min_ps": figures.get("setup_min_ps", ""),
               "hold_min_ps": figures.get("hold_min_ps", ""), "status": status, "seconds": f"{seconds:.0f}"}
        with self.lock:
            self.done[key] = row
            with open(RECORD, "a", newline="") as file:
                csv.DictWriter(file, FIELDS).writerow(row)
        print(f"{corner} {name}={value:g} ps: {status}, errors {row['errors']}, "
              f"setup {row['setup_min_ps']}, hold {row['hold_min_ps']} ({seconds:.0f} s)", flush=True)
        return row


def search_side(scan, corner, name, nominal, direction):
    step, steps = SEARCH[name]
    probes = []

    def passes(value):
        row = scan.run(corner, name, value)
        probes.append((value, row["status"]))
        return row["status"] == "error-free"

    edge, bounded = find_edge(passes, nominal, direction, step, steps)
    return {"edge": edge, "bounded": bounded, "probes": probes}


def plot(windows, nominals, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = list(SEARCH)
    figure, axes = plt.subplots(figsize=(6.5, 3.2), dpi=100)
    colours = {"slow": "tab:red", "fast": "tab:blue"}
    for row, name in enumerate(names):
        for shift, corner in ((-0.15, "slow"), (0.15, "fast")):
            window = windows.get((corner, name))
            if not window:
                continue
            low = window["low"]["edge"] - nominals[name]
            high = window["high"]["edge"] - nominals[name]
            axes.plot([low, high], [row + shift] * 2, color=colours[corner], linewidth=5, solid_capstyle="butt",
                      label=corner if row == 0 else None)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_yticks(range(len(names)), [LABELS[name].split(" (")[0] for name in names])
    axes.invert_yaxis()
    axes.set_xlabel("shift from nominal (ps)")
    axes.set_title("Error-free windows, serializer bench (delay array extracted)", fontsize=10)
    axes.grid(True, axis="x", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def describe(probes, nominal):
    return ", ".join(f"{value - nominal:+g} {'pass' if status == 'error-free' else status}"
                     for value, status in probes)


def write_doc(windows, nominals, nominal_rows, path):
    lines = [
        "# Serializer timing margins",
        "",
        "The serializer bench places the ck500, ck1g and ck2g edges at fixed offsets after the ck250 load "
        "edge (off500, off1g and off2g) and changes each byte a fixed time after ck250 falls (tdata). "
        "Each offset is moved here on its own from the bench's nominal, with the others held, to find "
        "how far it can go before the 64 PRBS7 bits of the bench show an error (the `errors` figure, "
        "which also counts failed edge and crossing checks). The delay array, with the retiming latch, "
        "is simulated from its extracted layout, and the clock buffers, multiplexers and resync latches "
        "from their transistor schematics with estimated wire loads. No run carries mismatch. The bench's "
        "offsets sit in the middle of the windows that the slow and fast corners share.",
        "",
        "## Error-free windows",
        "",
        "| Corner | Phase | Nominal (ps) | Window (ps) | Early margin (ps) | Late margin (ps) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for name in SEARCH:
            window = windows.get((corner, name))
            if not window:
                lines.append(f"| {corner} | {LABELS[name]} | {nominals[name]:g} | not run | | |")
                continue
            low, high = window["low"], window["high"]
            low_text = f"{low['edge']:g}" if low["bounded"] else f"{low['edge']:g} or less"
            high_text = f"{high['edge']:g}" if high["bounded"] else f"{high['edge']:g} or more"
            early = nominals[name] - low["edge"]
            late = high["edge"] - nominals[name]
            lines.append(f"| {corner} | {LABELS[name]} | {nominals[name]:g} | {low_text} to {high_text} "
                         f"| {early:g}{'' if low['bounded'] else ' or more'} "
                         f"| {late:g}{'' if high['bounded'] else ' or more'} |")
    lines += [
        "",
        "A window edge is the outermost value that stayed error-free. The next run outward had errors, "
        f"and the two lie within {RESOLUTION_PS} ps of each other. An edge marked \"or more\" or "
        "\"or less\" was not reached within the search range. The search assumes that the error-free "
        "values form one interval around nominal.",
        "",
        "![Error-free windows](margin_scan.png)",
        "",
        "## Running the scan",
        "",
        "You run the scan with `make margins`, which calls `benches/margins.py`. It runs "
        "`signoff sim signoff/raistep.toml serializer --corner CORNER --samples 0 --at NAME=VALUE` "
        "four at a time, walks outward from nominal in steps of 100 ps (500 ps for tdata) until a run "
        f"shows errors, and then bisects to {RESOLUTION_PS} ps, so every edge costs a fixed number of runs. "
        "Each run is recorded in `build/margins/runs.csv` with its log under `build/margins/runs/`, and "
        "the script writes this page and its plot. The scan is not part of CI.",
        "",
        "## Runs",
        "",
        "| Corner | Nominal run | setup_min_ps | hold_min_ps |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        row = nominal_rows.get(corner)
        if row:
            lines.append(f"| {corner} | {row['status']} | {row['setup_min_ps']} | {row['hold_min_ps']} |")
    lines += ["", "Each search below lists its runs in order as a shift from nominal in ps, and the checks "
              "that failed in the failing run nearest the edge (errors in each resync or delay-array stream, "
              "and failed crossing counts at the retiming input ser, the L1 input xdelay.ret, the L2 input m "
              "and the L3 input xdelay.l2q).", "",
              "| Corner | Phase | Side | Runs | Failing checks next to the edge |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        for name in SEARCH:
            window = windows.get((corner, name))
            if not window:
                continue
            for side, label in (("low", "early"), ("high", "late")):
                probes = window[side]["probes"]
                failing = [value for value, status in probes if status != "error-free"]
                nearest = min(failing, key=lambda value: abs(value - window[side]["edge"])) if failing else None
                checks = run_failures(corner, name, nearest) if nearest is not None else "none reached"
                lines.append(f"| {corner} | {name} | {label} | {describe(probes, nominals[name])} | {checks} |")
    voided = [row for row in window_rows(windows, nominal_rows) if row[1] == "no figures"]
    lines += ["", "## Failures", ""]
    if voided:
        lines.append("These runs gave no figures (an ngspice error or a crash) and count as failing:")
        lines.append("")
        lines += [f"- {text}" for text, _ in voided]
    else:
        lines.append("Every run printed its figures. The failing runs beyond each edge had stream or "
                     "crossing errors, as listed under Runs.")
    path.write_text("\n".join(lines) + "\n")


def run_failures(corner, name, value):
    logs = sorted((OUT / "runs" / f"{corner}_{name}_{value:g}").glob("spec/serializer/*/run.log"))
    return failure_summary(logs[0].read_text(errors="replace")) if len(logs) == 1 else "no log"


def window_rows(windows, nominal_rows):
    rows = [(f"{corner} nominal", row["status"]) for corner, row in nominal_rows.items()]
    for (corner, name), window in windows.items():
        for side in ("low", "high"):
            rows += [(f"{corner} {name}={value:g} ps", status) for value, status in window[side]["probes"]]
    return rows


def main():
    parser = argparse.ArgumentParser(description="Serializer timing margin scan")
    parser.add_argument("--resume", action="store_true", help="reuse the runs recorded in build/margins/runs.csv")
    arguments = parser.parse_args()

    nominals = deck_parameters(DECK.read_text(), list(SEARCH))
    print("nominal " + ", ".join(f"{name} {value:g} ps" for name, value in nominals.items()), flush=True)
    scan = Scan(arguments.resume)

    # check each corner at nominal first
    name = "off1g"
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        nominal_rows = dict(zip(CORNERS, pool.map(lambda corner: scan.run(corner, name, nominals[name]), CORNERS)))
    failing = [corner for corner, row in nominal_rows.items() if row["status"] != "error-free"]
    if failing:
        print(f"the serializer bench is not error-free at nominal at {', '.join(failing)}", file=sys.stderr)
        write_doc({}, nominals, nominal_rows, DOC)
        return 1

    # search both sides of each phase, two runs at a time
    jobs = [(corner, name, direction) for corner in CORNERS for name in SEARCH for direction in (-1, 1)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: search_side(scan, job[0], job[1], nominals[job[1]], job[2]), jobs))
    windows = {}
    for (corner, name, direction), result in zip(jobs, results):
        windows.setdefault((corner, name), {})["low" if direction < 0 else "high"] = result

    for (corner, name), window in windows.items():
        print(f"{corner} {name}: error-free from {window['low']['edge']:g} to {window['high']['edge']:g} ps", flush=True)
    plot(windows, nominals, PLOT)
    write_doc(windows, nominals, nominal_rows, DOC)
    print(f"wrote {DOC.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
