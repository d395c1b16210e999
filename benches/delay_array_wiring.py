#!/usr/bin/env python3
# Delay array wiring bench

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

import wiring  # noqa: E402
from raistep.characterise import run_ngspice  # noqa: E402
from raistep.measure import read_wrdata  # noqa: E402
from raistep.spice import write_spiceinit  # noqa: E402

WIRING = ROOT / "build" / "gds" / "delay_array_wiring.json"
LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
SUPPLIES = ("vdd", "vss")
OUTPUTS = ("m", "mb", "p", "pb")
# the block's ports and the bench's nodes on them
PORTS = {"d": "d", "ck": "ck2g_buf", "m": "m", "mb": "mb", "p": "p", "pb": "pb", "vdd": "vdd_block", "vss": "0"}
LATCH_NET = re.compile(r"^xl([0-4])_")
UI = 500e-12
CLOCK_START = 1e-9
DATA_DELAY = 80e-12  # after each source clock edge, as in the delay array bench
AVERAGE_FROM, AVERAGE_TO = 4e-9, 10e-9  # six whole periods of the toggling data
# The devices' channel currents must account for the block's supply current to this fraction; the
# rest is gate and junction leakage, and a larger gap means a device was missed.
SUPPLY_TOLERANCE = 0.02


def read_devices(text, cell="delay_array"):
    """Return (name, model, drain, gate, source, bulk) for every MOS device of cell in a netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside, found = [], False, False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside, found = True, True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x") and len(fields) >= 6 and re.match(r"sg13_lv_[np]mos$", fields[5].lower()):
            devices.append((keyword, fields[5].lower(), *(net.lower() for net in fields[1:5])))
    if not found:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    if not devices:
        raise ValueError(f"subcircuit {cell} holds no MOS device")
    return devices


def part_of(device, inner=None):
    """The part whose supply terminals carry this device's current: a latch, the clock inverter, or None.

    inner maps an unlabelled net inside a latch (the middle of a second output stack, which has no
    metal to carry a label) to that latch's number.
    """
    name, _, drain, gate, source, _ = device
    latches = {int(match.group(1)) for net in (drain, gate, source) if (match := LATCH_NET.match(net))}
    latches |= {inner[net] for net in (drain, source) if inner and net in inner}
    if len(latches) > 1:
        raise ValueError(f"device {name} joins latches {sorted(latches)}")
    if latches:
        return f"l{latches.pop()}"
    if gate == "ck" and "ckb" in (drain, source):
        return "clock_inverter"
    if drain in SUPPLIES or source in SUPPLIES:
        raise ValueError(f"device {name} ({drain} {gate} {source}) draws supply current but belongs to no known part")
    return None


def inner_nets(devices):
    """Unlabelled nets that join a supply device to a device of one latch, by that latch's number."""
    ports = set(PORTS) | {"ckb", "ckt"}
    inner = {}
    for name, _, drain, gate, source, _ in devices:
        latches = {int(match.group(1)) for net in (drain, gate, source) if (match := LATCH_NET.match(net))}
        if len(latches) != 1:
            continue
        for net in (drain, source):
            if net in ports or LATCH_NET.match(net):
                continue
            latch = latches.pop()
            latches.add(latch)
            if inner.setdefault(net, latch) != latch:
                raise ValueError(f"net {net} joins latches {inner[net]} and {latch}")
    return inner


def supply_terminals(devices):
    """Every (part, supply, device name, other net) whose drain or source lies on vdd or vss."""
    terminals = []
    inner = inner_nets(devices)
    for device in devices:
        part = part_of(device, inner)
        if part is None:
            continue
        name, _, drain, _, source, _ = device
        for net, other in ((drain, source), (source, drain)):
            if net in SUPPLIES:
                terminals.append((part, net, name, other))
    return terminals


def probe(name, model):
    """The ngspice vector of a device's channel current inside the kit's model subcircuit."""
    return f"@n.xdelay.{name}.n{model}[ids]"


def node(net):
    """The ngspice vector of a net of the block, by its name in the extraction."""
    return f"v({PORTS.get(net, 'xdelay.' + net)})"


def supply_flow(ids, supply_volts, other_volts, supply):
    """The current that a device takes from vdd, or gives to vss, through one channel terminal.

    The kit's model reports the channel current without regard to which terminal is the drain,
    and it flows from the higher of the two terminals to the lower, so the terminals' voltages
    give its direction.
    """
    ids, supply_volts, other_volts = (np.asarray(values, dtype=float) for values in (ids, supply_volts, other_volts))
    direction = np.sign(supply_volts - other_volts)
    return np.abs(ids) * (direction if supply == "vdd" else -direction)


