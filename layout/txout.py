# txout layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import device, ly, new_cell, pin, place, rect, terminal, via, wiring  # noqa: E402
from etspc import draw_etspc  # noqa: E402

draw.wired_pins.update(("vdd", "vss", "vddlat", "txp", "txn"))


# Predrivers

PREDRIVER_HEIGHT = 16.0


def draw_predriver():
    cell = new_cell("predriver")
    axis = PREDRIVER_HEIGHT / 2

    # Give y from the pair's axis, and draw the lower half as the mirror image of the upper.
    def box(layer, x1, y1, x2, y2):
        rect(cell, layer, x1, axis + y1, x2, axis + y2)

    def twin(layer, x1, y1, x2, y2):
        box(layer, x1, y1, x2, y2)
        box(layer, x1, -y2, x2, -y1)

    def twin_via(x, y, bottom, top, columns=1, rows=1):
        via(cell, x, axis + y, bottom, top, columns, rows)
        via(cell, x, axis - y, bottom, top, columns, rows)

    pair = device("nmos", w="16u", l="0.13u", ng="8")
    tail = device("nmos", w="444u", l="0.5u", ng="37")
    load = device("rppd", w="4u", l="2.81u", b="0")
    pair_x, tail_x = 1.0, 6.6
    vbn_x = tail_x + 33.46
    load_x = vbn_x + 3.3
    head_x = load_x + 2.0
    width = load_x + 6.2
    tie_x = tail_x + 16.43

    # place the pair with both sources facing the axis
    place(cell, pair, pair_x, axis + 1.5)
    place(cell, pair, pair_x, axis - 1.5, mirror=True)
    for k in range(0, 9, 2):
        twin("Metal1", pair_x + 0.07 + 0.51 * k, 0, pair_x + 0.23 + 0.51 * k, 1.5)
    box("Metal1", pair_x + 0.07, -0.6, pair_x + 4.31, 0.6)
    via(cell, pair_x + 2.19, axis, "Metal1", "Metal2", 8, 2)

    # strap pair gates on the outer side
    twin("GatPoly", pair_x + 0.2, 3.68, pair_x + 4.18, 4.22)
    for k in range(8):
        x = pair_x + 0.405 + 0.51 * k
        twin("Cont", x - 0.08, 3.92, x + 0.08, 4.08)
    twin("Metal1", pair_x + 0.275, 3.88, pair_x + 4.105, 4.12)
    for k in range(0, 8, 2):
        twin_via(pair_x + 0.66 + 0.51 * k, 4.0, "Metal1", "Metal2")
    twin("Metal2", 0, 3.85, pair_x + 4.105, 4.15)

    # run the tail drains to the pair sources along the axis
    place(cell, tail, tail_x, axis - 6.0)
    for k in range(1, 38, 2):
        via(cell, tail_x + 0.15 + 0.88 * k, axis, "Metal1", "Metal2", 1, 4)
    box("Metal2", pair_x + 0.5, -1.0, tail_x + 32.92, 1.0)

    # strap the tail gates and lift vbn to Metal3
    box("GatPoly", tail_x + 0.34, 6.18, tail_x + 32.52, 6.72)
    for k in range(37):
        x = tail_x + 0.59 + 0.88 * k
        box("Cont", x - 0.08, 6.42, x + 0.08, 6.58)
    box("Metal1", tail_x + 0.34, 6.38, vbn_x + 0.8, 6.62)
    via(cell, vbn_x + 0.4, axis + 6.5, "Metal1", "Metal3", 2, 2)
    box("Metal3", vbn_x, -axis, vbn_x + 0.8, axis)

    # lift every tail source to TopMetal1, once above and once below the drain bus
    sources = range(0, 38, 2)
    for k in sources:
        x = tail_x + 0.15 + 0.88 * k
        for side in (1, -1):
            via(cell, x, axis + side * 4.9, "Metal1", "TopMetal1", 1, 4, net="vss")
            terminal(cell, "vss", "Metal1", x, axis + side * 4.9, "predriver.tail", -0.5 / len(sources))

    # tie the substrate below the tail; the tie carries no tail current
    box("Metal1", pair_x - 0.5, -7.9, tail_x + 32.79, -6.35)
    place(cell, device("ptap1", w="37.6u", l="0.8u"), pair_x - 0.4, axis - 7.45)
    via(cell, tie_x, axis - 7.1, "Metal1", "TopMetal1", 2, 2)

    # place the loads, p above the axis and n below
    place(cell, load, load_x, axis + 2.78)
    place(cell, load, load_x, axis - 2.78, mirror=True)
    for side, net, current in ((1, "outp", "predriver.load_p"), (-1, "outn", "predriver.load_n")):
        def level(y):
            return axis + side * y

        # join the drains to the inner load head on Metal2 sized for the static 2 mA
        for k in range(1, 9, 2):
            x = pair_x + 0.15 + 0.51 * k
            via(cell, x, level(2.5), "Metal1", "Metal2", 1, 3, net=net)
            terminal(cell, net, "Metal1", x, level(2.5), current, 0.25)
        rect(cell, "Metal2", pair_x + 0.555, level(1.6), load_x + 4.0, level(3.4), net=net)
        rect(cell, "Metal1", load_x + 0.02, level(2.03), load_x + 3.98, level(2.65), net=net, axis="y")
        via(cell, head_x, level(2.34), "Metal1", "Metal3", 8, 2, net=net)
        terminal(cell, net, "Metal1", head_x, level(2.5), current, -1)
        rect(cell, "Metal3", load_x, level(2.2), width, level(2.8), net=net)

        # Record the output port as the net's reference point. No DC current leaves here, but
        # every recorded net needs a pin to be solved.
        wiring.pin(cell.name, net, "Metal3", width - 0.5, level(2.5))

        # feed the outer load head from TopMetal1 through a farm above it
        # The plate stops 0.12 um inside the cell edge, so the next predriver's plate stands
        # 0.24 um off, clear of the 0.22 um that wide Metal1 needs along a run over 1 um.
        rect(cell, "Metal1", load_x + 0.02, level(5.72), load_x + 3.98, level(7.88), net="vdd", axis="y")
        via(cell, head_x, level(6.81), "Metal1", "TopMetal1", 17, 4, net="vdd", top_columns=8, top_rows=2)
        terminal(cell, "vdd", "Metal1", head_x, level(5.87), current, 1)

    ports = {
        "inp": ("Metal2", db.DBox(0, axis + 3.85, 1.0, axis + 4.15)),
        "inn": ("Metal2", db.DBox(0, axis - 4.15, 1.0, axis - 3.85)),
        "outp": ("Metal3", db.DBox(width - 1.0, axis + 2.2, width, axis + 2.8)),
        "outn": ("Metal3", db.DBox(width - 1.0, axis - 2.8, width, axis - 2.2)),
        "vbn": ("Metal3", db.DBox(vbn_x, 0, vbn_x + 0.8, PREDRIVER_HEIGHT)),
    }
    return cell, ports


