#!/usr/bin/env python3
# Crossed corners of the block benches

import json
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from raistep.corners import locked_corner, write_header  # noqa: E402
from raistep.spice import write_spiceinit  # noqa: E402

CONFIG = ROOT / "signoff" / "raistep.toml"
LIMITS = ROOT / "signoff" / "raistep.limits.toml"
PENDING = ROOT / "signoff" / "pending"
OUT = ROOT / "build" / "crossed"
DOC = ROOT / "doc" / "crossed_corners.md"
RESULTS = OUT / "results.json"
BENCHES = ("combiner", "serializer", "lane", "resync")
WORKERS = 4

# Mismatch samples per bench at the points that run through signoff. The passive points run
# on their own header without the kit's mismatch sections, so they stay nominal.
SAMPLES = {"resync": 10}

# Figures kept for the record, not judged
RECORDED = {
    "lane": [("post_code", "trained post code", ""), ("model_eye_height_mv", "model eye height", "mV"),
             ("model_eye_width_ui", "model eye width", "UI")],
    "resync": [("skew_delay_array_ps", "delay array skew", "ps")],
}

# Points that the supply and temperature ranges allow but no locked corner covers. A point with
# "at" moves a locked corner through signoff. A point with "header" needs passives that no
# locked corner pairs with its process, so it runs the bench on its own header.
POINTS = [
    {"name": "ss_cold", "about": "ss, 1.14 V, -40 °C, res and cap wcs", "corner": "slow", "at": {"temp": -40}},
    {"name": "ff_hot", "about": "ff, 1.14 V, 125 °C, res and cap bcs", "corner": "fast",
     "at": {"temp": 125, "vdd": 1.14}},
    {"name": "ss_passives_bcs", "about": "ss, 1.14 V, 125 °C, res and cap bcs", "corner": "slow",
     "header": {"res": "bcs", "cap": "bcs"}},
    {"name": "ff_passives_wcs", "about": "ff, 1.26 V, -40 °C, res and cap wcs", "corner": "fast",
     "header": {"res": "wcs", "cap": "wcs"}},
]


def pending_rows(path=PENDING, config="raistep"):
    """Return the names of the rows that the pending list holds open, from keys CONFIG:spec:ROW."""
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == config and parts[1] == "spec":
            names.add(parts[2])
    return names


def bench_rows(benches=BENCHES, files=(LIMITS, CONFIG), sampled=tuple(SAMPLES), pending=None):
    """Return the rows that judge the named benches at the crossings.

    A row with mismatch samples is kept only for a bench in sampled. Where two rows hold the same
    figure to the same limit, the one without a corner list is kept.
    """
    pending = pending_rows() if pending is None else pending
    rows, seen = [], {}
    for path in files:
        with open(path, "rb") as file:
            specs = tomllib.load(file).get("spec", [])
        for spec in specs:
            bench, _, figure = spec.get("figure", "").partition(".")
            if bench not in benches or ("samples" in spec and bench not in sampled):
                continue
            row = {"name": spec["name"], "bench": bench, "figure": figure, "min": spec.get("min"),
                   "max": spec.get("max"), "unit": spec.get("unit", ""), "stretch": bool(spec.get("stretch")),
                   "samples": spec.get("samples", 0), "pending": spec["name"] in pending}
            key = (bench, figure, row["min"], row["max"])
            if key in seen:
                if "corners" not in spec:
                    rows[seen[key]] = row
                continue
            seen[key] = len(rows)
            rows.append(row)
    return rows


def bench_config(name, config=CONFIG):
    with open(config, "rb") as file:
        benches = tomllib.load(file).get("bench", [])
    for bench in benches:
        if bench["name"] == name:
            return bench
    raise KeyError(f"no bench {name!r} in {config}")


def holds(row, value):
    if value is None or value != value:
        return False
    return (row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])


def judge(figures, rows):
    """Return (row, value, verdict) for each row. A missing or unreadable figure fails."""
    return [(row, figures.get(row["figure"]), holds(row, figures.get(row["figure"]))) for row in rows]


def worst(row, values):
    """Return the value of the samples that lies worst against the row, or None if any is missing."""
    if not values or any(value is None or value != value for value in values):
        return None
    return max(values) if row["max"] is not None else min(values)


