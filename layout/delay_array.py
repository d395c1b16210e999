# Delay array layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import device, ly, new_cell, pin, place, rect, terminal, via, wiring  # noqa: E402
from etspc import draw_etspc  # noqa: E402

OUTPUTS = ("m", "mb", "p", "pb")
draw.wired_pins.update(("vdd", "vss") + OUTPUTS)

# Latch cells, and the finger width of each output stack of L1 and L3 (q core, qb core)
LATCH_WIDTH = 12.7
LAUNCH_STACK = ("1.75u", "2u")
LAUNCH_INVERTER = ("2u", "1u")

# Clock trunks left of the column, ckt next to it
CKT_X = -1.0
CKB_X = -1.6

# Clock driver: the ckb inverter and the ckt transmission gate side by side, between their
# own vss rail and vdd rail, in a well that stands 3 um clear of the column's wells
DRIVER_Y = 15.8
DRIVER_HEIGHT = 8.65
INVERTER_X = -11.3
GATE_X = INVERTER_X + 6.4

# Data routes over the column on Metal3: up the right edge, across, and up the left edge
RIGHT_RISER = 11.5
LEFT_RISER = 1.0

# Supply straps from the column's edges (left pair outward, right pair outward), Metal5 bars
STRAPS = {"vss": ((-14.4, -13.4), (1.0, 2.0)), "vdd": ((-13.0, -12.0), (2.4, 3.4))}
BAR_WIDTH = 1.0
BAR_GAP = 2.0


def hline(cell, metal, x1, x2, y, width, net=None):
    rect(cell, metal, x1, y - width / 2, x2, y + width / 2, net=net)


def vline(cell, metal, x, y1, y2, width, net=None):
    rect(cell, metal, x - width / 2, y1, x + width / 2, y2, net=net)


def label(cell, metal, net, x, y):
    # name an inner net on the metal's text layer, which Magic reads as a name and not a port
    number, _ = draw.LAYERS[metal]
    cell.shapes(ly.layer(number, 25)).insert(db.DText(net, x, y))


def patches(cell, x, y, metals):
    # Patch the pads of a one-cut stack, which are under the metals' minimum areas where no
    # wire covers them.
    for metal in metals:
        width = 0.21 if metal == "Metal1" else 0.3
        hline(cell, metal, x - 0.25, x + 0.25, y, width)


