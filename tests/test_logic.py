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


# Polynomials as (longest tap, shorter tap): s[n] = s[n - a] xor s[n - b]
POLYNOMIALS = {0: (7, 6), 1: (15, 14), 2: (31, 28)}


def pattern_run(tmp_path):
    image = tmp_path / "pattern.vvp"
    sources = [ROOT / "rtl" / "prbs_gen.sv", ROOT / "rtl" / "prbs_chk.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "prbs_pattern_tb", "-o", str(image),
                    str(CASES / "prbs_pattern_tb.sv"), *map(str, sources)], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return result.stdout.splitlines()


def pattern_bits(lines):
    words = {}
    for line in lines:
        if line.startswith("word "):
            _, pattern, index, value = line.split()
            words.setdefault(int(pattern), []).append((int(index), int(value, 16)))
    bits = {}
    for pattern, listed in words.items():
        assert [index for index, _ in listed] == list(range(len(listed)))
        bits[pattern] = np.array([(value >> i) & 1 for _, value in listed for i in range(16)])
    return bits


def follows(bits, taps):
    a, b = taps
    return bool(np.array_equal(bits[a:], bits[:-a] ^ bits[a - b:-b]))


def test_generator_patterns_follow_their_polynomials(tmp_path, report):
    report("prbs_gen: PRBS7, PRBS15 and PRBS31 against their polynomials")
    bits = pattern_bits(pattern_run(tmp_path))
    assert sorted(bits) == [0, 1, 2]
    for pattern, taps in POLYNOMIALS.items():
        assert bits[pattern].size == 768
        assert follows(bits[pattern], taps), f"pattern {pattern} breaks x^{taps[0]} + x^{taps[1]} + 1"
        for other, other_taps in POLYNOMIALS.items():
            if other != pattern:
                assert not follows(bits[pattern], other_taps)

    # Hand-stepped from the all-ones state
    assert bits[0][:14].tolist() == [0] * 6 + [1] + [0] * 5 + [1, 1]
    assert bits[1][:30].tolist() == [0] * 14 + [1] + [0] * 13 + [1, 1]
    assert bits[2][:31].tolist() == [0] * 28 + [1, 1, 1]
    assert np.array_equal(bits[0], prbs7(768))


def test_checker_per_pattern(tmp_path, report):
    report("prbs_chk: counts, lock and slips for every pattern")
    counts, locks = {}, {}
    for line in pattern_run(tmp_path):
        words = line.split()
        if words[0] == "count":
            counts[(int(words[1]), words[2])] = (int(words[3]), int(words[5]), int(words[7]))
        elif words[0] == "lock":
            locks[(int(words[1]), words[2])] = int(words[3])
    for pattern in POLYNOMIALS:
        # count, repeats, locked after each window
        assert counts[(pattern, "clean")] == (0, 0, 1)
        assert counts[(pattern, "high_slicer")] == (1, 0, 1)
        assert counts[(pattern, "low_slicer")] == (1, 0, 1)
        assert counts[(pattern, "both_slicers")] == (2, 0, 1)
        # A slip loses lock and relocks inside the window, and each change repeats it
        assert counts[(pattern, "slip")] == (0, 2, 1)
        assert counts[(pattern, "after_slip")] == (0, 0, 1)
        assert counts[(pattern, "dead")] == (1016, 1, 0)
        assert locks[(pattern, "dead_line")] == 0
        # 64 correct predictions after the state has filled: at most 6 words of 16 bits
        assert 4 <= locks[(pattern, "revived")] <= 7


MUTANTS = {
    "logic_mutant_tie_upward": "case 8 FAIL",
    "logic_mutant_run_never_closed": "case 8 FAIL",
    "logic_mutant_reply_code_ignored": "case 12 FAIL",
    "logic_mutant_manual_code_low_nibble": "case 7 FAIL",
}


def build_bench(rtl, binary, work):
    library = ROOT / "build" / "model" / "libraistep_model.a"
    if not library.is_file():
        raise RuntimeError(f"{library} is missing (make model builds it)")
    subprocess.run(["verilator", "--binary", "--timing", "-j", "2", "--top-module", "logic_tb",
                    "-Mdir", str(work), "-o", str(binary), str(ROOT / "benches" / "logic_tb.sv"),
                    *map(str, sorted(Path(rtl).glob("*.sv"))), str(library), "-LDFLAGS", "-lfftw3 -lm"],
                   check=True, capture_output=True)


@pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator is not installed")
@pytest.mark.parametrize("mutant", sorted(MUTANTS))
def test_bench_fails_on_trainer_and_register_mutants(mutant, tmp_path, report):
    report(f"logic bench on a copy with {mutant}")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(CASES / f"{mutant}.patch")], check=True)
    build_bench(copy / "rtl", tmp_path / "logic_tb", tmp_path / "obj")
    output = logic.run(tmp_path / "logic_tb", CASES / "model_nominal.params", tmp_path)
    figures = logic.figures(output)
    assert figures["cases"] == 16
    assert figures["failures"] > 0
    assert MUTANTS[mutant] in output.splitlines()


@pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator is not installed")
def test_bench_passes_on_the_logic(tmp_path, report):
    report("logic bench on rtl/, built afresh")
    build_bench(ROOT / "rtl", tmp_path / "logic_tb", tmp_path / "obj")
    figures = logic.figures(logic.run(tmp_path / "logic_tb", CASES / "model_nominal.params", tmp_path))
    assert figures == {"failures": 0, "cases": 16}
