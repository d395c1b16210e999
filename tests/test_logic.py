# Logic reset test, data path and bench figures

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from raistep.prbs import prbs7, to_words

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_reset = load("logic_reset")
logic = load("logic")


def test_reset_leaves_no_unknown_output(tmp_path, report):
    report("reset bench on rtl/")
    assert logic_reset.run(ROOT / "rtl", tmp_path) == 0


def test_reset_bench_sees_an_undriven_output(tmp_path, report):
    # Leave post_o undriven in a copy
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    decoder = rtl / "post_decoder.sv"
    text = decoder.read_text()
    assert "assign post_o = post_q;" in text
    decoder.write_text(text.replace("assign post_o = post_q;", ""))

    report("reset bench on a copy with post_o undriven")
    assert logic_reset.run(rtl, tmp_path / "run") == 12


def test_reset_bench_fails_on_broken_rtl(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "trainer.sv").write_text("module trainer (\n")
    with pytest.raises(RuntimeError):
        logic_reset.run(rtl, tmp_path / "run")
    with pytest.raises(RuntimeError):
        logic_reset.run(tmp_path / "empty", tmp_path / "run")


def test_reset_figure_is_read_once():
    assert logic_reset.unknown_outputs("x\nunknown_outputs = 3\n") == 3
    assert logic_reset.unknown_outputs("unknown_outputs = \n") is None
    assert logic_reset.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 0\n") is None
    assert logic_reset.unknown_outputs("") is None


def test_reset_command_needs_the_netlist(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_reset.py"),
                             "--run-dir", str(tmp_path)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_bench_figures_are_read_once():
    assert logic.figures("case 1 PASS\nfailures = 2\ncases = 7\n") == {"failures": 2, "cases": 7}
    assert logic.figures("failures = 0\n") is None
    assert logic.figures("failures = 0\ncases = 7\ncases = 7\n") is None
    assert logic.figures("failures = x\ncases = 7\n") is None


def test_bench_fails_without_its_binary(tmp_path):
    with pytest.raises(RuntimeError):
        logic.run(tmp_path / "logic_tb", CASES / "model_nominal.params", tmp_path)


def stream_run(tmp_path):
    image = tmp_path / "stream.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "logic_stream_tb", "-o", str(image),
                    str(CASES / "logic_stream_tb.sv"), *map(str, sorted((ROOT / "rtl").glob("*.sv")))],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return result.stdout.splitlines()


def test_bytes_follow_prbs7_bit_0_first(tmp_path, report):
    report("data path bytes against raistep.prbs")
    lines = stream_run(tmp_path)
    sent = [int(line.split()[1]) for line in lines if line.startswith("byte ")]
    assert len(sent) == 64

    # The first word out of reset is zero, then PRBS7 from state 0x7F
    start = next(index for index, value in enumerate(sent) if value)
    assert 2 <= start <= 8
    count = (len(sent) - start) // 2 * 2
    expected = to_words(prbs7(8 * count))
    assert np.array_equal(np.array(sent[start:start + count]), expected)


def test_checker_counts(tmp_path, report):
    report("checker error counts over a 1016-bit window")
    counts = {}
    for line in stream_run(tmp_path):
        if line.startswith("count "):
            words = line.split()
            counts[words[1]] = int(words[2])

    # The locked reference runs free, so a wrong bit at either slicer counts once
    assert counts == {"clean": 0, "low_slicer": 1, "high_slicer": 1, "stuck_at_zero": 1016}
