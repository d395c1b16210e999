# Wiring resistance and current density from drawn shapes

import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))

import wiring  # noqa: E402
import txout_wiring  # noqa: E402

KIT_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / txout_wiring.LEF

# Kit figures typed in for the tests: ohm a square or a cut, mA a um or a cut
TECH = {"Metal1": {"ohms": 0.135, "limit": 1.0}, "Metal2": {"ohms": 0.103, "limit": 2.0},
        "Metal3": {"ohms": 0.103, "limit": 2.0}, "Metal4": {"ohms": 0.103, "limit": 2.0},
        "Metal5": {"ohms": 0.103, "limit": 2.0}, "TopMetal1": {"ohms": 0.021, "limit": 15.0},
        "Via1": {"ohms": 20.0, "limit": 0.4}, "Via2": {"ohms": 20.0, "limit": 0.4},
        "Via3": {"ohms": 20.0, "limit": 0.4}, "Via4": {"ohms": 20.0, "limit": 0.4},
        "TopVia1": {"ohms": 4.0, "limit": 1.4}}


def strap_net(width=2.0, length=10.0):
    """One Metal3 strap with its pin at the left end and a 1 mA load at the right end."""
    drawn = wiring.Wiring()
    drawn.strap("top", "vdd", "Metal3", 0, 0, length, width)
    drawn.pin("top", "vdd", "Metal3", 0, width / 2)
    drawn.terminal("top", "vdd", "Metal3", length, width / 2, "load")
    return drawn.flat("top")


def worst_fraction(network, flows):
    return max(abs(amps) * 1e3 / element[3] for element, amps in zip(network.elements, flows))


def test_kit_lef_figures():
    print("reading the kit's tech LEF")
    tech = wiring.read_lef(KIT_LEF)
    assert tech == TECH


def test_garbled_lef_fails(tmp_path):
    text = KIT_LEF.read_text()
    broken = tmp_path / "broken.lef"
    broken.write_text(text.replace("RESISTANCE RPERSQ 0.103 ;", "RESISTANCE RPERSQ ;", 1))
    with pytest.raises(ValueError, match="Metal2"):
        wiring.read_lef(broken)
    with pytest.raises(OSError):
        wiring.read_lef(tmp_path / "missing.lef")


def test_strap_resistance_and_density():
    network = wiring.Network(strap_net(), TECH, "vdd")
    volts, flows = network.solve({"load": 1e-3})
    load = network.terminals[0][0]

    # 5 squares of 0.103 ohm at 1 mA, 0.5 mA/um against 2 mA/um
    assert volts(load) == pytest.approx(-0.515e-3, rel=1e-9)
    assert worst_fraction(network, flows) == pytest.approx(0.25, rel=1e-9)


def test_narrowed_strap_raises_fraction():
    wide = wiring.Network(strap_net(width=2.0), TECH, "vdd")
    narrow = wiring.Network(strap_net(width=1.0), TECH, "vdd")
    _, wide_flows = wide.solve({"load": 1e-3})
    volts, narrow_flows = narrow.solve({"load": 1e-3})
    assert worst_fraction(narrow, narrow_flows) == pytest.approx(2 * worst_fraction(wide, wide_flows))
    assert volts(narrow.terminals[0][0]) == pytest.approx(-1.03e-3, rel=1e-9)


def test_via_stack_cuts():
    drawn = wiring.Wiring()
    drawn.strap("top", "vdd", "Metal3", 0, 0, 10, 2)
    drawn.pin("top", "vdd", "Metal3", 10, 1)
    drawn.stack("top", "vdd", 0, 1, "Metal1", "Metal3", 4)
    drawn.terminal("top", "vdd", "Metal1", 0, 1, "load")
    network = wiring.Network(drawn.flat("top"), TECH, "vdd")
    volts, flows = network.solve({"load": 1e-3})

    # two levels of 4 cuts at 20 ohm, then 5 squares of Metal3
    assert volts(network.terminals[0][0]) == pytest.approx(-(10.0 + 0.515) * 1e-3, rel=1e-9)
    assert worst_fraction(network, flows) == pytest.approx(0.625, rel=1e-9)