def judge_run(result, rows):
    """Return (row, worst value, verdict) over the samples of one run.

    A row holds only if the run exited cleanly, gave every sample it owes and every sample holds it.
    """
    clean = not run_problems(result)
    verdicts = []
    for row in rows:
        values = [sample["figures"].get(row["figure"]) for sample in result["samples"]]
        held = clean and all(holds(row, value) for value in values)
        verdicts.append((row, worst(row, values), held))
    return verdicts


def run_problems(result):
    problems = []
    if result["exit"] != 0 and not result.get("exit_is_missed_rows"):
        problems.append(f"exit {result['exit']}")
    expected = max(result.get("mismatch", 0), 1)
    if len(result["samples"]) != expected:
        problems.append(f"{len(result['samples'])} runs where {expected} were expected")
    empty = [sample["label"] for sample in result["samples"] if not sample["figures"]]
    if empty:
        problems.append("no figures from " + ", ".join(empty))
    return problems


def failures(results, rows):
    """Return (point, bench, row, value) for each gating row that fails, and the runs that failed."""
    failed, broken = [], []
    for (name, bench), result in results.items():
        problems = run_problems(result)
        if problems:
            broken.append((name, bench, "; ".join(problems)))
        for row, value, held in judge_run(result, [row for row in rows if row["bench"] == bench]):
            if not held and not row["stretch"] and not row.get("pending"):
                failed.append((name, bench, row, value))
    return failed, broken


def read_figures(log):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+|nan)\s*$", log, re.MULTILINE)}


def sample_key(folder):
    numbers = re.findall(r"\d+", folder.name)
    return (int(numbers[-1]) if numbers else -1, folder.name)


def read_folder(run):
    """Return the figures that the logs of one run folder print."""
    return read_figures("".join((run / log).read_text(errors="replace")
                                for log in ("run.log", "post.log", "command.log") if (run / log).is_file()))


def read_runs(folder, bench):
    """Return each run folder of a signoff sim under folder with the figures of its logs."""
    samples = []
    for run in sorted((path for path in (folder / "spec" / bench).glob("*") if path.is_dir()), key=sample_key):
        samples.append({"label": run.name, "figures": read_folder(run)})
    return samples


def extractions(config=CONFIG):
    """Return the extracted netlist of each drawn cell of the configuration."""
    with open(config, "rb") as file:
        cells = tomllib.load(file).get("cell", [])
    return {cell["name"]: ROOT / cell["extracted"] for cell in cells if "extracted" in cell}


def subcircuits(path):
    """Return the lower-case names of the subcircuits that a netlist defines."""
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def drawn_schematics(config=CONFIG, extracted=None):
    """Return the schematic files of the drawn cells whose every subcircuit an extraction defines.
    A file that also defines a subcircuit used on its own (etspc_resync beside txout) stays."""
    extracted = extractions(config) if extracted is None else extracted
    defined = set()
    for path in extracted.values():
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} is missing (make extract writes the extractions)")
        defined |= subcircuits(path)
    with open(config, "rb") as file:
        cells = tomllib.load(file).get("cell", [])
    files = set()
    for cell in cells:
        if "extracted" in cell:
            schematic = cell["schematic"]
            for name in [schematic] if isinstance(schematic, str) else schematic:
                names = subcircuits(ROOT / name)
                if names and names <= defined:
                    files.add(name)
    return files


def own_deck(deck, header, extracted=None, replaced=None):
    """Return a bench deck that includes header and the drawn cells' extractions under its title,
    and the other cells by absolute path. The deck's own includes of a drawn cell's schematic
    files are dropped, because its extraction defines the same subcircuits."""
    extracted = extractions() if extracted is None else extracted
    replaced = drawn_schematics(extracted=extracted) if replaced is None else replaced
    title, body = deck.split("\n", 1)
    pattern = r"^\.include\s+(circuits/\w+\.sp)\s*$"
    if not re.search(pattern, body, re.MULTILINE):
        raise ValueError("the deck includes no cell from circuits/")

    def include(match):
        if match.group(1) in replaced:
            return f"* {match.group(1)} comes from its extraction"
        return f".include {ROOT / match.group(1)}"

    body = re.sub(pattern, include, body, flags=re.MULTILINE)
    drawn = "".join(f".include {path}\n" for path in extracted.values())
    return f"{title}\n.include {header}\n{drawn}{body}"