def draw_predrivers():
    cell = new_cell("predrivers")
    predriver, inner = draw_predriver()
    main_y, post_y = PREDRIVER_Y + PREDRIVER_HEIGHT, PREDRIVER_Y

    # place both predrivers in the same orientation
    place(cell, predriver, 0, main_y, nets={"outp": "mainp", "outn": "mainn"})
    place(cell, predriver, 0, post_y, nets={"outp": "postp", "outn": "postn"})

    def moved(net, y):
        layer, box = inner[net]
        return layer, box.moved(db.DVector(0, y))

    vbn = inner["vbn"][1]
    ports = {
        "dmb": moved("inp", main_y), "dm": moved("inn", main_y),
        "dpb": moved("inp", post_y), "dp": moved("inn", post_y),
        "mainp": moved("outp", main_y), "mainn": moved("outn", main_y),
        "postp": moved("outp", post_y), "postn": moved("outn", post_y),
        "vbn": ("Metal3", db.DBox(vbn.left, post_y, vbn.right, main_y + PREDRIVER_HEIGHT)),
    }
    return cell, ports


# Bias reference and its capacitor

def draw_bias_reference():
    cell = new_cell("bias_reference")
    rows = SLICE_ROWS
    x_t, y_t = 2.0, 7.8
    x_c, y_c = 6.0, 12.8
    x_r = 11.0
    y_ibias, y_vbn = sum(rows["ibias"]) / 2, sum(rows["vbn"]) / 2

    # place the reference tail as a slice tail is placed, its gates on the vbn bus
    place(cell, device("nmos", w="24u", l="0.5u", ng="2"), x_t, y_t)
    rect(cell, "GatPoly", x_t + 0.34, y_t - 0.54, x_t + 1.72, y_t - 0.18)
    for x in (x_t + 0.59, x_t + 1.47):
        rect(cell, "Cont", x - 0.08, y_t - 0.44, x + 0.08, y_t - 0.28)
    rect(cell, "Metal1", x_t + 0.46, y_t - 0.49, x_t + 1.6, y_t - 0.23)
    via(cell, x_t + 1.03, y_t - 0.36, "Metal1", "Metal3", 3, 1)

    # Lift both sources to the vss band with 2/5 of a slice tail's cuts on every level. The
    # reference carries 2/5 of a tail's current, so its local drop matches the tails'.
    for x in (x_t + 0.15, x_t + 1.91):
        via(cell, x, TAIL_STACK_Y, "Metal1", "TopMetal1", 1, REFERENCE_CUTS, net="vss",
            top_rows=REFERENCE_TOP_CUTS)
        terminal(cell, "vss", "Metal1", x, TAIL_STACK_Y, "reference", -0.5)

    # tie the substrate beside the tail
    place(cell, device("ptap1", w="0.7u", l="11.6u"), x_t - 1.0, y_t + 0.2)
    rect(cell, "Metal1", x_t - 0.9, y_t + 0.2, x_t + 0.23, y_t + 0.5)

    # place the cascode beside the tail, its gates contacted below
    place(cell, device("nmos", w="12u", l="0.13u", ng="2"), x_c, y_c)
    rect(cell, "GatPoly", x_c + 0.34, y_c - 0.54, x_c + 0.98, y_c - 0.18)
    gate_contact(cell, x_c + 0.66, y_c - 0.36, x_c + 0.34, x_c + 0.98, 0.15)

    # join the tail drain to the cascode sources over the tail's source stacks
    y_mid = y_t + 11.65
    for x in (x_c + 0.15, x_c + 1.17):
        strip(cell, x, y_c + 6.0, y_mid + 0.15)
    rect(cell, "Metal1", x_c + 0.07, y_mid - 0.15, x_c + 1.25, y_mid + 0.15)
    via(cell, x_t + 1.03, y_mid, "Metal1", "Metal2")
    via(cell, x_c + 0.66, y_mid, "Metal1", "Metal2")
    rect(cell, "Metal2", x_t + 0.88, y_mid - 0.15, x_c + 0.81, y_mid + 0.15)

    # run the cascode gates down to the ibias bus
    via(cell, x_c + 0.66, y_c - 0.36, "Metal1", "Metal2")
    rect(cell, "Metal2", x_c + 0.56, y_ibias - 0.35, x_c + 0.76, y_c - 0.21)
    via(cell, x_c + 0.66, y_ibias, "Metal2", "Metal3", 1, 2)

    # bring the cascode drain across to the vbn bus
    x_vbn = x_r - 1.5
    via(cell, x_c + 0.66, y_c + 5.5, "Metal1", "Metal2", 1, 2)
    rect(cell, "Metal2", x_c + 0.56, y_c + 5.3, x_vbn + 0.2, y_c + 5.7)
    rect(cell, "Metal2", x_vbn - 0.2, y_vbn - 0.3, x_vbn + 0.2, y_c + 5.7)
    via(cell, x_vbn, y_vbn, "Metal2", "Metal3", 1, 2)

    # stand the resistor between the vbn bus and ibias
    place(cell, device("rppd", w="1u", l="15u", b="0"), x_r, y_t)
    via(cell, x_r + 0.5, y_t - 0.28, "Metal1", "Metal3", 3, 1)
    via(cell, x_r + 0.5, y_t + 15.28, "Metal1", "Metal2", 3, 1)
    x_ibias = x_r + 2.0
    rect(cell, "Metal2", x_r - 0.055, y_t + 15.13, x_ibias + 0.2, y_t + 15.43)
    rect(cell, "Metal2", x_ibias - 0.2, y_ibias - 0.3, x_ibias + 0.2, y_t + 15.43)
    via(cell, x_ibias, y_ibias, "Metal2", "Metal3", 1, 2)
    return cell