def test_missing_path_fails():
    drawn = wiring.Wiring()
    drawn.strap("top", "vdd", "Metal3", 0, 0, 10, 2)
    drawn.pin("top", "vdd", "Metal3", 0, 1)
    drawn.strap("top", "vdd", "Metal3", 20, 0, 30, 2)
    drawn.terminal("top", "vdd", "Metal3", 30, 1, "load")
    network = wiring.Network(drawn.flat("top"), TECH, "vdd")
    with pytest.raises(ValueError, match="no path to a pin"):
        network.solve({"load": 1e-3})


def test_stack_on_nothing_fails():
    drawn = wiring.Wiring()
    drawn.strap("top", "vdd", "Metal3", 0, 0, 10, 2)
    drawn.pin("top", "vdd", "Metal3", 0, 1)
    drawn.stack("top", "vdd", 5, 1, "Metal3", "Metal5", 4)
    with pytest.raises(ValueError, match="lands on no Metal5"):
        wiring.Network(drawn.flat("top"), TECH, "vdd")


def test_garbled_wiring_file_fails(tmp_path):
    path = tmp_path / "wiring.json"
    path.write_text('{"straps": [], "stacks": 3}')
    with pytest.raises(ValueError, match="stacks"):
        wiring.read_flat(path)
    path.write_text('{"straps": [')
    with pytest.raises(json.JSONDecodeError):
        wiring.read_flat(path)


def test_instance_mirror_and_rename():
    drawn = wiring.Wiring()
    drawn.strap("leaf", "out", "Metal3", 0, 1, 4, 2)
    drawn.instance("top", "leaf", 10, 0, mirror=True, nets={"out": "txp"})
    flat = drawn.flat("top")
    assert flat["straps"] == [{"net": "txp", "layer": "Metal3", "axis": "x", "box": [10, -2, 14, -1]}]
    drawn.instance("turned", "leaf", 0, 0, rotation=1)
    turned = drawn.flat("turned")["straps"][0]
    assert turned["box"] == [-2, 0, -1, 4] and turned["axis"] == "y"


def ground_net(reference_x, tails):
    """A vss strap from x = 0 to 100 with its pin at 0, the reference and tails of 1 mA at given x."""
    drawn = wiring.Wiring()
    drawn.strap("top", "vss", "Metal3", 0, 0, 100, 1)
    drawn.pin("top", "vss", "Metal3", 0, 0.5)
    drawn.terminal("top", "vss", "Metal3", reference_x, 0.5, "reference", -1)
    for index, x in enumerate(tails):
        drawn.terminal("top", "vss", "Metal3", x, 0.5, f"tail.{index}", -1)
    drawn.strap("top", "vdd", "Metal3", 0, 5, 10, 6)
    drawn.pin("top", "vdd", "Metal3", 0, 5.5)
    drawn.terminal("top", "vdd", "Metal3", 10, 5.5, "load")
    return drawn.flat("top")


def test_ground_difference_takes_the_worst_tail_in_either_order():
    currents = {"reference": 0.0, "tail.0": 1e-3, "tail.1": 1e-3, "load": 0.0}
    for tails in ((20, 60), (60, 20)):
        result = wiring.figures(ground_net(0, tails), TECH, {"static": currents})

        # the far tail sits 20 squares of the 2 mA stretch plus 40 squares of its own 1 mA above the pin
        assert result["vss_difference_mv"] == pytest.approx(0.103 * (20 * 2 + 40 * 1), rel=1e-9)
        assert result["vdd_drop_mv"] == 0


def test_supply_drop_and_worst_state():
    flat = ground_net(0, (50,))
    states = {"quiet": {"reference": 0.0, "tail.0": 0.0, "load": 1e-3},
              "busy": {"reference": 0.0, "tail.0": 0.0, "load": 3e-3}}
    result = wiring.figures(flat, TECH, states)
    assert result["vdd_drop_mv"] == pytest.approx(3 * 1.03, rel=1e-9)
    assert result["worst_state"] == "busy"
    assert result["density_fraction"] == pytest.approx(1.5, rel=1e-9)