def cell_netlist(bench, cells, path, extracted=None):
    """Write the cells of a command bench into one netlist, drawn cells from their extraction and
    the others from their schematic, and return its path."""
    extracted = extractions() if extracted is None else extracted
    parts = [f"* cells of the {bench} bench\n"]
    for cell in cells:
        source = extracted.get(cell, ROOT / "circuits" / f"{cell}.sp")
        if not source.is_file():
            raise FileNotFoundError(f"{source} is missing (make extract writes the extractions)")
        parts.append(f"\n* {cell}\n" + source.read_text())
    path = Path(path)
    path.write_text("".join(parts))
    return path


def bench_environment(point, folder, settings):
    return dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD=f"{settings['vdd']:g}",
                SIGNOFF_TEMP=f"{settings['temp']:g}", SIGNOFF_PROCESS=settings["process"],
                SIGNOFF_CORNER=point["name"], OPENBLAS_NUM_THREADS="1")


def run_signoff(point, bench, folder):
    samples = SAMPLES.get(bench, 0)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", point["corner"],
               "--samples", str(samples), "-j", str(WORKERS if samples else 1), "--out", str(folder)]
    for key, value in point["at"].items():
        command += ["--at", f"{key}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return command, result.returncode, result.stdout + result.stderr, read_runs(folder, bench)


def run_own_header(point, bench, folder):
    folder.mkdir(parents=True, exist_ok=True)
    settings = dict(locked_corner(point["corner"]), **point["header"])
    write_header(folder / "header.spice", **settings)
    write_spiceinit(folder)
    config = bench_config(bench)
    environment = bench_environment(point, folder, settings)

    # run a command bench on the cells of its list
    if "command" in config:
        cell_netlist(bench, config["cell"], folder / "cells.spice")
        command = shlex.split(config["command"])
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "command.log").write_text(log)
        return command, result.returncode, log, [{"label": "nominal", "figures": read_figures(result.stdout)}]

    # run the deck, then its post script on what the deck wrote
    deck = folder / f"{bench}.sp"
    deck.write_text(own_deck((ROOT / config["deck"]).read_text(), folder / "header.spice"))
    command = ["ngspice", "-b", deck.name]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    code, log, figures_text = result.returncode, result.stdout + result.stderr, result.stdout
    (folder / "run.log").write_text(log)
    if "post" in config and code == 0:
        post = shlex.split(config["post"])
        command += ["&&"] + post
        result = subprocess.run(post, cwd=ROOT, env=environment, capture_output=True, text=True)
        code, log, figures_text = result.returncode, log + result.stdout + result.stderr, figures_text + result.stdout
        (folder / "post.log").write_text(result.stdout + result.stderr)
    return command, code, log, [{"label": "nominal", "figures": read_figures(figures_text)}]


def exit_is_missed_rows(code, log):
    """Whether signoff sim exited 1 only because a row missed its limit, with every figure measured."""
    return (code == 1 and re.search(r"^row \S+, missed", log, re.MULTILINE) is not None
            and re.search(r"not measured|gave no value|Traceback|[Ee]rror", log) is None)


def run_point(point, bench):
    folder = OUT / f"{point['name']}_{bench}"
    start = time.monotonic()
    run = run_signoff if "at" in point else run_own_header
    command, code, log, samples = run(point, bench, folder)
    seconds = time.monotonic() - start
    (OUT / f"{point['name']}_{bench}.log").write_text(f"{' '.join(command)}\n{log}")
    mismatch = SAMPLES.get(bench, 0) if "at" in point else 0
    result = {"samples": samples, "command": " ".join(command), "exit": code, "seconds": seconds,
              "mismatch": mismatch, "exit_is_missed_rows": exit_is_missed_rows(code, log)}
    counted = sum(len(sample["figures"]) for sample in samples)
    print(f"{point['name']} {bench}: exit {code}, {len(samples)} run(s), {counted} figures ({seconds:.0f} s)",
          flush=True)
    return result