def draw_bias_capacitor():
    cell = new_cell("bias_capacitor")
    place(cell, device("cmim", w="25.8u", l="25.8u"), 0, 0)

    # drop the top plate to the ibias bus beyond the bottom plate
    rect(cell, "TopMetal1", 25.0, 1.8, 30.0, 5.6)
    via(cell, CAPACITOR_TAP, sum(SLICE_ROWS["ibias"]) / 2, "Metal3", "TopMetal1", 2, 2)

    # tie the bottom plate to the vss band
    rect(cell, "Metal5", -4.5, 14.0, -0.3, 18.0)
    via(cell, -3.5, 16.0, "Metal5", "TopMetal1", top_columns=2, top_rows=2)
    return cell


# Output slices

SLICE_W = 8.0
SLICES = 32
HALF = SLICES // 2

# Bus rows over each slice
SLICE_ROWS = {
    "ibias": (3.2, 4.2), "vdd": (4.6, 6.6), "vbn": (6.94, 7.94), "vss": (8.6, 11.6),
    "outp": (29.25, 31.25), "outn": (31.65, 33.65),
    "postp": (36.45, 37.45), "mainp": (37.85, 38.85), "mainn": (39.25, 40.25), "postn": (40.65, 41.65),
}

# Quiet vdd rows beside the output pair and above the gate band, so that outp and outn, and
# postp and postn, each see the same neighbours
SHIELD_ROWS = [(26.85, 28.85), (34.05, 36.05), (42.05, 44.05)]

POST_STUB = (2.65, 0.0, 2.95, 0.6)

# Slices 0 to 11 can take the post tap, and their tails are 2 % narrower than the main-only ones
POST_TAIL_WIDTH = 58.8

# Post 2k sits POST_SLOTS[k] slots left of the gap and post 2k+1 as far right, so that every
# code keeps the post slices' centroid at the centre
POST_SLOTS = [1, 4, 6, 9, 11, 14]

# The gap between the halves holds the two loads, with the bias reference below them
GAP_W = 18.0
LOAD_X = 3.0

# TopMetal1 over the array: vss over the tails, vdd over the rest. Neither may reach 30 um
# across, beyond which the kit asks for slits.
BAND = (-1.0, 20.0)
RAIL = (21.64, 51.0)

# Tail source stacks, three to a slice tail and two to the reference, cuts a level
TAIL_STACK_Y = 15.25
TAIL_CUTS, TAIL_TOP_CUTS = 10, 5
REFERENCE_CUTS, REFERENCE_TOP_CUTS = 6, 3

# ibias tap of the cascode capacitor, beyond its bottom plate
CAPACITOR_TAP = 28.9


def gate_contact(cell, x, y, poly_x1, poly_x2, half=0.13):
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "GatPoly", poly_x1, y - 0.15, poly_x2, y + 0.15)
    rect(cell, "Metal1", x - half, y - 0.15, x + half, y + 0.15)


def strip(cell, x, y1, y2):
    rect(cell, "Metal1", x - 0.08, y1, x + 0.08, y2)


