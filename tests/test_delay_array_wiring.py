# Delay array wiring bench: devices, supply currents and their averages

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))

import delay_array_wiring as bench  # noqa: E402
import wiring  # noqa: E402

NETLIST = """* two cells
.subckt other a b vdd vss
XM0 a b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
.subckt delay_array d ck m mb p pb vdd vss
Cw0 ck ckb 1f
XM0 ckb ck vdd vdd sg13_lv_pmos w=1.6e-05 l=0.13u
+ ng=8
XM23 vss ck ckb vss sg13_lv_nmos w=8e-06 l=0.13u ng=4
XM37 ck vss ckt vdd sg13_lv_pmos w=8e-06 l=0.13u ng=2
XM14 mb xl1_xb vdd vdd sg13_lv_pmos w=6e-06 l=0.13u ng=2
XM49 xl1_n1 ckb vss vss sg13_lv_nmos w=4e-06 l=0.13u ng=2
XM3 xl2_n3 ckt vss vss sg13_lv_nmos w=2.1e-06 l=0.13u ng=1
.ends
"""


def test_devices_of_the_cell_only():
    print("reading the delay array's devices from a netlist with two cells")
    devices = bench.read_devices(NETLIST)
    assert [device[0] for device in devices] == ["xm0", "xm23", "xm37", "xm14", "xm49", "xm3"]
    assert devices[0] == ("xm0", "sg13_lv_pmos", "ckb", "ck", "vdd", "vdd")


def test_missing_or_empty_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        bench.read_devices(NETLIST.replace("delay_array", "delay"))
    with pytest.raises(ValueError, match="no MOS device"):
        bench.read_devices(".subckt delay_array d vdd vss\nC1 d vss 1f\n.ends\n")


def test_parts_by_net():
    devices = {device[0]: device for device in bench.read_devices(NETLIST)}
    assert bench.part_of(devices["xm0"]) == "clock_inverter"
    assert bench.part_of(devices["xm23"]) == "clock_inverter"
    assert bench.part_of(devices["xm37"]) is None
    assert bench.part_of(devices["xm14"]) == "l1"
    assert bench.part_of(devices["xm3"]) == "l2"


def test_unknown_supply_device_fails():
    with pytest.raises(ValueError, match="no known part"):
        bench.part_of(("xm9", "sg13_lv_nmos", "d", "ck", "vss", "vss"))
    with pytest.raises(ValueError, match="joins latches"):
        bench.part_of(("xm9", "sg13_lv_nmos", "xl1_x", "xl2_x", "vss", "vss"))


def test_second_stack_middle_node_belongs_to_its_latch():
    print("attributing a clock device on an unlabelled stack node to the latch above it")
    stack = [("xm50", "sg13_lv_nmos", "m", "xl1_x", "net_1_2", "vss"),
             ("xm51", "sg13_lv_nmos", "net_1_2", "ckb", "vss", "vss")]
    devices = bench.read_devices(NETLIST) + stack
    assert ("l1", "vss", "xm51", "net_1_2") in bench.supply_terminals(devices)
    with pytest.raises(ValueError, match="no known part"):
        bench.supply_terminals(bench.read_devices(NETLIST) + stack[1:])
    crossed = stack + [("xm52", "sg13_lv_nmos", "p", "xl3_x", "net_1_2", "vss")]
    with pytest.raises(ValueError, match="joins latches"):
        bench.supply_terminals(bench.read_devices(NETLIST) + crossed)


def test_supply_terminals_in_both_orders():
    terminals = bench.supply_terminals(bench.read_devices(NETLIST))
    assert ("clock_inverter", "vdd", "xm0", "ckb") in terminals
    assert ("clock_inverter", "vss", "xm23", "ckb") in terminals
    assert ("l1", "vdd", "xm14", "mb") in terminals
    assert ("l1", "vss", "xm49", "xl1_n1") in terminals
    assert not [terminal for terminal in terminals if terminal[2] == "xm37"]


def test_supply_flow_direction():
    print("channel current of 1 mA against the terminals' voltages")
    ids = np.array([1e-3, 1e-3, -1e-3])
    other = np.array([0.2, 1.4, 0.2])
    assert bench.supply_flow(ids, 1.2, other, "vdd").tolist() == pytest.approx([1e-3, -1e-3, 1e-3])
    assert bench.supply_flow(ids, 0.0, other, "vss").tolist() == pytest.approx([1e-3, 1e-3, 1e-3])
    assert bench.supply_flow(ids, 0.0, -other, "vss").tolist() == pytest.approx([-1e-3, -1e-3, -1e-3])


def test_average_of_a_known_pulse():
    print("a 1 mA pulse high for a quarter of each 1 ns period")
    time = np.array([0, 0.25, 0.25001, 1, 1.00001, 1.25, 1.25001, 2]) * 1e-9
    values = np.array([1, 1, 0, 0, 1, 1, 0, 0]) * 1e-3
    value = bench.average(time, values, 0, 2e-9)
    assert value == pytest.approx(0.25e-3, rel=1e-3)
    assert bench.average(time, values, 0.5e-9, 1e-9) == 0


def test_average_outside_the_run_fails():
    time, values = np.array([0, 1e-9]), np.array([1, 1])
    with pytest.raises(ValueError, match="outside"):
        bench.average(time, values, 0, 2e-9)
    with pytest.raises(ValueError, match="two points"):
        bench.average(time[:1], values[:1], 0, 1e-9)


