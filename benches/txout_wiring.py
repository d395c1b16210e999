#!/usr/bin/env python3
# txout wiring bench

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

import wiring  # noqa: E402
from raistep.characterise import echoed, run_ngspice  # noqa: E402
from raistep.spice import write_spiceinit  # noqa: E402

WIRING = ROOT / "build" / "gds" / "txout_wiring.json"
LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
MAIN_SLICES, POST_SLICES = 20, 12
REFERENCE_AMPS = 100e-6
# The steered side's load keeps 150 / (50 + 150) of the slice current against the far end and the other load.
FAR_SHARE_KEPT = 0.75
UI = 500e-12
DATA_START = 1.1e-9
AVERAGE_FROM, AVERAGE_TO = 2e-9, 6e-9  # eight clock periods after the latches settle


def currents_deck(run_dir, header, netlist):
    """Static level at code 12 with the outputs held at vdd, then a clocked run for the latches.

    At a static level the post stream equals the main one, and the post pair's crossed drains
    steer the post-capable slices to the side opposite the main-only ones.
    """
    posts = " ".join(["vdd"] * 12)
    data = "".join(f"v{name} {name}src 0 pulse({first} {second} {DATA_START:.4e} 40e-12 40e-12 "
                   f"{UI - 40e-12:.4e} {2 * UI:.4e})\nr{name} {name}src {name} 50\n"
                   for name, first, second in (("m", "{vdd}", "0"), ("mb", "0", "{vdd}"),
                                               ("p", "{vdd}", "0"), ("pb", "0", "{vdd}")))
    deck = f"""* txout supply currents
.include {header}
.include {netlist}

* supplies, reference and held outputs
* With txp and txn held at vdd, the loads carry nothing, so vdd feeds the predrivers alone and
* each output source feeds the slices steered to its side.
vsup vdd 0 {{vdd}}
vlat vddlat 0 {{vdd}}
vaux vaux 0 {{vdd}}
iref vaux ibias dc {REFERENCE_AMPS}
vtxp txp 0 {{vdd}}
vtxn txn 0 {{vdd}}

* main and post high through 50 ohm, a static level, alternating once the clock runs
{data}
* clock high for the operating point, then 2 GHz for the latches
vck cksrc 0 pulse({{vdd}} 0 {1e-9 - 25e-12:.4e} 50e-12 50e-12 {UI / 2 - 50e-12:.4e} {UI:.4e})
rck cksrc ck 50
xdut m mb p pb ck {posts} ibias txp txn vddlat vdd 0 txout
.nodeset v(ibias)=0.75

.control
option rshunt=1e12
op
let pred = -i(vsup)
let sidep = -i(vtxp)
let siden = -i(vtxn)
echo "predrivers_amps $&pred"
echo "txp_amps $&sidep"
echo "txn_amps $&siden"

tran 2p {AVERAGE_TO:.4e}
meas tran latch_avg avg i(vlat) from={AVERAGE_FROM:.4e} to={AVERAGE_TO:.4e}
let latches = -latch_avg
echo "latches_amps $&latches"
quit 0
.endc
.end
"""
    path = run_dir / "currents.sp"
    path.write_text(deck)
    return path


def unit_currents(predrivers, txp, txn, latches):
    """Per-device currents from the held run: main-only slices on one side, post-capable on the other."""
    for name, value in (("predrivers", predrivers), ("txp", txp), ("txn", txn), ("latches", latches)):
        if not value > 0:
            raise ValueError(f"the {name} current is {value} A, not a positive current")
    main_side, post_side = max(txp, txn), min(txp, txn)
    main, post = main_side / MAIN_SLICES, post_side / POST_SLICES
    if not 0.9 < post / main < 1.05:
        raise ValueError(f"a post-capable unit draws {post / main:.3f} of a main-only unit, so the held run "
                         f"did not steer the two kinds of slice to opposite sides")
    return {"main": main, "post": post, "predriver": predrivers / 2, "latch": latches / 4,
            "reference": REFERENCE_AMPS}


def static_states(units):
    """The terminal currents of the static states that load the wiring most.

    Each load carries its side's whole slice current when the line is AC-coupled or open. A
    DC-coupled far end takes part of it through the output pins and the other load.
    """
    main, post = units["main"], units["post"]
    common = {"tail.main": main, "tail.post": post, "predriver.tail": units["predriver"],
              "reference": units["reference"], "latch": units["latch"]}
    drains = [f"{pair}_{side}.{kind}" for pair in ("main", "post") for side in ("p", "n") for kind in ("main", "post")]
    states = {}
    for side, other in (("p", "n"), ("n", "p")):
        # code 0: every slice steers to one side
        state = dict(common, **{name: 0.0 for name in drains})
        state.update({f"main_{side}.main": main, f"main_{side}.post": post,
                      f"load_{side}": MAIN_SLICES * main + POST_SLICES * post, f"load_{other}": 0.0,
                      f"predriver.load_{side}": units["predriver"], f"predriver.load_{other}": 0.0})
        states[f"code 0 to tx{side}"] = state

        # code 12: post-capable slices steer their post pair to the other side
        state = dict(common, **{name: 0.0 for name in drains})
        state.update({f"main_{side}.main": main, f"post_{other}.post": post,
                      f"load_{side}": MAIN_SLICES * main, f"load_{other}": POST_SLICES * post,
                      f"predriver.load_{side}": units["predriver"], f"predriver.load_{other}": 0.0})
        states[f"code 12 to tx{side}"] = state

        # code 0 into a DC-coupled 100 ohm far end, which returns a quarter through the other load
        state = dict(states[f"code 0 to tx{side}"])
        total = state[f"load_{side}"]
        state.update({f"load_{side}": total * FAR_SHARE_KEPT, f"load_{other}": total * (1 - FAR_SHARE_KEPT)})
        states[f"code 0 to tx{side}, far end DC-coupled"] = state
    return states


def main():
    # Read the kit's figures and the drawn wiring
    run_dir, header, netlist, tech, flat = wiring.bench_inputs("txout_wiring", ROOT / "build" / "txout_wiring",
                                                               WIRING, LEF)
    print(f"txout_wiring: {len(flat['straps'])} straps, {len(flat['stacks'])} via stacks, "
          f"{len(flat['terminals'])} terminals from {WIRING.relative_to(ROOT)}", flush=True)

    # Measure the currents at this corner
    write_spiceinit(run_dir)
    print("txout_wiring: operating point and clocked run of txout", flush=True)
    log = run_ngspice(currents_deck(run_dir, header, netlist), run_dir)
    units = unit_currents(echoed(log, "predrivers_amps"), echoed(log, "txp_amps"), echoed(log, "txn_amps"),
                          echoed(log, "latches_amps"))
    for name, amps in units.items():
        print(f"{name}_ua = {amps * 1e6:.2f}")

    # Solve every net in every static state
    result = wiring.figures(flat, tech, static_states(units))
    print(f"txout_wiring: worst path {result['worst_path']} in state {result['worst_state']}")
    print(f"density_fraction = {result['density_fraction']:.4f}")
    print(f"vss_difference_mv = {result['vss_difference_mv']:.4f}")
    print(f"vdd_drop_mv = {result['vdd_drop_mv']:.4f}")


if __name__ == "__main__":
    main()