def show(value, unit):
    return "missing" if value is None else f"{value:.4g} {unit}".strip()


def limit_text(row):
    return " and ".join(text for text in (f"at least {row['min']:g}" if row["min"] is not None else "",
                                          f"at most {row['max']:g}" if row["max"] is not None else "") if text)


def verdict_text(row, held):
    if held:
        return "ok"
    if row["stretch"]:
        return "missed, stretch"
    return "missed, pending" if row.get("pending") else "FAIL"


def recorded_text(result, figure, unit):
    values = [sample["figures"].get(figure) for sample in result["samples"]]
    if not values or None in values:
        return "missing"
    if len(values) == 1:
        return show(values[0], unit)
    return f"{show(min(values), unit)} to {show(max(values), unit)}"


def write_doc(results, rows, path):
    sampled = [(point["name"], bench) for point in POINTS for bench in BENCHES
               if results[(point["name"], bench)]["mismatch"]]
    sampled_text = " and ".join(sorted({name for name, _ in sampled}))
    sampled_benches = sorted({bench for _, bench in sampled})
    stretch = [row for row in rows if row["stretch"]]
    lines = [
        "# Crossed corners of the block benches",
        "",
        "The locked corners pair slow transistors with a hot, low supply and fast transistors with a cold, "
        "high one. The supply and temperature ranges of the specification (1.14 V to 1.26 V, -40 °C to 125 °C) "
        "also allow the crossings below, and the resistor and capacitor corners can fall against the "
        "transistor corner. The " + ", ".join(BENCHES[:-1]) + f" and {BENCHES[-1]} benches were run at each of "
        "these points and held to the same rows as at the locked corners. The specification sets the swing, "
        "eye, latency and jitter rows at the slow corner and the energy row at the typical corner, and every "
        "one of them is applied here to every crossing as a design check. The delay array and txout are "
        "simulated from their extracted layouts, and every other block from its transistor schematic with "
        "estimated wire loads.",
        "",
    ]
    if sampled:
        lines += [
            f"The {', '.join(sampled_benches)} bench carries {SAMPLES[sampled_benches[0]]} fixed-seed mismatch "
            f"samples at {sampled_text}, and the table gives the worst sample. The passive crossings run on a "
            "corner header without the kit's mismatch sections, so their runs are nominal, as is every run of "
            "the other benches.",
            "",
        ]
    if stretch:
        lines += [
            "Stretch rows are printed and gate nothing. These are "
            + ", ".join(f"{row['name']} ({row['figure']}, {limit_text(row)} {row['unit']})" for row in stretch)
            + ".",
            "",
        ]
    lines += ["| Point | Process, supply, temperature, passives | Run by |", "|---|---|---|"]
    for point in POINTS:
        how = ("signoff sim, --corner " + point["corner"] + " "
               + " ".join(f"--at {key}={value}" for key, value in point["at"].items())
               if "at" in point else "the bench on its own corner header")
        lines.append(f"| {point['name']} | {point['about']} | {how} |")

    # bench tables
    for bench in BENCHES:
        lines += ["", f"## {bench.capitalize()} bench", "",
                  "| Row | Limit | " + " | ".join(point["name"] for point in POINTS) + " |",
                  "|---|---|" + "---|" * len(POINTS)]
        verdicts = {point["name"]: judge_run(results[(point["name"], bench)],
                                             [row for row in rows if row["bench"] == bench]) for point in POINTS}
        for index, row in enumerate(row for row in rows if row["bench"] == bench):
            cells = []
            for point in POINTS:
                result = results[(point["name"], bench)]
                _, value, held = verdicts[point["name"]][index]
                text = show(value, row["unit"])
                if result["mismatch"]:
                    text += f", worst of {len(result['samples'])}"
                elif bench in SAMPLES:
                    text += ", nominal"
                if not held:
                    text += f" ({verdict_text(row, held)})" if row["stretch"] or row.get("pending") else " (fails)"
                cells.append(text)
            kind = ", stretch" if row["stretch"] else ", pending" if row.get("pending") else ""
            label = f"{row['name']} ({row['figure']}{kind})"
            lines.append(f"| {label} | {limit_text(row)} {row['unit']} | " + " | ".join(cells) + " |")
        for figure, about, unit in RECORDED.get(bench, []):
            cells = [recorded_text(results[(point["name"], bench)], figure, unit) for point in POINTS]
            lines.append(f"| {about} ({figure}) | recorded | " + " | ".join(cells) + " |")
        runs = " | ".join(f"{results[(point['name'], bench)]['seconds']:.0f} s" for point in POINTS)
        lines.append(f"| run time | | {runs} |")

        # every mismatch sample
        points = [point for point in POINTS if results[(point["name"], bench)]["mismatch"]]
        if points:
            figures = [(row["figure"], row["unit"]) for row in rows if row["bench"] == bench]
            figures += [(figure, unit) for figure, _, unit in RECORDED.get(bench, [])]
            figures = list(dict.fromkeys(figures))   # two rows may hold one figure
            lines += ["", f"The mismatch samples of the {bench} bench are these.", "",
                      "| Sample | " + " | ".join(f"{point['name']} {figure}" for point in points
                                                 for figure, _ in figures) + " |",
                      "|---|" + "---|" * (len(points) * len(figures))]
            count = max(len(results[(point["name"], bench)]["samples"]) for point in points)
            for index in range(count):
                cells = []
                for point in points:
                    samples = results[(point["name"], bench)]["samples"]
                    for figure, unit in figures:
                        cells.append(show(samples[index]["figures"].get(figure), unit)
                                     if index < len(samples) else "missing")
                lines.append(f"| {index + 1} | " + " | ".join(cells) + " |")

    # result
    failed, broken = failures(results, rows)
    missed = [(point["name"], row, value) for point in POINTS for bench in BENCHES
              for row, value, held in judge_run(results[(point["name"], bench)],
                                                [row for row in rows if row["bench"] == bench])
              if not held and row["stretch"]]
    open_rows = [(point["name"], row, value) for point in POINTS for bench in BENCHES
                 for row, value, held in judge_run(results[(point["name"], bench)],
                                                   [row for row in rows if row["bench"] == bench])
                 if not held and row.get("pending") and not row["stretch"]]
    lines += ["", "## Result", ""]
    if broken:
        lines += ["These runs failed, so their rows fail:", ""]
        lines += [f"- {name} {bench}: {problem}" for name, bench, problem in broken]
        lines.append("")
    if failed:
        lines += ["These rows fail at a crossed point:", ""]
        lines += [f"- {name}, {row['name']}: {show(value, row['unit'])} against {limit_text(row)} {row['unit']}"
                  for name, _, row, value in failed]
    else:
        lines.append("Every gating row holds at every crossed point.")
    if open_rows:
        lines += ["", "These rows stand open in signoff/pending, as at the locked corners, and are missed here too:",
                  ""]
        lines += [f"- {name}, {row['name']}: {show(value, row['unit'])} against {limit_text(row)} {row['unit']}"
                  for name, row, value in open_rows]
    if missed:
        lines += ["", "These stretch rows are missed, which gates nothing:", ""]
        lines += [f"- {name}, {row['name']}: {show(value, row['unit'])} against {limit_text(row)} {row['unit']}"
                  for name, row, value in missed]
    lines += [
        "",
        "## Running the crossings",
        "",
        "You run them with `make crossed`, which calls `benches/crossed.py`. The temperature and supply "
        "crossings use `signoff sim` on the locked corner with `--at`. The passive crossings write their own "
        "corner header from the PDK under `$PDK_ROOT` (raistep.corners). A deck bench is then run by ngspice "
        "with the cells included from circuits/, followed by its post script in the same folder. A command "
        "bench such as the lane is given the header, a netlist of the cells in its list and the environment "
        f"that signoff would set. Up to {WORKERS} single runs go at once, and each mismatch run goes alone "
        f"with {WORKERS} samples at a time. Every log is kept under `build/crossed/`. The script rewrites "
        "this page and exits non-zero when a gating row that is not pending fails, a run exits non-zero for "
        "any other reason than a missed row, or a run gives no figures. `python3 benches/crossed.py --page` "
        "writes the page again from the runs kept under `build/crossed/`. The crossings are not part of CI, "
        "and a full run takes about 45 minutes on 8 cores.",
    ]
    path.write_text("\n".join(lines) + "\n")
    return failed, broken


