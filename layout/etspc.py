# E-TSPC latch layout

import klayout.db as db

from draw import device, new_cell, place, rect, via


def um(text):
    return float(text.rstrip("u"))


def draw_etspc(name, output_nmos_width, width=11.9, stacks=1, inverter=("1u", "0.5u")):
    # output_nmos_width is one width, or a pair for the q core and the qb core
    if isinstance(output_nmos_width, str):
        output_nmos_width = (output_nmos_width, output_nmos_width)
    height = 8.2

    # device columns, from the axis outwards
    input_x = 0.65
    clock_x = input_x + 1.57
    output_x = clock_x + 1.57

    # device rows, every NMOS drain ending at nmos_top
    nmos_top = 3.0
    pmos_bottom = 4.55
    inverter_pmos, inverter_nmos = inverter
    nwell_bottom = 3.7

    # wiring tracks
    n_track = 1.3
    ck_trunk = 2.8
    ck_track = 3.3
    x_track = 3.8
    d_track = 4.25
    q_track = 6.0
    d_trunk = 6.9
    ck_port = height / 2

    cell = new_cell(name)
    axis = width / 2

    # pick the device variants
    nmos_input = device("nmos", w="4u", l="0.13u", ng="2")
    nmos_clock = device("nmos", w="4u", l="0.13u", ng="2")
    pmos_input = device("pmos", w="3u", l="0.13u", ng="1")
    pmos_output = device("pmos", w="6u", l="0.13u", ng="2")

    # centre rails and ties on the cell edges, so a neighbour flipped in y shares them
    rect(cell, "Metal1", 0, -0.3, width, 0.3)
    rect(cell, "Metal1", 0, height - 0.3, width, height + 0.3)
    place(cell, device("ptap1", w="%gu" % (width - 0.6), l="0.5u"), 0.3, -0.25)
    place(cell, device("ntap1", w="%gu" % (width - 0.6), l="0.6u"), 0.3, height - 0.3)

    # cover the ntap's own well with one rectangle; the deck grows nBuLay from NWell, and a
    # step in the well outline leaves an nBuLay notch (NBL.b)
    rect(cell, "NWell", 0, nwell_bottom, width, height + 0.54)

    # place the inverter on the axis
    place(cell, device("nmos", w=inverter_nmos, l="0.13u", ng="1"), axis - 0.405, nmos_top - um(inverter_nmos))
    place(cell, device("pmos", w=inverter_pmos, l="0.13u", ng="1"), axis - 0.405, pmos_bottom)
    rect(cell, "GatPoly", axis - 0.065, nmos_top, axis + 0.065, pmos_bottom)
    rect(cell, "Metal1", axis - 0.335, nmos_top, axis - 0.175, pmos_bottom)
    rect(cell, "Metal1", axis + 0.175, 0, axis + 0.335, nmos_top - um(inverter_nmos))
    rect(cell, "Metal1", axis + 0.175, pmos_bottom + um(inverter_pmos), axis + 0.335, height)

    # bring d to the inverter gate
    rect(cell, "GatPoly", axis, d_track - 0.15, axis + 0.45, d_track + 0.15)
    via(cell, axis + 0.45, d_track, "GatPoly", "Metal2")
    rect(cell, "Metal1", axis + 0.22, d_track - 0.105, axis + 0.68, d_track + 0.105)
    rect(cell, "Metal2", 0, d_trunk - 0.1, axis + 0.55, d_trunk + 0.1)
    rect(cell, "Metal2", axis + 0.35, d_track, axis + 0.55, d_trunk + 0.1)

    # lift db onto Metal2
    via(cell, axis - 0.255, d_track, "Metal1", "Metal2")

    # run ck to the axis, then one branch each way. The port sits at mid height so that it
    # stays in place when the cell is flipped.
    rect(cell, "Metal2", 0, ck_trunk - 0.1, 0.3, ck_port)
    rect(cell, "Metal2", 0, ck_trunk - 0.1, axis + 0.1, ck_trunk + 0.1)
    rect(cell, "Metal2", axis - 0.1, ck_trunk - 0.1, axis + 0.1, ck_track + 0.1)
    clock_tap = clock_x + 1.32
    clock_reach = output_x + 1.935 if stacks == 2 else clock_tap
    rect(cell, "Metal2", axis - clock_reach - 0.145, ck_track - 0.1, axis + clock_reach + 0.145, ck_track + 0.1)

    # Join the long track to the ck riser on the cell's edge, because the 0.18 um between them is a
    # notch under the Metal2 space rule.
    if stacks == 2:
        rect(cell, "Metal2", 0, ck_track - 0.1, axis - clock_reach + 0.145, ck_track + 0.1)

    # draw the x/q half on the right and its mirror image, xb/qb, on the left
    for side in (1, -1):
        def box(name, u1, y1, u2, y2):
            rect(cell, name, axis + side * u1, y1, axis + side * u2, y2)

        def put(child, u, y, width):
            place(cell, child, axis + u if side > 0 else axis - u - width, y)

        def hole(u, y, bottom, top):
            via(cell, axis + side * u, y, bottom, top)

        output_width = output_nmos_width[0 if side > 0 else 1]
        nmos_output = device("nmos", w=output_width, l="0.13u", ng="1")
        output_bottom = nmos_top - um(output_width)

        # place the input stage
        put(nmos_input, input_x, nmos_top - 2, 1.32)
        put(nmos_clock, clock_x, nmos_top - 2, 1.32)
        put(pmos_input, input_x + 0.51, pmos_bottom, 0.81)

        # place the output stage. xmn7 and xmn6 overlap by one diffusion strip, which is n3,
        # so the stack needs no wire. A second stack continues the strip beyond q, mirrored.
        for index in range(2 * stacks):
            put(nmos_output, output_x + 0.51 * index, output_bottom, 0.81)
        put(pmos_output, output_x + 0.51, pmos_bottom, 1.32)

        # tie sources to the rails
        for u in (clock_x + 0.07, clock_x + 1.09):
            box("Metal1", u, 0, u + 0.16, nmos_top - 2)
        box("Metal1", output_x + 0.07, 0, output_x + 0.23, output_bottom)
        if stacks == 2:
            box("Metal1", output_x + 2.11, 0, output_x + 2.27, output_bottom)
        for u in (input_x + 1.09, output_x + 0.58, output_x + 1.6):
            box("Metal1", u, pmos_bottom + 3, u + 0.16, height)

        # join n1
        for u in (input_x + 0.15, input_x + 1.17, clock_x + 0.66):
            hole(u, n_track, "Metal1", "Metal2")
        box("Metal2", input_x + 0.005, n_track - 0.1, clock_x + 0.805, n_track + 0.1)

        # strap the input gates. Every poly stub is as tall as its pad to avoid a Gat.b notch.
        box("GatPoly", input_x + 0.85, nmos_top, input_x + 0.98, pmos_bottom)
        box("GatPoly", input_x + 0.34, nmos_top - 2.38, input_x + 0.98, nmos_top - 2.16)
        box("GatPoly", input_x + 0.915, d_track - 0.15, input_x + 1.2, d_track + 0.15)
        hole(input_x + 1.2, d_track, "GatPoly", "Metal2")
        box("Metal1", input_x + 0.97, d_track - 0.105, input_x + 1.43, d_track + 0.105)

        # link d from the inverter gate, or db from its drain
        inner = 0.45 if side > 0 else 0.255
        box("Metal2", inner, d_track - 0.1, input_x + 1.2, d_track + 0.1)

        # route x to the output gates
        box("Metal1", input_x + 0.58, nmos_top, input_x + 0.74, pmos_bottom)
        hole(input_x + 0.66, x_track, "Metal1", "Metal2")
        box("Metal2", input_x + 0.66, x_track - 0.1, output_x + 0.66, x_track + 0.1)
        box("GatPoly", output_x + 0.85, nmos_top, output_x + 0.98, pmos_bottom)
        box("GatPoly", output_x + 0.85, pmos_bottom - 0.36, output_x + 1.49, pmos_bottom - 0.16)
        box("GatPoly", output_x + 0.66, x_track - 0.15, output_x + 0.915, x_track + 0.15)
        hole(output_x + 0.66, x_track, "GatPoly", "Metal2")
        box("Metal1", output_x + 0.43, x_track - 0.105, output_x + 0.89, x_track + 0.105)
        if stacks == 2:
            box("GatPoly", output_x + 1.36, nmos_top, output_x + 1.49, pmos_bottom - 0.16)

        # strap the clock gates
        box("GatPoly", clock_x + 0.34, ck_track - 0.15, clock_x + 0.98, ck_track + 0.15)
        hole(clock_x + 0.66, ck_track, "GatPoly", "Metal1")
        hole(output_x + 0.405, ck_track, "GatPoly", "Metal1")
        box("Metal1", clock_x + 0.53, ck_track - 0.105, output_x + 0.535, ck_track + 0.105)
        hole(clock_tap, ck_track, "Metal1", "Metal2")

        # The second stack's clock gate sits beyond q, so it takes ck on Metal2 to stay clear
        # of the q strap on Metal1.
        if stacks == 2:
            hole(output_x + 1.935, ck_track, "GatPoly", "Metal2")

            # widen the via's lone Metal1 landing to the minimum area
            box("Metal1", output_x + 1.715, ck_track - 0.105, output_x + 2.155, ck_track + 0.105)

        # route q to the edge
        box("Metal1", output_x + 1.09, nmos_top, output_x + 1.25, pmos_bottom)
        hole(output_x + 1.17, q_track, "Metal1", "Metal2")
        box("Metal2", output_x + 1.025, q_track - 0.15, axis, q_track + 0.15)

    # collect the ports
    ports = {
        "d": ("Metal2", db.DBox(0, d_trunk - 0.15, 0.5, d_trunk + 0.15)),
        "ck": ("Metal2", db.DBox(0, ck_port - 0.15, 0.5, ck_port + 0.15)),
        "q": ("Metal2", db.DBox(width - 0.5, q_track - 0.15, width, q_track + 0.15)),
        "qb": ("Metal2", db.DBox(0, q_track - 0.15, 0.5, q_track + 0.15)),
        "vdd": ("Metal1", db.DBox(0, height - 0.3, width, height + 0.3)),
        "vss": ("Metal1", db.DBox(0, -0.3, width, 0.3)),
    }

    # widen the port ends
    for metal, area in ports.values():
        if metal == "Metal2":
            rect(cell, metal, area.left, area.bottom, area.right, area.top)

    return cell, ports