def draw_slice(name, tail_width, kind):
    cell = new_cell(name)
    rows = SLICE_ROWS

    # Place the select inverters
    x_m, x_b, x_p = 1.5, 3.6, 5.5
    y_n, y_q, y_gap = 1.3, 2.6, 2.1
    nsel = device("nmos", w="0.3u", l="0.13u", ng="1")
    psel = device("pmos", w="0.3u", l="0.13u", ng="1")
    for x in (x_m, x_b, x_p):
        place(cell, nsel, x, y_n)
        place(cell, psel, x, y_q)
        rect(cell, "GatPoly", x + 0.34, y_n + 0.3, x + 0.47, y_q)
    rect(cell, "NWell", x_m - 0.31, y_q - 0.31, x_p + 1.12, 6.34)

    # Tie the substrate along the bottom edge
    place(cell, device("ptap1", w="5u", l="0.6u"), 1.5, 0.25)
    rect(cell, "Metal1", 0.3, 0.25, 7.7, 0.85)

    # Contact the gates in the gap, clear of the drain links
    gate_contact(cell, x_m + 0.63, y_gap, x_m + 0.34, x_m + 0.78)
    gate_contact(cell, x_b + 0.18, y_gap, x_b + 0.03, x_b + 0.47)
    gate_contact(cell, x_p + 0.18, y_gap, x_p + 0.03, x_p + 0.47)

    # Link the drains across the gap
    for x in (x_m + 0.15, x_b + 0.66, x_p + 0.66):
        strip(cell, x, y_n, y_q + 0.3)

    # Drop the NMOS sources to the vss bar
    for x in (x_m + 0.66, x_b + 0.15, x_p + 0.15):
        strip(cell, x, 0.5, y_n + 0.3)

    # Wire post and selb
    rect(cell, "Metal1", x_m + 0.5, y_gap - 0.1, x_b + 0.31, y_gap + 0.1)
    rect(cell, "Metal1", x_b + 0.58, y_gap - 0.1, x_p + 0.31, y_gap + 0.1)
    via(cell, 2.8, y_gap, "Metal1", "Metal2")
    rect(cell, "Metal2", 2.65, 0.0, 2.95, y_gap + 0.105)

    # Lift the PMOS sources to ibias and the well tie
    y_ibias = sum(rows["ibias"]) / 2
    for x in (x_m + 0.66, x_p + 0.15):
        strip(cell, x, y_q, y_ibias + 0.15)
        via(cell, x, y_ibias, "Metal1", "Metal3")
        rect(cell, "Metal2", x - 0.145, y_ibias - 0.25, x + 0.145, y_ibias + 0.25)
    place(cell, device("ntap1", w="1u", l="1u"), x_b - 0.35, 5.1)
    strip(cell, x_b + 0.15, y_q, 5.2)
    via(cell, x_b + 0.15, 5.6, "Metal1", "Metal3", 2, 2)

    # Place the tail and strap vbn
    x_t, y_t = 1.65, 7.8
    place(cell, device("nmos", w=f"{tail_width:g}u", l="0.5u", ng="5"), x_t, y_t)
    rect(cell, "GatPoly", x_t + 0.34, y_t - 0.54, x_t + 4.36, y_t - 0.18)
    for k in range(5):
        x = x_t + 0.59 + 0.88 * k
        rect(cell, "Cont", x - 0.08, y_t - 0.44, x + 0.08, y_t - 0.28)
    rect(cell, "Metal1", x_t + 0.46, y_t - 0.49, x_t + 4.24, y_t - 0.23)
    via(cell, 4.0, y_t - 0.36, "Metal1", "Metal3", 3, 1)

    # Lift the tail sources to the vss band
    sources = (x_t + 0.15, x_t + 1.91, x_t + 3.67)
    for x in sources:
        via(cell, x, TAIL_STACK_Y, "Metal1", "TopMetal1", 1, TAIL_CUTS, net="vss", top_rows=TAIL_TOP_CUTS)
        terminal(cell, "vss", "Metal1", x, TAIL_STACK_Y, f"tail.{kind}", -1 / len(sources))

    # Land the side ties on the vss bus
    y_vss = sum(rows["vss"]) / 2
    for x in (0.65, 6.65):
        place(cell, device("ptap1", w="0.7u", l="11.6u"), x, y_t + 0.2)
        rect(cell, "Metal1", x + 0.1, 0.25, x + 0.6, y_t + 0.4)
        via(cell, x + 0.35, y_vss, "Metal1", "Metal3", 1, 6)

    # Join the tail drains
    y_c = 21.1
    for x in (x_t + 1.03, x_t + 2.79, x_t + 4.55):
        strip(cell, x, y_t + tail_width / 5, 20.3)
    rect(cell, "Metal1", 1.04, 20.0, 6.28, 20.3)

    # Place the cascodes
    x_cm, x_cp = 0.46, 3.79
    cascode = device("nmos", w="30u", l="0.13u", ng="5")
    for x0 in (x_cm, x_cp):
        place(cell, cascode, x0, y_c)
        rect(cell, "GatPoly", x0 + 0.34, y_c - 0.54, x0 + 2.51, y_c - 0.18)
    for x in (x_cm + 0.66, x_cm + 1.68, x_cm + 2.70, x_cp + 0.15, x_cp + 1.17, x_cp + 2.19):
        strip(cell, x, 20.0, y_c)
    gate_contact(cell, x_cm + 1.17, y_c - 0.36, x_cm + 1.02, x_cm + 1.32, 0.15)
    gate_contact(cell, x_cp + 1.68, y_c - 0.36, x_cp + 1.53, x_cp + 1.83, 0.15)
    for x, x1, x2 in ((x_cm + 1.17, 0.25, x_cm + 1.315), (x_cp + 1.68, x_cp + 1.535, 7.75)):
        via(cell, x, y_c - 0.36, "Metal1", "Metal2")
        rect(cell, "Metal2", x1, y_c - 0.465, x2, y_c - 0.255)

    # Run selm and selp up the slice edges
    for x_via, x1, x2 in ((x_m + 0.15, 0.25, x_m + 0.295), (x_p + 0.66, x_p + 0.515, 7.75)):
        via(cell, x_via, y_gap, "Metal1", "Metal2")
        rect(cell, "Metal2", x1, y_gap - 0.105, x2, y_gap + 0.105)
    rect(cell, "Metal2", 0.25, y_gap - 0.105, 0.45, y_c - 0.255)
    rect(cell, "Metal2", 7.55, y_gap - 0.105, 7.75, y_c - 0.255)

    # Join each cascode's drains
    for x0 in (x_cm, x_cp + 0.51):
        for k in range(3):
            strip(cell, x0 + 0.15 + 1.02 * k, y_c + 6.0, 27.55)
        rect(cell, "Metal1", x0 + 0.07, 27.3, x0 + 2.27, 27.55)

    # Join srcm (outer pairs) and srcp (inner pairs)
    # The left pair and the inner right pair sit over their cascode's drains, and those strips
    # run straight down into them.
    pair_x = [0.46, 2.38, 4.30, 6.22]
    y_p, y_srcm, y_srcp = 29.05, 27.95, 28.55
    for x in (0.61, 1.63, 4.45, 5.47):
        strip(cell, x, 27.55, y_p)
    for x in (6.37, 7.39):
        strip(cell, x, y_srcm - 0.105, y_p)
    for x in (2.53, 3.55):
        strip(cell, x, y_srcp - 0.105, y_p)
    for x in (0.61, 1.63, 6.37, 7.39):
        via(cell, x, y_srcm, "Metal1", "Metal2")
    for x in (2.53, 3.55, 4.45, 5.47):
        via(cell, x, y_srcp, "Metal1", "Metal2")
    rect(cell, "Metal2", 0.465, y_srcm - 0.15, 7.535, y_srcm + 0.15)
    rect(cell, "Metal2", 2.385, y_srcp - 0.15, 5.615, y_srcp + 0.15)

    # Place the pairs mirror-symmetric
    pair = device("nmos", w="10u", l="0.13u", ng="2")
    gates = ["mainp", "postp", "postn", "mainn"]
    drains = ["outn", "outp", "outn", "outp"]
    band_top = max(top for _, top in rows.values()) + 0.1
    for x0, gate, drain in zip(pair_x, gates, drains):
        place(cell, pair, x0, y_p)
        x, y = x0 + 0.66, sum(rows[drain]) / 2
        via(cell, x, y, "Metal1", "Metal4", 1, 4, net=drain)
        terminal(cell, drain, "Metal1", x, y, f"{gate[:4]}_{drain[-1]}.{kind}")
        rect(cell, "GatPoly", x0 + 0.34, y_p + 5.13, x0 + 0.98, y_p + 5.5)
        rect(cell, "Cont", x - 0.08, y_p + 5.27, x + 0.08, y_p + 5.43)
        rect(cell, "Metal1", x - 0.15, y_p + 5.2, x + 0.15, y_p + 5.5)
        via(cell, x, y_p + 5.35, "Metal1", "Metal2")
        rect(cell, "Metal2", x - 0.1, y_p + 5.25, x + 0.1, band_top)
        via(cell, x, sum(rows[gate]) / 2, "Metal2", "Metal3", 1, 2)

    # Tie the two metals of each output bus together between the drains
    for net in ("outp", "outn"):
        for left, right in zip(pair_x, pair_x[1:]):
            via(cell, (left + right) / 2 + 0.66, sum(rows[net]) / 2, "Metal3", "Metal4", 3, 4, net=net)

    ports = {net: ("Metal3", db.DBox(0, bottom, SLICE_W, top)) for net, (bottom, top) in rows.items()}
    ports["post"] = ("Metal2", db.DBox(*POST_STUB))
    return cell, ports

