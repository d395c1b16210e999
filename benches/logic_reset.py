#!/usr/bin/env python3
# Logic reset test in Icarus and flop reset count in Yosys

import argparse
import json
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
TOP = "raistep_logic"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
BENCH_FIGURES = ("unknown_outputs", "outputs_off_reset")

# Yosys internal cells after synth: gates, and flops with and without an asynchronous reset or set
GATES = {"$_BUF_", "$_NOT_", "$_AND_", "$_NAND_", "$_OR_", "$_NOR_", "$_XOR_", "$_XNOR_",
         "$_ANDNOT_", "$_ORNOT_", "$_MUX_", "$_NMUX_", "$_MUX4_", "$_MUX8_", "$_MUX16_",
         "$_AOI3_", "$_OAI3_", "$_AOI4_", "$_OAI4_"}
RESET_FLOP = re.compile(r"^\$_(DFF_[NP][NP][01]|DFFE_[NP][NP][01][NP]|DFFSR_[NP]{3}|DFFSRE_[NP]{4})_$")
PLAIN_FLOP = re.compile(r"^\$_(DFF_[NP]|DFFE_[NP][NP]|SDFF_[NP][NP][01]|SDFFE_[NP][NP][01][NP]"
                        r"|SDFFCE_[NP][NP][01][NP])_$")


def figure(text, name):
    """Return the value printed once as `name = N`, or None if it is missing or repeated."""
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    return int(found[0]) if len(found) == 1 else None


def unknown_outputs(text):
    return figure(text, "unknown_outputs")


def outputs_off_reset(text):
    return figure(text, "outputs_off_reset")


def sources(rtl):
    found = sorted(path.resolve() for path in Path(rtl).glob("*.sv"))
    if not found:
        raise RuntimeError(f"no SystemVerilog sources in {rtl}")
    return found


def simulate(rtl, run_dir):
    """Compile and run the reset bench on the RTL in `rtl`, and return its two figures."""
    files = sources(rtl)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog or vvp is not on the PATH")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "logic_reset.vvp"

    # Compile
    print(f"logic_reset: compiling {len(files)} files from {rtl}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", str(image),
                               str(BENCH), *map(str, files)],
                              capture_output=True, text=True, cwd=run_dir)
    (run_dir / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # Simulate, echoing the log without its figures
    print("logic_reset: simulating", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    for line in simulated.stdout.splitlines():
        if not any(line.startswith(f"{name} = ") for name in BENCH_FIGURES):
            print(line, flush=True)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp exited with {simulated.returncode}:\n{simulated.stderr}")

    figures = {name: figure(simulated.stdout, name) for name in BENCH_FIGURES}
    missing = [name for name, value in figures.items() if value is None]
    if missing:
        raise RuntimeError(f"the bench printed no single {' or '.join(missing)} line")
    return figures


def run(rtl, run_dir):
    """Run the reset bench and return its count of unknown outputs."""
    return simulate(rtl, run_dir)["unknown_outputs"]


def read_library(liberty):
    """Map each Liberty cell to whether it holds state (an ff, latch or statetable group)."""
    text = Path(liberty).read_text()
    starts = [(match.start(), match.group(1))
              for match in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.MULTILINE)]
    if not starts:
        raise RuntimeError(f"no cell in {liberty}")
    library = {}
    for index, (start, name) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else len(text)
        library[name] = bool(re.search(r"^\s*(ff|latch|ff_bank|latch_bank|statetable)\s*\(",
                                       text[start:end], re.MULTILINE))
    return library


def classify(cell_type, library):
    """Return "reset" or "plain" for a flop, None for a gate, and raise on any other cell."""
    if cell_type in GATES:
        return None
    if RESET_FLOP.match(cell_type):
        return "reset"
    if PLAIN_FLOP.match(cell_type):
        return "plain"
    if cell_type in library:
        if library[cell_type]:
            raise RuntimeError(f"storage cell {cell_type} from the kit is not classified")
        return None
    raise RuntimeError(f"cell {cell_type} is not classified")


def count_flops(netlist, library, top=TOP):
    """Count the flops of `top` in a flattened Yosys JSON netlist, and those without a reset."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise RuntimeError(f"the netlist has no module {top}")
    flops = plain = 0
    for cell in modules[top].get("cells", {}).values():
        kind = classify(cell["type"], library)
        if kind is not None:
            flops += 1
            plain += kind == "plain"
    if flops == 0:
        raise RuntimeError(f"synthesis of {top} left no flop")
    return flops, plain


def synthesise(rtl, run_dir, top=TOP):
    """Synthesise the RTL with Yosys and return the flop count and the count without a reset."""
    files = sources(rtl)
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys is not on the PATH")
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
    if not liberty.is_file():
        raise RuntimeError(f"no Liberty file {liberty}")
    library = read_library(liberty)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / "logic_reset_synth.json"
    netlist.unlink(missing_ok=True)

    # Read the kit cells as black boxes and the RTL as the flow does, then map to Yosys cells
    # FSM recoding is left out, so that a state register keeps the bits that the RTL gives it.
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang -D SYNTHESIS --threads 1 --top {top} " + " ".join(map(str, files)),
        f"synth -flatten -nofsm -top {top}",
        f"write_json {netlist}",
    ])
    (run_dir / "logic_reset_synth.ys").write_text(script + "\n")
    print(f"logic_reset: synthesising {len(files)} files from {rtl} in Yosys", flush=True)
    synthesised = subprocess.run(["yosys", "-q", "-l", str(run_dir / "yosys.log"),
                                  "-s", str(run_dir / "logic_reset_synth.ys")],
                                 capture_output=True, text=True, cwd=run_dir)
    if synthesised.returncode != 0:
        raise RuntimeError(f"yosys failed:\n{synthesised.stdout}{synthesised.stderr}")
    if not netlist.is_file():
        raise RuntimeError("yosys wrote no netlist")

    flops, plain = count_flops(json.loads(netlist.read_text()), library, top)
    print(f"logic_reset: {flops} flops, {plain} without an asynchronous reset or set", flush=True)
    return flops, plain


def main():
    parser = argparse.ArgumentParser(description="Check the logic around reset and the resets of its flops")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL sources")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.run_dir:
        sys.exit("logic_reset: no run folder (set SIGNOFF_DIR or give --run-dir)")

    read_signoff_netlist("logic_reset")
    try:
        figures = simulate(args.rtl, args.run_dir)
        _, figures["flops_without_reset"] = synthesise(args.rtl, args.run_dir)
    except (RuntimeError, json.JSONDecodeError) as error:
        sys.exit(f"logic_reset: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()