def draw_driver(cell, bottom):
    """The 16/8 um ckb inverter and the 4/8 um ckt transmission gate. Returns the ck, ckb and ckt taps."""
    top = bottom + DRIVER_HEIGHT
    x_p, x_n, x_t = INVERTER_X, INVERTER_X + 1.02, GATE_X
    y_n, y_p = bottom + 1.03, bottom + 3.7
    gate_y = bottom + 3.365
    tap_y = y_p + 1.0

    # place the devices, the inverter's NMOS gates under PMOS gates 2 to 5
    place(cell, device("nmos", w="8u", l="0.13u", ng="4"), x_n, y_n)
    place(cell, device("pmos", w="16u", l="0.13u", ng="8"), x_p, y_p)
    place(cell, device("nmos", w="4u", l="0.13u", ng="2"), x_t, y_n)
    place(cell, device("pmos", w="8u", l="0.13u", ng="2"), x_t, y_p)

    # lay the rails, ties and well
    hline(cell, "Metal1", STRAPS["vss"][0][0] + 0.5, x_t + 1.6, bottom, 0.6, net="vss")
    hline(cell, "Metal1", STRAPS["vdd"][0][0] + 0.5, x_t + 1.6, top, 0.6, net="vdd")
    place(cell, device("ptap1", w="%gu" % (x_t + 1.32 - x_p), l="0.5u"), x_p, bottom - 0.25)
    place(cell, device("ntap1", w="%gu" % (x_t + 1.4 - x_p), l="0.6u"), x_p - 0.1, top - 0.3)
    rect(cell, "NWell", x_p - 0.4, bottom + 3.39, x_t + 1.82, top + 0.54)

    # join the inverter's gates on a poly bar between its devices, contacted at its right end
    contact = x_p + 4.83
    rect(cell, "GatPoly", x_p + 0.34, y_n + 2.18, contact + 0.15, y_p - 0.18)
    via(cell, contact, gate_y, "GatPoly", "Metal4")
    patches(cell, contact, gate_y, ("Metal1", "Metal2", "Metal3"))

    # tie the inverter's sources to the rails
    for k in range(0, 9, 2):
        x = x_p + 0.15 + 0.51 * k
        vline(cell, "Metal1", x, y_p, top, 0.16)
        terminal(cell, "vdd", "Metal1", x, top, "clock_inverter.vdd", 1 / 5)
    for k in range(0, 5, 2):
        x = x_n + 0.15 + 0.51 * k
        vline(cell, "Metal1", x, bottom, y_n + 2.0, 0.16)
        terminal(cell, "vss", "Metal1", x, bottom, "clock_inverter.vss", -1 / 3)

    # join the inverter's drains, the NMOS ones straight up to the PMOS ones above them
    for k in (1, 3):
        vline(cell, "Metal1", x_n + 0.15 + 0.51 * k, y_n, y_p + 2.0, 0.16)
    for k in (1, 3, 5, 7):
        via(cell, x_p + 0.15 + 0.51 * k, tap_y, "Metal1", "Metal2")
    hline(cell, "Metal2", x_p + 0.515, x_p + 3.865, tap_y, 0.2)
    via(cell, x_p + 3.72, tap_y, "Metal2", "Metal3")

    # join the gate's diffusions, ck on the outer two and ckt on the middle one
    for k in range(3):
        vline(cell, "Metal1", x_t + 0.15 + 0.51 * k, y_n, y_p + 4.0, 0.16)
    for k in (0, 2):
        via(cell, x_t + 0.15 + 0.51 * k, gate_y, "Metal1", "Metal2")
    hline(cell, "Metal2", x_t + 0.005, x_t + 1.315, gate_y, 0.2)
    via(cell, x_t + 0.66, gate_y, "Metal2", "Metal4")
    patches(cell, x_t + 0.66, gate_y, ("Metal3",))
    via(cell, x_t + 0.66, tap_y, "Metal1", "Metal2")

    # Hold the gate on: its NMOS gates to vdd from a bar below them, its PMOS gates to vss from a
    # bar above them, each on Metal2 beside it
    for gate_bar, contact_x, rail in ((y_n - 0.48, x_t - 0.35, top), (y_p + 4.18, x_t - 0.95, bottom)):
        rect(cell, "GatPoly", contact_x - 0.15, gate_bar, x_t + 0.98, gate_bar + 0.3)
        via(cell, contact_x, gate_bar + 0.15, "GatPoly", "Metal2")
        patches(cell, contact_x, gate_bar + 0.15, ("Metal1",))
        vline(cell, "Metal2", contact_x, min(gate_bar + 0.15, rail) - 0.1, max(gate_bar + 0.15, rail) + 0.1, 0.2)
        via(cell, contact_x, rail, "Metal1", "Metal2")

    # run ck on Metal4 from the gate to the inverter
    hline(cell, "Metal4", contact - 0.145, x_t + 0.66 + 0.145, gate_y, 0.2)
    return (x_t + 0.66, gate_y), (x_p + 3.72, tap_y), (x_t + 0.66, tap_y)