def flows():
    return {("clock_inverter", "vdd"): 150e-6, ("clock_inverter", "vss"): 150e-6,
            ("l0", "vdd"): 100e-6, ("l0", "vss"): 100e-6}


OUTPUTS = {"m": 60e-6, "mb": 61e-6, "p": 62e-6, "pb": 63e-6}


def test_part_currents_known_answer():
    currents = bench.part_currents(flows(), OUTPUTS, 250e-6)
    assert currents["clock_inverter.vdd"] == pytest.approx(150e-6)
    assert currents["l0.vss"] == pytest.approx(100e-6)
    assert currents["output.pb"] == pytest.approx(63e-6)
    assert len(currents) == 8


def test_part_currents_refuse_a_missed_device_or_a_reversed_part():
    with pytest.raises(ValueError, match="block draws"):
        bench.part_currents(flows(), OUTPUTS, 500e-6)
    with pytest.raises(ValueError, match="block draws"):
        bench.part_currents(flows(), OUTPUTS, 125e-6)
    reversed_part = {**flows(), ("l0", "vss"): -100e-6}
    with pytest.raises(ValueError, match="not a current drawn"):
        bench.part_currents(reversed_part, OUTPUTS, 250e-6)
    with pytest.raises(ValueError, match="output p"):
        bench.part_currents(flows(), {**OUTPUTS, "p": 0.0}, 250e-6)


def write_currents(path, terminals, models, times, columns):
    names = bench.vectors(terminals, models)
    lines = [" ".join(["time"] + names)]
    for index, time in enumerate(times):
        lines.append(" ".join(f"{value:.9e}" for value in [time] + [columns[name][index] for name in names]))
    path.write_text("\n".join(lines) + "\n")


def test_measured_currents_from_a_written_run(tmp_path, report):
    report("a written run: the inverter draws 100 uA from vdd and gives it to vss, one output swings 50 uA")
    devices = [("xm0", "sg13_lv_pmos", "ckb", "ck", "vdd", "vdd"), ("xm23", "sg13_lv_nmos", "vss", "ck", "ckb", "vss")]
    terminals = bench.supply_terminals(devices)
    models = {name: model for name, model, *_ in devices}
    times = np.linspace(0, bench.AVERAGE_TO + 1e-9, 201)
    count = times.size
    columns = {name: np.zeros(count) for name in bench.vectors(terminals, models)}
    columns["i(vblock)"] = np.full(count, -100e-6)
    columns[bench.probe("xm0", "sg13_lv_pmos")] = np.full(count, 100e-6)
    columns[bench.probe("xm23", "sg13_lv_nmos")] = np.full(count, 100e-6)
    columns["v(vdd_block)"] = np.full(count, 1.2)
    columns["v(xdelay.ckb)"] = np.full(count, 0.6)
    for stream in bench.OUTPUTS:
        columns[f"i(vout_{stream})"] = 50e-6 * np.where(np.arange(count) % 2, 1.0, -1.0)
    write_currents(tmp_path / "currents.txt", terminals, models, times, columns)
    currents, total = bench.measured_currents(tmp_path, terminals, models)
    assert total == pytest.approx(100e-6)
    assert currents["clock_inverter.vdd"] == pytest.approx(100e-6)
    assert currents["clock_inverter.vss"] == pytest.approx(100e-6)
    assert currents["output.m"] == pytest.approx(50e-6)


def test_garbled_or_missing_run_fails(tmp_path):
    devices = [("xm0", "sg13_lv_pmos", "ckb", "ck", "vdd", "vdd")]
    terminals = bench.supply_terminals(devices)
    models = {"xm0": "sg13_lv_pmos"}
    with pytest.raises(ValueError, match="cannot read"):
        bench.measured_currents(tmp_path, terminals, models)
    (tmp_path / "currents.txt").write_text("time i(vblock)\n0 1\n1e-9 x\n")
    with pytest.raises(ValueError):
        bench.measured_currents(tmp_path, terminals, models)


def test_names_must_match_the_drawing():
    drawn = wiring.Wiring()
    drawn.strap("top", "vdd", "Metal1", 0, 0, 10, 1)
    drawn.pin("top", "vdd", "Metal1", 0, 0.5)
    drawn.terminal("top", "vdd", "Metal1", 10, 0.5, "l0.vdd")
    flat = drawn.flat("top")
    bench.check_names(flat, {"l0.vdd": 1e-4})
    with pytest.raises(ValueError, match="not measured"):
        bench.check_names(flat, {"l1.vdd": 1e-4})
    with pytest.raises(ValueError, match="no terminal"):
        bench.check_names(flat, {"l0.vdd": 1e-4, "output.m": 1e-5})


def test_fraction_follows_the_measured_current():
    print("1 mA through 1 um of Metal1 is the whole limit, 0.5 mA half of it")
    drawn = wiring.Wiring()
    drawn.strap("top", "vdd", "Metal1", 0, 0, 10, 1)
    drawn.pin("top", "vdd", "Metal1", 0, 0.5)
    drawn.terminal("top", "vdd", "Metal1", 10, 0.5, "l0.vdd")
    tech = {"Metal1": {"ohms": 0.135, "limit": 1.0}}
    flat = drawn.flat("top")
    assert wiring.density(flat, tech, {"run": {"l0.vdd": 1e-3}})["fraction"] == pytest.approx(1.0)
    assert wiring.density(flat, tech, {"run": {"l0.vdd": 0.5e-3}})["fraction"] == pytest.approx(0.5)
