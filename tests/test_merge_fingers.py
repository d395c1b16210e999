# Parallel finger merge tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

NETLIST = """* test, extracted by Magic
.subckt test a b g h vdd vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=3u l=0.13u pre_layout=0
X2 a h b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 a g b vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X6 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=1
X5 a vdd vss rppd l=2u w=1u b=0
Cw0 a b 1.5e-15
.ends test
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            params = dict(word.split("=", 1) for word in words[6:])
            found[tuple(words[1:6]) + (params["l"], params["pre_layout"])] = params
    return found


def test_parallel_fingers_join_with_summed_sizes(report):
    report("merge two fingers drawn in opposite directions")
    text, fingers, merged = merge_fingers.merge(NETLIST)
    assert (fingers, merged) == (6, 5)
    found = devices(text)
    joined = found[("a", "g", "b", "vss", "sg13_lv_nmos", "0.13u", "0")]
    assert joined["ng"] == "2"
    assert float(joined["w"]) == pytest.approx(5e-6)
    # X1 is drawn b to a, so its source junction (5p) lands on a, the merged drain
    assert float(joined["ad"]) == pytest.approx(6e-12)
    assert float(joined["as"]) == pytest.approx(5e-12)
    assert float(joined["pd"]) == pytest.approx(16e-6)
    assert float(joined["ps"]) == pytest.approx(14e-6)


def test_other_gate_length_model_or_parameter_stays_apart(report):
    report("keep fingers with another gate, length, model or pre_layout")
    found = devices(merge_fingers.merge(NETLIST)[0])
    assert found[("a", "h", "b", "vss", "sg13_lv_nmos", "0.13u", "0")]["ng"] == "1"
    assert found[("a", "g", "b", "vss", "sg13_lv_nmos", "0.5u", "0")]["ng"] == "1"
    assert found[("a", "g", "b", "vdd", "sg13_lv_pmos", "0.13u", "0")]["ng"] == "1"
    assert found[("a", "g", "b", "vss", "sg13_lv_nmos", "0.13u", "1")]["ng"] == "1"


def test_other_lines_are_kept(report):
    report("keep the resistor, the capacitor and the subcircuit lines")
    text = merge_fingers.merge(NETLIST)[0]
    lines = text.splitlines()
    assert "X5 a vdd vss rppd l=2u w=1u b=0" in lines
    assert "Cw0 a b 1.5e-15" in lines
    assert lines[-1] == ".ends test"
    assert lines.index(".subckt test a b g h vdd vss") < min(lines.index(line) for line in lines
                                                                if line.startswith("XM"))


@pytest.mark.parametrize("old, new, message", [
    ("w=3u l=0.13u pre_layout=0\nX2", "w=3u pre_layout=0\nX2", "l missing"),
    ("ad=3p", "ad=3q", "cannot read"),
    ("w=2u l=0.5u", "w=2u l=0.5u ng=2", "already multiplied"),
    ("l=0.5u pre_layout=0", "l=0.5u pre_layout=zero", "cannot read"),
    (".ends test\n", "", "no .ends"),
    ("Cw0 a b 1.5e-15", "+ Cw0 a b 1.5e-15", "continuation"),
])
def test_garbled_netlist_fails(old, new, message, report):
    report(f"refuse a netlist where {message}")
    assert old in NETLIST
    with pytest.raises(ValueError, match=message):
        merge_fingers.merge(NETLIST.replace(old, new, 1))
