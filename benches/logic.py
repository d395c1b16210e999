#!/usr/bin/env python3
# Logic testbench on the model

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from raistep.spice import read_signoff_netlist  # noqa: E402

BINARY = ROOT / "build" / "logic" / "logic_tb"
FIGURES = ("failures", "cases")
FIGURE = re.compile(r"^(failures|cases) = ")


def characterised_parameters(run_dir, netlist):
    """Measure the driver at this corner and return its parameter file."""
    from raistep.characterise import characterise

    try:
        header = os.environ["SIGNOFF_HEADER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        sys.exit(f"logic: {error.args[0]} is not set")
    return characterise(Path(run_dir) / "characterise", header, netlist, vdd, corner, temp,
                        Path(run_dir) / f"driver_{corner}.params",
                        report=lambda message: print(message, flush=True))


def figures(text):
    """Return the figures that the testbench printed, or None if one is missing or repeated."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            return None
        values[name] = int(found[0])
    return values


def run(binary, params, run_dir, mode="cases", extra=()):
    """Run the testbench binary and return its output."""
    binary = Path(binary)
    if not binary.is_file():
        raise RuntimeError(f"{binary} is missing (make logic builds it)")
    command = [str(binary), f"+params={Path(params).resolve()}", f"+mode={mode}", *extra]
    print("logic: " + " ".join(command), flush=True)
    began = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True, cwd=run_dir, timeout=600)
    (Path(run_dir) / f"logic_{mode}.log").write_text(result.stdout + result.stderr)

    # Echo the log, leaving the figures to the last lines
    for line in result.stdout.splitlines():
        if not FIGURE.match(line):
            print(line, flush=True)
    print(result.stderr, end="", file=sys.stderr, flush=True)
    if result.returncode != 0:
        raise RuntimeError(f"the testbench exited with {result.returncode}")
    print(f"logic: testbench took {time.monotonic() - began:.1f} s", flush=True)
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="Run the logic testbench closed on the model")
    parser.add_argument("--binary", default=str(BINARY), help="testbench binary")
    parser.add_argument("--params", help="model parameter file, in place of a characterisation")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.run_dir:
        sys.exit("logic: no run folder (set SIGNOFF_DIR or give --run-dir)")
    run_dir = Path(args.run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)

    netlist = read_signoff_netlist("logic")

    # Characterise the driver at this corner, unless a parameter file is given
    if args.params:
        params = Path(args.params)
        print(f"logic: parameters from {params}, not characterised", flush=True)
    else:
        params = characterised_parameters(run_dir, netlist)

    try:
        output = run(args.binary, params, run_dir)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {error}")
    values = figures(output)
    if values is None:
        sys.exit("logic: the testbench did not print failures and cases once each")
    for name in FIGURES:
        print(f"{name} = {values[name]}", flush=True)


if __name__ == "__main__":
    main()