def slot_x(slot):
    return slot * SLICE_W + (GAP_W if slot >= HALF else 0.0)


def draw_slice_array():
    main_cell, slice_ports = draw_slice("txout_slice", 60.0, "main")
    post_cell, _ = draw_slice("txout_post_slice", POST_TAIL_WIDTH, "post")
    reference = draw_bias_reference()
    capacitor = draw_bias_capacitor()
    cell = new_cell("txout_slice_array")
    gap = HALF * SLICE_W
    end = SLICES * SLICE_W + GAP_W
    left, right = -4.0, end + 4.0
    capacitor_x = end + 6.5
    halves = ((left, gap), (gap + GAP_W, right))
    ports = {}

    # Pair the post slices about the gap
    posts = {}
    for k, distance in enumerate(POST_SLOTS):
        posts[HALF - 1 - distance] = 2 * k
        posts[HALF + distance] = 2 * k + 1

    # Place the slices and tie off the unused posts
    # A tied post gets a via where its stub crosses the slice's bottom vss bar.
    for slot in range(SLICES):
        x = slot_x(slot)
        x1, y1, x2, y2 = POST_STUB
        if slot in posts:
            place(cell, post_cell, x, 0)
            ports[f"post{posts[slot]}"] = ("Metal2", db.DBox(x + x1, y1, x + x2, y2))
        else:
            place(cell, main_cell, x, 0)
            via(cell, x + (x1 + x2) / 2, 0.55, "Metal1", "Metal2")
    place(cell, reference, gap, 0)
    place(cell, capacitor, capacitor_x, 0)

    # Run the bias and gate buses through the gap, and the supply rows per half
    for net, (bottom, top) in SLICE_ROWS.items():
        if net in ("outp", "outn"):
            continue
        if net in ("vdd", "vss"):
            for x1, x2 in halves:
                rect(cell, "Metal3", x1, bottom, x2, top)
        else:
            x2 = capacitor_x + CAPACITOR_TAP + 0.5 if net == "ibias" else right
            rect(cell, "Metal3", left, bottom, x2, top)
            ports[net] = ("Metal3", db.DBox(left, bottom, left + 1.0, top))

    # Stop the shields short of the gap, where the output buses widen
    for bottom, top in SHIELD_ROWS:
        for x1, x2 in ((left, gap - 0.5), (gap + GAP_W + 0.5, right)):
            rect(cell, "Metal3", x1, bottom, x2, top)

    # Run outp and outn on Metal3 and Metal4 over each half; every drain stack joins the two
    for net in ("outp", "outn"):
        bottom, top = SLICE_ROWS[net]
        for metal, x1, x2 in (("Metal3", 0, gap), ("Metal3", gap + GAP_W, right),
                              ("Metal4", 0, gap), ("Metal4", gap + GAP_W, end)):
            rect(cell, metal, x1, bottom, x2, top, net=net)
        ports[net] = ("Metal3", db.DBox(right - 1.0, bottom, right, top))

    # Strap each half's vdd rows at its outer end and tie them to the rail
    # These rows feed the select inverters alone and carry no DC current.
    vdd_rows = [SLICE_ROWS["vdd"], *SHIELD_ROWS]
    for x1 in (-2.5, end + 0.5):
        rect(cell, "Metal4", x1, vdd_rows[0][0], x1 + 2.0, vdd_rows[-1][1])
        for bottom, top in vdd_rows:
            via(cell, x1 + 1.0, (bottom + top) / 2, "Metal3", "Metal4", 3, 3)
        via(cell, x1 + 1.0, RAIL[1] - 3.0, "Metal4", "TopMetal1", 3, 3)
    rect(cell, "Metal4", -2.5, vdd_rows[-1][0], -0.5, RAIL[1] - 2.0)
    rect(cell, "Metal4", end + 0.5, vdd_rows[-1][0], end + 2.5, RAIL[1] - 2.0)

    # Tie each half's vss bus to the band at its outer end
    for x in (-3.5, end + 3.5):
        via(cell, x, sum(SLICE_ROWS["vss"]) / 2, "Metal3", "TopMetal1", 2, 2)

    # Spread vss over the tails and vdd over the rest on TopMetal1
    rect(cell, "TopMetal1", left, BAND[0], right, BAND[1], net="vss")
    rect(cell, "TopMetal1", left, RAIL[0], right, RAIL[1], net="vdd")

    # Mirror the loads about the output pair in the gap
    load = device("rppd", w="12u", l="2.04u", b="0")
    axis = (SLICE_ROWS["outp"][1] + SLICE_ROWS["outn"][0]) / 2
    load_x = gap + LOAD_X
    head = load_x + 6.0
    y_load = SLICE_ROWS["outn"][0] + 1.0
    place(cell, load, load_x, y_load)
    place(cell, load, load_x, 2 * axis - y_load, mirror=True)
    inner_p, outer_p = 2 * axis - y_load + 0.28, 2 * axis - y_load - 2.32
    inner_n, outer_n = y_load - 0.28, y_load + 2.32

    # Widen both buses across the gap, where each carries the whole of its load's current, and
    # tie their two metals together along it below or above the head's cuts
    for net, bottom, top, tie in (("outp", SHIELD_ROWS[0][1] - 0.85, SLICE_ROWS["outp"][1], 29.1),
                                  ("outn", SLICE_ROWS["outn"][0], SHIELD_ROWS[1][0] + 0.95, 33.8)):
        for metal in ("Metal3", "Metal4"):
            rect(cell, metal, gap, bottom, gap + GAP_W, top, net=net)
        for x in (3.0, GAP_W / 2, GAP_W - 3.0):
            via(cell, gap + x, tie, "Metal3", "Metal4", 12, 4, net=net)

    # Join each inner head to both metals of its bus through a row of cuts on the head and a
    # row beside it
    for net, current, inner, step in (("outp", "load_p", inner_p, 1), ("outn", "load_n", inner_n, -1)):
        beside = inner + step * 0.41
        rect(cell, "Metal1", load_x + 0.02, inner - step * 0.15, load_x + 11.98, beside + step * 0.16,
             net=net, axis="y")
        for y in (inner, beside):
            via(cell, head, y, "Metal1", "Metal4", 24, 1, net=net)
        rect(cell, "Metal2", head - 4.86, inner - step * 0.1, head + 4.86, beside + step * 0.1)
        terminal(cell, net, "Metal1", head, inner, current, -1)

    # Spread each outer head onto a Metal2 plate through rows of cuts running away from the
    # head, then lift the plate to the rail through one wide farm. The upper load's farm sits
    # above the gate buses, because they leave no room for Metal3 over its head.
    for current, outer, step, rows, farm in (("load_p", outer_p, -1, 8, outer_p - 1.75),
                                               ("load_n", outer_n, 1, 4, SHIELD_ROWS[-1][0] + 2.3)):
        last = outer + step * 0.5 * (rows - 1)
        rect(cell, "Metal1", load_x + 0.02, outer - step * 0.15, load_x + 11.98, last + step * 0.13,
             net="vdd", axis="y")
        for row in range(rows):
            via(cell, head, outer + step * 0.5 * row, "Metal1", "Metal2", 24, 1, net="vdd")
        rect(cell, "Metal2", load_x, outer - step * 0.15, load_x + 12.0, farm + step * 2.05, net="vdd", axis="y")
        via(cell, head, farm, "Metal2", "TopMetal1", 24, 8, net="vdd", top_columns=13, top_rows=4)
        terminal(cell, "vdd", "Metal1", head, outer, current, 1)

    taps = {"vss": (gap + GAP_W / 2, BAND[0]), "vdd": (head, RAIL[1] - 3.0)}
    return cell, ports, taps