def test_dense_solve_without_scipy(monkeypatch, report):
    report("solving the via stack case again with scipy hidden, as in KLayout's Python")
    drawn = wiring.Wiring()
    drawn.strap("top", "vdd", "Metal3", 0, 0, 10, 2)
    drawn.pin("top", "vdd", "Metal3", 10, 1)
    drawn.stack("top", "vdd", 0, 1, "Metal1", "Metal3", 4)
    drawn.terminal("top", "vdd", "Metal1", 0, 1, "load")
    network = wiring.Network(drawn.flat("top"), TECH, "vdd")
    sparse_volts, sparse_flows = network.solve({"load": 1e-3})
    for module in ("scipy", "scipy.sparse", "scipy.sparse.linalg"):
        monkeypatch.setitem(sys.modules, module, None)
    volts, flows = network.solve({"load": 1e-3})
    load = network.terminals[0][0]
    assert volts(load) == pytest.approx(-(10.0 + 0.515) * 1e-3, rel=1e-9)
    assert volts(load) == pytest.approx(sparse_volts(load), rel=1e-12)
    assert flows == pytest.approx(sparse_flows, rel=1e-12)


def test_density_takes_the_worst_net():
    flat = ground_net(0, (50,))
    states = {"quiet": {"reference": 0.0, "tail.0": 1e-3, "load": 1e-3},
              "busy": {"reference": 0.0, "tail.0": 1e-3, "load": 3e-3}}
    worst = wiring.density(flat, TECH, states)

    # 3 mA on the 1 um vdd strap against 2 mA/um, above 1 mA on the 1 um vss strap
    assert worst["fraction"] == pytest.approx(1.5, rel=1e-9)
    assert worst["scenario"] == "busy" and worst["where"].startswith("vdd Metal3")
    quiet = wiring.density(flat, TECH, {"quiet": states["quiet"]})
    assert quiet["fraction"] == pytest.approx(0.5, rel=1e-9)


def test_density_refuses_missing_currents_and_empty_wiring():
    with pytest.raises(KeyError, match="load"):
        wiring.density(strap_net(), TECH, {"budget": {"other": 1e-3}})
    with pytest.raises(ValueError, match="no net"):
        wiring.density({"straps": [], "stacks": [], "terminals": [], "pins": []}, TECH, {"budget": {}})
    drawn = wiring.Wiring()
    drawn.pin("top", "vdd", "Metal3", 0, 0)
    drawn.terminal("top", "vdd", "Metal3", 0, 0, "load")
    with pytest.raises(ValueError, match="no path to a pin|no strap"):
        wiring.density(drawn.flat("top"), TECH, {"budget": {"load": 1e-3}})


def test_unit_currents_known_answer_both_sides():
    for txp, txn in ((20 * 250e-6, 12 * 245e-6), (12 * 245e-6, 20 * 250e-6)):
        units = txout_wiring.unit_currents(4e-3, txp, txn, 4e-4)
        assert units["main"] == pytest.approx(250e-6)
        assert units["post"] == pytest.approx(245e-6)
        assert units["predriver"] == pytest.approx(2e-3)
        assert units["latch"] == pytest.approx(1e-4)


def test_unit_currents_refuses_unsteered_or_missing_run():
    with pytest.raises(ValueError, match="opposite sides"):
        txout_wiring.unit_currents(4e-3, 8e-3, 1e-6, 4e-4)
    with pytest.raises(ValueError, match="latches"):
        txout_wiring.unit_currents(4e-3, 5e-3, 3e-3, 0.0)


def test_static_states_balance():
    units = {"main": 250e-6, "post": 245e-6, "predriver": 2e-3, "latch": 1e-4, "reference": 1e-4}
    states = txout_wiring.static_states(units)
    assert len(states) == 6
    full = states["code 0 to txp"]
    assert full["load_p"] == pytest.approx(20 * 250e-6 + 12 * 245e-6) and full["load_n"] == 0
    split = states["code 12 to txn"]
    assert split["load_n"] == pytest.approx(20 * 250e-6) and split["load_p"] == pytest.approx(12 * 245e-6)
    assert split["post_p.post"] == 245e-6 and split["main_n.main"] == 250e-6 and split["main_n.post"] == 0
    coupled = states["code 0 to txp, far end DC-coupled"]
    assert coupled["load_p"] + coupled["load_n"] == pytest.approx(full["load_p"])
    assert coupled["load_p"] == pytest.approx(3 * coupled["load_n"])
