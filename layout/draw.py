# Drawing primitives

import klayout.db as db

from wiring import Wiring

ly = db.Layout()
ly.dbu = 0.001
wiring = Wiring()

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0),
    "MIM": (36, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
              "Metal5": (67, 2), "TopMetal1": (126, 2)}

# nets whose DC paths are recorded, with their pins; a script names its own
wired_pins = set()

_devices = {}
_drawn = set()


def layer(name):
    return ly.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2, net=None, axis=None):
    # a net makes the rectangle a strap of the wiring record
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    if net is not None:
        wiring.strap(cell.name, net, name, x1, y1, x2, y2, axis)


def device(kind, **params):
    # one PCell variant per parameter set, parameters as strings such as '2u'
    key = (kind, tuple(sorted(params.items())))
    if key not in _devices:
        _devices[key] = ly.create_cell(kind, "SG13_dev", dict(params))
    return _devices[key]


def place(parent, child, x, y, rotation=0, mirror=False, nets=None):
    # nets renames the child's recorded nets; a kit cell records nothing
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, mirror, x, y)))
    if child.name in _drawn:
        wiring.instance(parent.name, child.name, x, y, rotation, mirror, nets)


def via(cell, x, y, bottom, top, columns=1, rows=1, net=None, top_columns=1, top_rows=1):
    # stacked vias centred on (x, y), from the kit's via_stack PCell; top_columns and top_rows
    # size TopVia1 alone
    stack = device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                   vt1_columns=top_columns, vt1_rows=top_rows, vt2_columns=1, vt2_rows=1)
    cell.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(0, False, x, y)))
    if net is not None:
        wiring.stack(cell.name, net, x, y, bottom, top, columns * rows, top_columns * top_rows)


def terminal(cell, net, metal, x, y, current, scale=1.0):
    wiring.terminal(cell.name, net, metal, x, y, current, scale)


def pin(cell, metal, net, x1, y1, x2, y2):
    # port on metal: drawing, pin shape and label, in the cell that owns the port
    rect(cell, metal, x1, y1, x2, y2)
    cell.shapes(ly.layer(*PIN_LAYERS[metal])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    cell.shapes(ly.layer(*PIN_LAYERS[metal])).insert(db.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))
    if net in wired_pins:
        wiring.pin(cell.name, net, metal, (x1 + x2) / 2, (y1 + y2) / 2)


def new_cell(name):
    _drawn.add(name)
    return ly.create_cell(name)