# Top cell

LATCH_X, LATCH_Y = -14.9, 27.8   # latch column origin, so that the q outputs sit near the predriver inputs
PREDRIVER_Y = 28.2
ARRAY_X, ARRAY_Y = 63.0, 8.0
LEFT = -22.0                     # block edge for the latch inputs and ck
TOP = 63.0                       # block edge for vddlat
VDDLAT_STRAP = (-18.4, -15.4)

# TopMetal1 vss of the predrivers and latches: three bands over them, split where no stack
# lands so that none reaches 30 um across, a riser, and a lane along the bottom edge to the
# array's centre tap
VSS_BANDS = [(26.5, 35.4), (37.04, 51.4), (53.04, 62.0)]
VSS_RISER = (9.0, 23.0)
VSS_LANE = (-2.7, 5.3)
VDD_COLUMN = (41.64, 51.0)


def hline(cell, metal, x1, x2, y, width):
    rect(cell, metal, x1, y - width / 2, x2, y + width / 2)


def vline(cell, metal, x, y1, y2, width):
    rect(cell, metal, x - width / 2, y1, x + width / 2, y2)


def draw_txout():
    cell = new_cell("txout")
    latch, latch_ports = draw_etspc("etspc_resync", "2.4u")
    front, front_ports = draw_predrivers()
    array, array_ports, array_taps = draw_slice_array()
    pitch = latch_ports["vdd"][1].center().y
    width = latch_ports["vdd"][1].right

    place(cell, front, 0, 0)
    place(cell, array, ARRAY_X, ARRAY_Y, nets={"outp": "txp", "outn": "txn"})

    # stack the latches, every second one flipped in y so that neighbours share a rail
    # From the bottom, the latches drive dp, dpb, dm and dmb.
    streams = [("p", "dp"), ("pb", "dpb"), ("m", "dm"), ("mb", "dmb")]
    placements = []
    for index in range(4):
        flipped = index % 2 == 1
        trans = db.DTrans(0, flipped, LATCH_X, LATCH_Y + (index + flipped) * pitch)
        cell.insert(db.DCellInstArray(latch.cell_index(), trans))
        placements.append(trans)

    def port(trans, net):
        return trans * latch_ports[net][1]

    # Feed every latch rail through a Metal2 overlay, tapped at three points along the rail,
    # vddlat from a strap on the left and vss from the TopMetal1 bands above. A shared rail
    # carries two latches.
    left = LATCH_X
    strap_x = sum(VDDLAT_STRAP) / 2
    feeds = [round((left + width * fraction) * 200) / 200 for fraction in (1 / 6, 1 / 2, 5 / 6)]
    rect(cell, "Metal1", VDDLAT_STRAP[0], LATCH_Y + pitch - 0.5, VDDLAT_STRAP[1], TOP, net="vddlat")
    pin(cell, "Metal1", "vddlat", VDDLAT_STRAP[0], TOP - 1.0, VDDLAT_STRAP[1], TOP)
    for index in range(5):
        y = LATCH_Y + index * pitch
        latches = [number for number in (index - 1, index) if 0 <= number < 4]
        if index % 2:
            net, scale = "vddlat", 1 / len(feeds)
            rect(cell, "Metal2", strap_x, y - 0.5, feeds[-1] + 1.0, y + 0.5, net=net)
            via(cell, strap_x, y, "Metal1", "Metal2", 6, 2, net=net)
        else:
            net, scale = "vss", -1 / len(feeds)
            rect(cell, "Metal2", feeds[0] - 1.0, y - 0.5, feeds[-1] + 1.0, y + 0.5, net=net)
        for x in feeds:
            via(cell, x, y, "Metal1", "Metal2", 4, 1, net=net)
            if net == "vss":
                via(cell, x, y, "Metal2", "TopMetal1", 4, 2, net=net, top_columns=2)
            for _ in latches:
                terminal(cell, net, "Metal1", x, y, "latch", scale)

    # route q to the predriver inputs on equal lengths
    # Each route is a Metal2 run from q, a Metal3 jog and a Metal2 run into the input. The
    # jogs are 1.6 and 2.0 um long, so the two short ones carry a 0.4 um stub to match.
    jog_x = -1.5
    jogs = []
    for trans, (_, net) in zip(placements, streams):
        q = port(trans, "q").center().y
        target = front_ports[net][1].center().y
        jogs.append((q, target))
    longest = max(abs(target - q) for q, target in jogs)
    for trans, (_, net), (q, target) in zip(placements, streams, jogs):
        hline(cell, "Metal2", port(trans, "q").left, jog_x + 0.15, q, 0.3)
        hline(cell, "Metal2", jog_x - 0.15, front_ports[net][1].right, target, 0.3)
        via(cell, jog_x, q, "Metal2", "Metal3")
        via(cell, jog_x, target, "Metal2", "Metal3")
        direction = 1 if target > q else -1
        end = q + direction * longest
        vline(cell, "Metal3", jog_x, min(q, end) - 0.1, max(q, end) + 0.1, 0.3)

    # bring the latch inputs to the left edge
    for trans, (stream, _) in zip(placements, streams):
        d = port(trans, "d")
        hline(cell, "Metal2", LEFT, d.right, d.center().y, 0.3)
        pin(cell, "Metal2", stream, LEFT, d.center().y - 0.15, LEFT + 0.5, d.center().y + 0.15)

    # clock the latches through a balanced H-tree
    # ck enters at the column's centre, splits on Metal4 to the centres of the two latch pairs,
    # and each pair splits again on Metal3 to its two ck ports, so every path is the same.
    taps = [port(trans, "ck").center().y for trans in placements]
    branch_x, trunk_x = left - 2.0, left - 5.0
    pairs = [(taps[0] + taps[1]) / 2, (taps[2] + taps[3]) / 2]
    centre = (pairs[0] + pairs[1]) / 2
    for tap in taps:
        hline(cell, "Metal2", branch_x - 0.15, left + 0.3, tap, 0.3)
        via(cell, branch_x, tap, "Metal2", "Metal3")
    for index, middle in enumerate(pairs):
        vline(cell, "Metal3", branch_x, taps[2 * index] - 0.1, taps[2 * index + 1] + 0.1, 0.3)
        hline(cell, "Metal3", trunk_x - 0.15, branch_x + 0.15, middle, 0.3)
        via(cell, trunk_x, middle, "Metal3", "Metal4")
    vline(cell, "Metal4", trunk_x, pairs[0] - 0.15, pairs[1] + 0.15, 0.4)
    hline(cell, "Metal3", LEFT, trunk_x + 0.15, centre, 0.3)
    via(cell, trunk_x, centre, "Metal3", "Metal4")
    pin(cell, "Metal3", "ck", LEFT, centre - 0.15, LEFT + 0.5, centre + 0.15)

    # join the predriver outputs to the array buses through Metal4 jogs
    # The columns are ordered so that no predriver stub overlaps a bus end on the same track.
    columns = {"postp": 53.6, "mainn": 54.8, "mainp": 56.0, "postn": 57.2}
    array_left = ARRAY_X + array_ports["vbn"][1].left
    for net, x in columns.items():
        source = front_ports[net][1]
        bus = array_ports[net][1].moved(db.DVector(ARRAY_X, ARRAY_Y))
        y1, y2 = source.center().y, bus.center().y
        rect(cell, "Metal3", source.left, source.bottom, x + 0.2, source.top)
        rect(cell, "Metal3", x - 0.2, bus.bottom, array_left + 1.0, bus.top)
        vline(cell, "Metal4", x, min(y1, y2) - 0.15, max(y1, y2) + 0.15, 0.4)
        via(cell, x, y1, "Metal3", "Metal4")
        via(cell, x, y2, "Metal3", "Metal4")

    # bring vbn from the array's bus up to the predriver tails
    vbn = front_ports["vbn"][1]
    bus = array_ports["vbn"][1].moved(db.DVector(ARRAY_X, ARRAY_Y))
    rect(cell, "Metal3", vbn.left, bus.bottom, vbn.right, vbn.bottom)
    rect(cell, "Metal3", vbn.left, bus.bottom, bus.right, bus.top)
    ibias = array_ports["ibias"][1].moved(db.DVector(ARRAY_X, ARRAY_Y))
    pin(cell, "Metal3", "ibias", ibias.left, ibias.bottom, ibias.right, ibias.top)

    # Return the predrivers' and latches' vss on TopMetal1 of its own to the array's centre
    # tap, so that none of it flows along the band over the slice tails
    for bottom, top in VSS_BANDS:
        rect(cell, "TopMetal1", LATCH_X - 0.1, bottom, VDD_COLUMN[0] - 1.64, top, net="vss")
    rect(cell, "TopMetal1", VSS_RISER[0], VSS_LANE[0], VSS_RISER[1], VSS_BANDS[-1][1], net="vss", axis="y")
    tap_x = ARRAY_X + array_taps["vss"][0]
    band_bottom = ARRAY_Y + array_taps["vss"][1]
    rect(cell, "TopMetal1", VSS_RISER[0], VSS_LANE[0], tap_x + 6.0, VSS_LANE[1], net="vss")
    rect(cell, "TopMetal1", tap_x - 6.0, VSS_LANE[0], tap_x + 6.0, band_bottom + 3.0, net="vss", axis="y")
    pin(cell, "TopMetal1", "vss", tap_x - 6.0, VSS_LANE[1] + 0.1, tap_x + 6.0, band_bottom - 0.1)

    # feed the predriver loads from the array's vdd rail
    rail = (ARRAY_Y + RAIL[0], ARRAY_Y + RAIL[1])
    rect(cell, "TopMetal1", VDD_COLUMN[0], PREDRIVER_Y, VDD_COLUMN[1], PREDRIVER_Y + 32.3, net="vdd", axis="y")
    rect(cell, "TopMetal1", VDD_COLUMN[0], rail[0], ARRAY_X, rail[1], net="vdd")
    vdd_x, vdd_y = ARRAY_X + array_taps["vdd"][0], ARRAY_Y + array_taps["vdd"][1]
    pin(cell, "TopMetal1", "vdd", vdd_x - 1.0, vdd_y - 1.0, vdd_x + 1.0, vdd_y + 1.0)

    # label the array ports
    for index in range(12):
        stub = array_ports[f"post{index}"][1].moved(db.DVector(ARRAY_X, ARRAY_Y))
        pin(cell, "Metal2", f"post{index}", stub.left, stub.bottom, stub.right, stub.top)
    for net, name in (("outp", "txp"), ("outn", "txn")):
        out = array_ports[net][1].moved(db.DVector(ARRAY_X, ARRAY_Y))
        pin(cell, "Metal3", name, out.left, out.bottom, out.right, out.top)
    return cell


def main():
    cell = draw_txout()
    box = cell.dbbox()
    print(f"txout: {box.width():.2f} x {box.height():.2f} um")
    ly.write("build/gds/txout.gds")
    print("wrote build/gds/txout.gds")
    wiring.write("build/gds/txout_wiring.json", "txout")
    print("wrote build/gds/txout_wiring.json")


main()
