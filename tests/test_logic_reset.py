# Logic reset test and flop reset check

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_reset = load("logic_reset")

FLOPS_KNOWN = """\
module raistep_logic (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic [6:0] d_i,
  output logic [6:0] q_o
);
  always_ff @(posedge clk_i) q_o[2:0] <= d_i[2:0];
  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) q_o[5:3] <= 3'b100;
    else q_o[5:3] <= d_i[5:3];
  always_ff @(posedge clk_i)
    if (!rst_ni) q_o[6] <= 1'b0;
    else q_o[6] <= d_i[6];
endmodule
"""

LATCH = """\
module raistep_logic (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic d_i,
  output logic q_o,
  output logic r_o
);
  always_latch if (clk_i) q_o <= d_i;
  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) r_o <= 1'b0;
    else r_o <= d_i;
endmodule
"""

KIT_FLOP = """\
module raistep_logic (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic d_i,
  output logic q_o
);
  sg13g2_dfrbp_1 u_flop (.CLK(clk_i), .D(d_i), .RESET_B(rst_ni), .Q(q_o), .Q_N());
endmodule
"""

NO_FLOP = """\
module raistep_logic (
  input  logic a_i,
  output logic b_o
);
  assign b_o = !a_i;
endmodule
"""


def patched_rtl(tmp_path, patch):
    """Copy rtl/ and apply one of the deliberate test bugs to the copy."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["git", "apply", str(CASES / patch)], cwd=tmp_path, check=True)
    return tmp_path / "rtl"


def design(tmp_path, text):
    folder = tmp_path / "design"
    folder.mkdir()
    (folder / "raistep_logic.sv").write_text(text)
    return folder


# Flop check

def test_rtl_flops_all_have_a_reset(tmp_path, report):
    report("synthesising rtl/")
    flops, plain = logic_reset.synthesise(ROOT / "rtl", tmp_path)
    assert flops > 0
    assert plain == 0


def test_trainer_state_without_reset_is_counted(tmp_path, report):
    report("synthesising a copy whose trainer state register has no reset")
    rtl = patched_rtl(tmp_path, "logic_trainer_state_no_reset.patch")
    flops, plain = logic_reset.synthesise(rtl, tmp_path / "run")
    assert flops > 0

    # state_q is two bits wide
    assert plain == 2


def test_known_design_is_counted(tmp_path, report):
    report("synthesising seven flops, four of them without an asynchronous reset")
    assert logic_reset.synthesise(design(tmp_path, FLOPS_KNOWN), tmp_path / "run") == (7, 4)


def test_garbled_rtl_fails_synthesis(tmp_path, report):
    report("synthesising a garbled trainer")
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "trainer.sv").write_text("module trainer (\n")
    with pytest.raises(RuntimeError, match="yosys failed"):
        logic_reset.synthesise(rtl, tmp_path / "run")


def test_missing_yosys_fails(tmp_path, monkeypatch, report):
    report("synthesising with no yosys on the PATH")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(RuntimeError, match="yosys"):
        logic_reset.synthesise(ROOT / "rtl", tmp_path / "run")


def test_design_without_flops_fails(tmp_path, report):
    report("synthesising a design with no flop")
    with pytest.raises(RuntimeError, match="no flop"):
        logic_reset.synthesise(design(tmp_path, NO_FLOP), tmp_path / "run")


def test_latch_is_not_classified(tmp_path, report):
    report("synthesising a design with a latch")
    with pytest.raises(RuntimeError, match="not classified"):
        logic_reset.synthesise(design(tmp_path, LATCH), tmp_path / "run")


def test_kit_flop_is_not_classified(tmp_path, report):
    report("synthesising a design with a kit flop")
    with pytest.raises(RuntimeError, match="sg13g2_dfrbp_1 from the kit is not classified"):
        logic_reset.synthesise(design(tmp_path, KIT_FLOP), tmp_path / "run")


def test_cells_are_classified():
    library = {"sg13g2_buf_4": False, "sg13g2_dfrbp_1": True}
    assert logic_reset.classify("$_DFF_PN0_", library) == "reset"
    assert logic_reset.classify("$_DFFE_PN1P_", library) == "reset"
    assert logic_reset.classify("$_DFFSR_PNN_", library) == "reset"
    assert logic_reset.classify("$_DFF_P_", library) == "plain"
    assert logic_reset.classify("$_DFFE_PP_", library) == "plain"
    assert logic_reset.classify("$_SDFFCE_PN0P_", library) == "plain"
    assert logic_reset.classify("$_AND_", library) is None
    assert logic_reset.classify("sg13g2_buf_4", library) is None
    for cell in ("$_DLATCH_P_", "$_ALDFF_PP_", "$mem_v2", "sg13g2_dfrbp_1", "nokit_dff"):
        with pytest.raises(RuntimeError):
            logic_reset.classify(cell, library)


def test_netlist_without_top_fails():
    with pytest.raises(RuntimeError, match="no module"):
        logic_reset.count_flops({"modules": {"trainer": {"cells": {}}}}, {})


# Reset bench

def test_rtl_holds_its_reset_values(tmp_path, report):
    report("reset bench on rtl/")
    assert logic_reset.simulate(ROOT / "rtl", tmp_path) == {"unknown_outputs": 0,
                                                            "outputs_off_reset": 0}


def test_post_without_reset_is_reported(tmp_path, report):
    report("reset bench on a copy whose post_q has no reset")
    rtl = patched_rtl(tmp_path, "logic_post_no_reset.patch")

    # post_o is unknown while held from power-up and all ones at the last reset
    assert logic_reset.simulate(rtl, tmp_path / "run") == {"unknown_outputs": 12,
                                                            "outputs_off_reset": 12}


def test_post_reset_to_ones_is_reported(tmp_path, report):
    report("reset bench on a copy whose post_q resets to all ones")
    rtl = patched_rtl(tmp_path, "logic_post_reset_set.patch")
    assert logic_reset.simulate(rtl, tmp_path / "run") == {"unknown_outputs": 0,
                                                            "outputs_off_reset": 12}


def test_bench_without_a_sweep_fails(tmp_path, report):
    report("reset bench on a copy whose trainer never starts")
    rtl = patched_rtl(tmp_path, "logic_start_dropped.patch")
    with pytest.raises(RuntimeError, match="no single unknown_outputs or outputs_off_reset"):
        logic_reset.simulate(rtl, tmp_path / "run")
    assert "error: the sweep did not reach code 5" in (tmp_path / "run" / "vvp.log").read_text()


def test_figures_are_read_once():
    assert logic_reset.outputs_off_reset("x\noutputs_off_reset = 3\n") == 3
    assert logic_reset.outputs_off_reset("unknown_outputs = 3\n") is None
    assert logic_reset.outputs_off_reset("outputs_off_reset = \n") is None
    assert logic_reset.outputs_off_reset("outputs_off_reset = 1\noutputs_off_reset = 1\n") is None
    assert logic_reset.unknown_outputs("outputs_off_reset = 3\n") is None
    assert logic_reset.unknown_outputs("unknown_outputs = 2\nunknown_outputs = 2\n") is None


def test_command_prints_no_figure_without_yosys(tmp_path, report):
    report("reset command with iverilog but no yosys on the PATH")
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("iverilog", "vvp"):
        (tools / tool).symlink_to(shutil.which(tool))
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* netlist\n")
    env = dict(os.environ, PATH=str(tools), SIGNOFF_NETLIST=str(netlist))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_reset.py"),
                             "--run-dir", str(tmp_path / "run")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "yosys is not on the PATH" in result.stderr
    assert not re.search(r"^\w+ = ", result.stdout, re.MULTILINE)