def draw_delay_array():
    cell = new_cell("delay_array")
    # L1 and L3 launch the outputs to txout through two output stacks on each side. Every latch
    # is drawn as wide as they are, so that the wells of the column line up.
    latch, latch_ports = draw_etspc("etspc_latch", "2.1u", width=LATCH_WIDTH)
    launch, _ = draw_etspc("etspc_launch", LAUNCH_STACK, width=LATCH_WIDTH, stacks=2, inverter=LAUNCH_INVERTER)
    width = latch_ports["vdd"][1].right
    height = latch_ports["vdd"][1].center().y
    names = ("l0", "l1", "l2", "l3", "l4")

    # stack the latches, every second one flipped in y so that neighbours share a rail
    placements = {}
    for index, name in enumerate(names):
        flipped = index % 2 == 1
        placements[name] = db.DTrans(0, flipped, 0, (index + flipped) * height)
        drawn = launch if name in ("l1", "l3") else latch
        cell.insert(db.DCellInstArray(drawn.cell_index(), placements[name]))

    def port(name, net):
        return placements[name] * latch_ports[net][1]

    def y(name, net):
        return port(name, net).center().y

    # Route each latch's q to the next one's d over the column: up the right edge, across at the
    # given rise above q, and up the left edge. L0 to L1 and L2 to L3, and L1 to L2 and L3 to
    # L4, are the same shapes.
    routes = (("l0", "l1", "ret", 1.75), ("l1", "l2", "m", 6.45), ("l2", "l3", "l2q", 1.75), ("l3", "l4", "p", 6.45))
    for source, target, net, rise in routes:
        q, d = y(source, "q"), y(target, "d")
        across = q + rise
        wired = net if net in OUTPUTS else None
        via(cell, RIGHT_RISER, q, "Metal2", "Metal3", net=wired)
        vline(cell, "Metal3", RIGHT_RISER, q - 0.1, across + 0.15, 0.2, net=wired)
        hline(cell, "Metal3", LEFT_RISER - 0.1, RIGHT_RISER + 0.1, across, 0.3)
        vline(cell, "Metal3", LEFT_RISER, across - 0.15, d + 0.1, 0.2)
        via(cell, LEFT_RISER, d, "Metal2", "Metal3")
        if not wired:
            label(cell, "Metal3", net, (LEFT_RISER + RIGHT_RISER) / 2, across)
    for name, net in (("l0", "ret_b"), ("l2", "l2qb")):
        label(cell, "Metal2", net, 0.25, y(name, "qb"))

    # Run each output on Metal4 across the column to the right edge, q and qb on tracks of the
    # same length. qb leaves its latch on the left edge, so q carries a stub back to the left.
    right = width + STRAPS["vdd"][1][1] + 0.5
    for source, stream in (("l1", "m"), ("l3", "p")):
        q = y(source, "q")
        track = q + 0.7
        terminal(cell, stream, "Metal2", RIGHT_RISER, q, "output." + stream, -1)
        hline(cell, "Metal2", RIGHT_RISER - 0.145, width, q, 0.3, net=stream)
        via(cell, RIGHT_RISER, track, "Metal3", "Metal4", net=stream)

        hline(cell, "Metal2", 0, 0.5, q, 0.3, net=stream + "b")
        via(cell, 0.25, q, "Metal2", "Metal4", net=stream + "b")
        patches(cell, 0.25, q, ("Metal3",))
        terminal(cell, stream + "b", "Metal2", 0.25, q, "output." + stream + "b", -1)

        for net, level in ((stream, track), (stream + "b", q)):
            hline(cell, "Metal4", 0.1, right, level, 0.3, net=net)
            pin(cell, "Metal4", net, right - 0.5, level - 0.15, right, level + 0.15)

    # place the clock driver beside L2, its taps level with L2's ck
    ck_tap, ckb_tap, ckt_tap = draw_driver(cell, DRIVER_Y)

    # Feed ckb on Metal3 over the gate and ckt on Metal2 under the ckb trunk, both at the level
    # of L2's ck, so that each trunk branches the same way up and down.
    hline(cell, "Metal3", ckb_tap[0] - 0.145, CKB_X, ckb_tap[1], 0.3)
    hline(cell, "Metal2", ckt_tap[0] - 0.145, port("l2", "ck").right, ckt_tap[1], 0.3)
    via(cell, CKT_X, ckt_tap[1], "Metal2", "Metal3")
    tap = ckt_tap[1]
    for trunk, net, rows in ((CKB_X, "ckb", ("l1", "l3")), (CKT_X, "ckt", ("l0", "l4"))):
        for name in rows:
            level = y(name, "ck")
            vline(cell, "Metal3", trunk, min(level, tap) - 0.15, max(level, tap) + 0.15, 0.3)
            via(cell, trunk, level, "Metal2", "Metal3")
            hline(cell, "Metal2", trunk - 0.145, port(name, "ck").right, level, 0.3)
        label(cell, "Metal3", net, trunk, tap - 2.0)

    # bring ck up from the bottom edge on Metal4, and d in from the left edge on Metal2
    bottom = -BAR_GAP - BAR_WIDTH
    left = STRAPS["vss"][0][0]
    vline(cell, "Metal4", ck_tap[0], bottom, ck_tap[1] + 0.1, 0.2)
    pin(cell, "Metal4", "ck", ck_tap[0] - 0.1, bottom, ck_tap[0] + 0.1, bottom + 0.5)
    d = port("l0", "d")
    hline(cell, "Metal2", left, d.right, d.center().y, 0.3)
    pin(cell, "Metal2", "d", left, d.bottom, left + 0.5, d.top)

    # Supply rails
    # Every latch rail runs to both straps of its supply, under the other supply's straps. The
    # two rails beside the driver stop at the column's left edge, where the driver's own rails
    # take the left straps.
    rails = {"vss": [index * height for index in (0, 2, 4)], "vdd": [index * height for index in (1, 3, 5)]}
    top = 5 * height + BAR_GAP + BAR_WIDTH
    for net, ((left_1, left_2), (right_1, right_2)) in STRAPS.items():
        lefts, rights = (left_1 + left_2) / 2, width + (right_1 + right_2) / 2
        for level in rails[net]:
            beside = DRIVER_Y - 1 < level < DRIVER_Y + DRIVER_HEIGHT + 1
            start = 0 if beside else lefts
            hline(cell, "Metal1", start, rights, level, 0.6, net=net)
            for x in ((rights,) if beside else (lefts, rights)):
                via(cell, x, level, "Metal1", "Metal3", 3, 1, net=net)
        level = DRIVER_Y if net == "vss" else DRIVER_Y + DRIVER_HEIGHT
        via(cell, lefts, level, "Metal1", "Metal3", 3, 1, net=net)

        # strap the rails, and join the two straps on a Metal5 bar beyond the column
        bar = bottom + BAR_WIDTH / 2 if net == "vss" else top - BAR_WIDTH / 2
        for x1, x2 in ((left_1, left_2), (width + right_1, width + right_2)):
            y1 = bottom if net == "vss" else rails[net][0] - 0.3
            y2 = rails[net][-1] + 0.3 if net == "vss" else top
            rect(cell, "Metal3", x1, y1, x2, y2, net=net, axis="y")
            via(cell, (x1 + x2) / 2, bar, "Metal3", "Metal5", 3, 3, net=net)
        hline(cell, "Metal5", left_1, width + right_2, bar, BAR_WIDTH, net=net)
        middle = (left_1 + width + right_2) / 2
        pin(cell, "Metal5", net, middle - 0.5, bar - BAR_WIDTH / 2, middle + 0.5, bar + BAR_WIDTH / 2)

    # draw each latch's supply current at three points along its rails
    for index, name in enumerate(names):
        low, high = index * height, (index + 1) * height
        vss, vdd = (high, low) if index % 2 else (low, high)
        for net, level, scale in (("vss", vss, -1 / 3), ("vdd", vdd, 1 / 3)):
            for fraction in (1 / 6, 1 / 2, 5 / 6):
                terminal(cell, net, "Metal1", round(width * fraction * 200) / 200, level, f"{name}.{net}", scale)
    return cell


def main():
    cell = draw_delay_array()
    box = cell.dbbox()
    print(f"delay_array: {box.width():.2f} x {box.height():.2f} um")
    ly.write("build/gds/delay_array.gds")
    print("wrote build/gds/delay_array.gds")
    wiring.write("build/gds/delay_array_wiring.json", "delay_array")
    print("wrote build/gds/delay_array_wiring.json")


main()
