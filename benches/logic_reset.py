#!/usr/bin/env python3
# Logic reset test in Icarus

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from raistep.spice import read_signoff_netlist  # noqa: E402
BENCH = ROOT / "benches" / "logic_reset_tb.sv"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def unknown_outputs(text):
    """Return the count that the bench printed, or None if it printed none or several."""
    found = FIGURE.findall(text)
    return int(found[0]) if len(found) == 1 else None


def run(rtl, run_dir):
    """Compile and run the reset bench on the RTL in `rtl`, and return the count."""
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no SystemVerilog sources in {rtl}")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog or vvp is not on the PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "logic_reset.vvp"

    # Compile
    print(f"logic_reset: compiling {len(sources)} files from {rtl}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", str(image),
                               str(BENCH), *map(str, sources)],
                              capture_output=True, text=True, cwd=run_dir)
    (run_dir / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # Simulate
    print("logic_reset: simulating", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=run_dir, timeout=600)
    (run_dir / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    # Echo the log, leaving the figure to the last line
    for line in simulated.stdout.splitlines():
        if not FIGURE.match(line):
            print(line, flush=True)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp exited with {simulated.returncode}:\n{simulated.stderr}")
    count = unknown_outputs(simulated.stdout)
    if count is None:
        raise RuntimeError("the bench printed no single unknown_outputs line")
    return count


def main():
    parser = argparse.ArgumentParser(description="Count unknown outputs of the logic after reset")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL sources")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.run_dir:
        sys.exit("logic_reset: no run folder (set SIGNOFF_DIR or give --run-dir)")

    read_signoff_netlist("logic_reset")
    try:
        count = run(args.rtl, args.run_dir)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic_reset: {error}")
    print(f"unknown_outputs = {count}", flush=True)


if __name__ == "__main__":
    main()