def schedule(points=POINTS, benches=BENCHES):
    """Return the single runs, longest first, and the mismatch runs, which go one at a time."""
    single, sampled = [], []
    for point in points:
        for bench in benches:
            (sampled if "at" in point and SAMPLES.get(bench) else single).append((point, bench))
    single.sort(key=lambda job: job[1] != "lane")
    return single, sampled


def save_results(results, path=RESULTS):
    """Keep each run's exit, time and command beside its folder, for --page."""
    kept = [{"point": name, "bench": bench, **{key: result[key] for key in
                                                ("command", "exit", "seconds", "mismatch")}}
            for (name, bench), result in results.items()]
    Path(path).write_text(json.dumps(kept, indent=1) + "\n")


def load_results(path=RESULTS):
    """Read the kept runs back with the figures of their folders and logs."""
    results = {}
    for kept in json.loads(Path(path).read_text()):
        name, bench = kept["point"], kept["bench"]
        log = (OUT / f"{name}_{bench}.log").read_text(errors="replace")
        folder = OUT / f"{name}_{bench}"
        if "at" in next(point for point in POINTS if point["name"] == name):
            samples = read_runs(folder, bench)
        else:
            samples = [{"label": "nominal", "figures": read_folder(folder)}]
        results[(name, bench)] = {**{key: kept[key] for key in ("command", "exit", "seconds", "mismatch")},
                                  "samples": samples,
                                  "exit_is_missed_rows": exit_is_missed_rows(kept["exit"], log)}
    missing = [(point["name"], bench) for point in POINTS for bench in BENCHES
               if (point["name"], bench) not in results]
    if missing:
        raise ValueError(f"{path} holds no run of " + ", ".join(f"{name} {bench}" for name, bench in missing))
    return results


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    rows = bench_rows()
    if sys.argv[1:] == ["--page"]:
        failed, broken = write_doc(load_results(), rows, DOC)
        print(f"wrote {DOC.relative_to(ROOT)} from the runs under {OUT.relative_to(ROOT)}", flush=True)
        return 1 if failed or broken else 0
    single, sampled = schedule()
    print(f"running {len(single)} single runs, {WORKERS} at a time, then {len(sampled)} mismatch runs",
          flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(lambda job: run_point(*job), single))
    outcomes += [run_point(*job) for job in sampled]
    results = {(point["name"], bench): outcome for (point, bench), outcome in zip(single + sampled, outcomes)}
    save_results(results)

    # print each figure against its row
    for point in POINTS:
        for bench in BENCHES:
            result = results[(point["name"], bench)]
            bench_only = [row for row in rows if row["bench"] == bench]
            for sample in result["samples"] if result["mismatch"] else []:
                for row, value, held in judge(sample["figures"], bench_only):
                    print(f"{point['name']:16} {sample['label']:22} {row['name']:22} "
                          f"{show(value, row['unit']):>14}  {verdict_text(row, held)}", flush=True)
            for row, value, held in judge_run(result, bench_only):
                limit = (f">= {row['min']:g}" if row["min"] is not None else "") + \
                        (f" <= {row['max']:g}" if row["max"] is not None else "")
                worst_of = f"worst of {len(result['samples'])}" if result["mismatch"] else ""
                print(f"{point['name']:16} {row['name']:22} {show(value, row['unit']):>14}  {limit.strip():>8}  "
                      f"{verdict_text(row, held)} {worst_of}".rstrip(), flush=True)
            for figure, _, unit in RECORDED.get(bench, []):
                for sample in result["samples"]:
                    print(f"{point['name']:16} {figure:22} {show(sample['figures'].get(figure), unit):>14}  "
                          f"recorded {sample['label'] if result['mismatch'] else ''}".rstrip(), flush=True)
    failed, broken = write_doc(results, rows, DOC)
    for name, bench, problem in broken:
        print(f"{name} {bench}: run failed, {problem}", flush=True)
    print(f"wrote {DOC.relative_to(ROOT)}", flush=True)
    return 1 if failed or broken else 0


if __name__ == "__main__":
    sys.exit(main())