def average(time, values, start, stop):
    """Time average of a sampled waveform between start and stop, trapezoidal."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise ValueError("a waveform needs at least two points and one value a time")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / (stop - start))


def part_currents(flows, outputs, total):
    """Currents by terminal current name from the averaged supply flows and output currents.

    flows maps (part, supply) to the averaged current of that part's devices on that supply.
    total is the block's supply current, which the parts must account for within SUPPLY_TOLERANCE.
    """
    currents = {}
    for (part, net), amps in flows.items():
        if not amps > 0:
            raise ValueError(f"{part}.{net} carries {amps:.3e} A, not a current drawn from the supply")
        currents[f"{part}.{net}"] = amps
    drawn = sum(amps for (_, net), amps in flows.items() if net == "vdd")
    if not total > 0 or abs(drawn - total) > SUPPLY_TOLERANCE * total:
        raise ValueError(f"the devices draw {drawn * 1e6:.2f} uA from vdd where the block draws "
                         f"{total * 1e6:.2f} uA")
    for stream in OUTPUTS:
        if not outputs[stream] > 0:
            raise ValueError(f"output {stream} carries no current")
        currents[f"output.{stream}"] = outputs[stream]
    return currents


def vectors(terminals, models):
    """Every vector that the currents need: block and output currents, channel currents, terminal voltages."""
    names = sorted({terminal[2] for terminal in terminals})
    nets = sorted({terminal[3] for terminal in terminals} | set(SUPPLIES))
    return (["i(vblock)"] + [f"i(vout_{stream})" for stream in OUTPUTS] + [probe(name, models[name]) for name in names]
            + [node(net) for net in nets if net != "vss"])


def currents_deck(run_dir, header, netlist, terminals, models):
    """The block clocked at 2 GHz with data that toggles on every bit, into its resync latches."""
    probes = " ".join(vectors(terminals, models))
    outputs = "".join(f"vout_{stream} {stream} {stream}_load 0\n"
                      f"xsync_{stream} {stream}_load ck2g_buf {stream}_q {stream}_spare vdd_latch 0 etspc_resync\n"
                      f"xcw_{stream} {stream}_load 0 cparasitic c=5f\n"
                      f"xcin_{stream} {stream}_q 0 cparasitic c=15f\n"
                      f"xcw_{stream}_spare {stream}_spare 0 cparasitic c=15f\n" for stream in OUTPUTS)
    edge = 40e-12 / 0.6
    data_start = CLOCK_START + 4 * UI + DATA_DELAY - edge / 2
    deck = f"""* delay array supply currents
.include {header}
.include {ROOT / "circuits" / "clkbuf.sp"}
.include {ROOT / "circuits" / "etspc_resync.sp"}
.include {netlist}

* supplies, the block on its own source
vblock vdd_block 0 {{vdd}}
vclock vdd_clock 0 {{vdd}}
vlatch vdd_latch 0 {{vdd}}

* 2 GHz clock through 50 ohm and the lane's clock buffer
vck2g s2g 0 pulse(0 {{vdd}} {CLOCK_START - edge / 2:.4e} {edge:.4e} {edge:.4e} {UI / 2 - edge:.4e} {UI:.4e})
r2g s2g ck2g 50
xbuf2g ck2g ck2g_buf vdd_clock 0 clkbuf
xcw_ck2g ck2g_buf 0 cparasitic c=10f

* data through 50 ohm, a change on every bit
vdata sdata 0 pulse(0 {{vdd}} {data_start:.4e} {edge:.4e} {edge:.4e} {UI - edge:.4e} {2 * UI:.4e})
rdata sdata d 50

* block, then each output through a current probe into its resync latch and route
xdelay d ck2g_buf m mb p pb vdd_block 0 delay_array
{outputs}
.control
option klu
save {probes}
tran 2p {AVERAGE_TO + 0.5e-9:.4e} 0 10p uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata currents.txt {probes}
quit 0
.endc
.end
"""
    path = run_dir / "currents.sp"
    path.write_text(deck)
    return path


def measured_currents(run_dir, terminals, models):
    """Average each supply flow over the window, rectifying the outputs, and return the part currents."""
    wave = read_wrdata(run_dir / "currents.txt", vectors(terminals, models))
    time = wave["time"]

    def volts(net):
        return np.zeros_like(time) if net == "vss" else wave[node(net)]

    flows = {}
    for part, supply, name, other in terminals:
        flow = supply_flow(wave[probe(name, models[name])], volts(supply), volts(other), supply)
        flows[part, supply] = flows.get((part, supply), 0.0) + average(time, flow, AVERAGE_FROM, AVERAGE_TO)
    outputs = {stream: average(time, np.abs(wave[f"i(vout_{stream})"]), AVERAGE_FROM, AVERAGE_TO)
               for stream in OUTPUTS}
    total = -average(time, wave["i(vblock)"], AVERAGE_FROM, AVERAGE_TO)
    return part_currents(flows, outputs, total), total


def check_names(flat, currents):
    """Every terminal of the drawing must name a measured current, and every measured current a terminal."""
    drawn = {record["current"] for record in flat["terminals"]}
    if drawn != set(currents):
        raise ValueError(f"the drawing's terminal currents {sorted(drawn - set(currents))} are not measured, "
                         f"and the measured {sorted(set(currents) - drawn)} have no terminal")


def main():
    # Read the kit's figures, the drawn wiring and the extracted devices
    run_dir, header, netlist, tech, flat = wiring.bench_inputs("delay_array_wiring",
                                                               ROOT / "build" / "delay_array_wiring", WIRING, LEF)
    devices = read_devices(netlist.read_text())
    terminals = supply_terminals(devices)
    models = {device[0]: device[1] for device in devices}
    print(f"delay_array_wiring: {len(flat['straps'])} straps, {len(flat['stacks'])} via stacks, "
          f"{len(flat['terminals'])} terminals from {WIRING.relative_to(ROOT)}; {len(devices)} devices, "
          f"{len(terminals)} on a supply", flush=True)

    # Measure the currents at this corner
    write_spiceinit(run_dir)
    print("delay_array_wiring: clocked run of the delay array with data toggling on every bit", flush=True)
    run_ngspice(currents_deck(run_dir, header, netlist, terminals, models), run_dir)
    currents, total = measured_currents(run_dir, terminals, models)
    print(f"block_ua = {total * 1e6:.2f}")
    for name in sorted(currents):
        print(f"{name.replace('.', '_')}_ua = {currents[name] * 1e6:.2f}")

    # Solve every net at those currents
    check_names(flat, currents)
    worst = wiring.density(flat, tech, {"toggling data": currents})
    print(f"delay_array_wiring: worst path {worst['where']}")
    print(f"density_fraction = {worst['fraction']:.4f}")


if __name__ == "__main__":
    main()
