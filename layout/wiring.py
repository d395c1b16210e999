# Supply, ground and output wiring of a drawn block

import json
import math
import re

import numpy as np

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
GRID = 1e-4  # um, the tolerance of a point on a strap


# Kit figures

def read_lef(path):
    """Return sheet or cut resistance (ohm) and average current limit (mA/um or mA a cut) of each layer."""
    with open(path) as file:
        text = file.read()
    tech = {}
    for name in METALS + CUTS:
        match = re.search(rf"^\s*LAYER\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text, re.M | re.S)
        if not match:
            raise ValueError(f"{path}: no layer {name}")
        body = "\n".join(line.split("#")[0] for line in match.group(1).splitlines())
        if name in METALS:
            resistance = re.search(r"RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)\s*;", body)
        else:
            resistance = re.search(r"RESISTANCE\s+([0-9.eE+-]+)\s*;", body)
        limit = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;", body)
        if not resistance or not limit:
            raise ValueError(f"{path}: layer {name} lacks its resistance or its DC current density")
        values = float(resistance.group(1)), float(limit.group(1))
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"{path}: layer {name} has a resistance or limit that is not positive")
        tech[name] = {"ohms": values[0], "limit": values[1]}
    return tech


# Drawn shapes, cell by cell

def transform(trans, x, y):
    """Apply a KLayout-style DTrans (mirror about x first, then rotation, then shift) to a point."""
    dx, dy, rotation, mirror = trans
    if mirror:
        y = -y
    for _ in range(rotation % 4):
        x, y = -y, x
    return x + dx, y + dy


class Wiring:
    """Straps, via stacks, device terminals and pins as drawn, each in its own cell's coordinates."""

    def __init__(self):
        self.cells = {}

    def _records(self, cell):
        return self.cells.setdefault(cell, {"straps": [], "stacks": [], "terminals": [], "pins": [], "instances": []})

    def strap(self, cell, net, layer, x1, y1, x2, y2, axis=None):
        """A metal rectangle whose current runs along axis ("x" or "y"; default its longer side)."""
        if layer not in METALS:
            raise ValueError(f"strap of {net} on {layer}, which carries no supply current here")
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if box[2] - box[0] <= 0 or box[3] - box[1] <= 0:
            raise ValueError(f"empty strap of {net} on {layer}")
        if axis is None:
            axis = "x" if box[2] - box[0] >= box[3] - box[1] else "y"
        if axis not in ("x", "y"):
            raise ValueError(f"strap of {net} along {axis}")
        self._records(cell)["straps"].append({"net": net, "layer": layer, "box": box, "axis": axis})

    def stack(self, cell, net, x, y, bottom, top, cuts, top_cuts=None):
        """Via stack from metal bottom to metal top, cuts a level (top_cuts for TopVia1)."""
        if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
            raise ValueError(f"via stack of {net} from {bottom} to {top}")
        levels = {}
        for index in range(METALS.index(bottom), METALS.index(top)):
            cut = CUTS[index]
            levels[cut] = int(top_cuts if cut == "TopVia1" and top_cuts is not None else cuts)
            if levels[cut] < 1:
                raise ValueError(f"via stack of {net} with no {cut} cut")
        self._records(cell)["stacks"].append({"net": net, "x": x, "y": y, "bottom": bottom, "top": top,
                                              "levels": levels})

    def terminal(self, cell, net, layer, x, y, current, scale=1.0):
        """A device terminal: scale times the named current leaves the metal here (negative: enters)."""
        self._records(cell)["terminals"].append({"net": net, "layer": layer, "x": x, "y": y,
                                                 "current": current, "scale": scale})

    def pin(self, cell, net, layer, x, y):
        self._records(cell)["pins"].append({"net": net, "layer": layer, "x": x, "y": y})

    def instance(self, parent, child, x, y, rotation=0, mirror=False, nets=None):
        """Place child's records in parent, with its nets renamed by nets where given."""
        self._records(parent)["instances"].append({"cell": child, "trans": (x, y, rotation, mirror),
                                                   "nets": dict(nets or {})})

    def flat(self, top):
        """Return every record of top and the cells below it, in top's coordinates and nets."""
        flat = {"straps": [], "stacks": [], "terminals": [], "pins": []}
        self._flatten(top, [], {}, flat, 0)
        return flat

    def _flatten(self, cell, chain, rename, flat, depth):
        if depth > 20:
            raise ValueError(f"cell {cell} nests too deep")
        records = self.cells.get(cell)
        if records is None:
            return

        def place(x, y):
            for trans in reversed(chain):
                x, y = transform(trans, x, y)
            return x, y

        def net(name):
            return rename.get(name, name)

        for strap in records["straps"]:
            x1, y1, x2, y2 = strap["box"]
            (ax, ay), (bx, by) = place(x1, y1), place(x2, y2)
            axis = strap["axis"]
            if sum(trans[2] for trans in chain) % 2:
                axis = "y" if axis == "x" else "x"
            flat["straps"].append({"net": net(strap["net"]), "layer": strap["layer"], "axis": axis,
                                   "box": [min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)]})
        for kind in ("stacks", "terminals", "pins"):
            for record in records[kind]:
                x, y = place(record["x"], record["y"])
                flat[kind].append({**record, "net": net(record["net"]), "x": x, "y": y})
        for child in records["instances"]:
            names = {inner: net(outer) for inner, outer in child["nets"].items()}
            inherited = {inner: outer for inner, outer in rename.items() if inner not in names}
            self._flatten(child["cell"], chain + [child["trans"]], {**inherited, **names}, flat, depth + 1)

    def write(self, path, top):
        with open(path, "w") as file:
            json.dump(self.flat(top), file, indent=0)


def read_flat(path):
    with open(path) as file:
        flat = json.load(file)
    for kind in ("straps", "stacks", "terminals", "pins"):
        if not isinstance(flat.get(kind), list):
            raise ValueError(f"{path}: no list of {kind}")
    return flat


# Resistor network of one net

class _Nodes:
    def __init__(self):
        self.parent = []

    def new(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[b] = a


def _contains(box, x, y):
    return box[0] - GRID <= x <= box[2] + GRID and box[1] - GRID <= y <= box[3] + GRID


class Network:
    """The straps, stacks, terminals and pins of one net as resistors, taps and current sinks."""

    def __init__(self, flat, tech, net):
        self.net = net
        self.tech = tech
        self.nodes = _Nodes()
        straps = [strap for strap in flat["straps"] if strap["net"] == net]
        self.straps = [{**strap, "taps": []} for strap in straps]
        self.elements = []     # (node a, node b, ohms, capacity in mA, description)
        self.terminals = []    # (node, current name, scale, record)
        self.pins = []
        points = {}

        def tap(strap, x, y):
            box = strap["box"]
            horizontal = strap["axis"] == "x"
            position = min(max(x if horizontal else y, box[0] if horizontal else box[1]),
                           box[2] if horizontal else box[3])
            node = self.nodes.new()
            strap["taps"].append((position, node))
            return node

        def point(layer, x, y, create):
            key = (layer, round(x / GRID), round(y / GRID))
            if key in points:
                return points[key]
            found = [strap for strap in self.straps if strap["layer"] == layer and _contains(strap["box"], x, y)]
            if not found and not create:
                return None
            node = self.nodes.new()
            for strap in found:
                self.nodes.join(node, tap(strap, x, y))
            points[key] = node
            return node

        # join overlapping straps of one layer at the middle of their overlap
        for index, first in enumerate(self.straps):
            for second in self.straps[index + 1:]:
                if first["layer"] != second["layer"]:
                    continue
                a, b = first["box"], second["box"]
                left, bottom = max(a[0], b[0]), max(a[1], b[1])
                right, top = min(a[2], b[2]), min(a[3], b[3])
                if left <= right + GRID and bottom <= top + GRID:
                    x, y = (left + right) / 2, (bottom + top) / 2
                    self.nodes.join(tap(first, x, y), tap(second, x, y))

        # attach terminals and pins, which may sit on device metal that no strap covers
        for record in flat["terminals"]:
            if record["net"] == net:
                node = point(record["layer"], record["x"], record["y"], True)
                self.terminals.append((node, record["current"], float(record["scale"]), record))
        for record in flat["pins"]:
            if record["net"] == net:
                node = point(record["layer"], record["x"], record["y"], False)
                if node is None:
                    raise ValueError(f"pin of {net} at ({record['x']:.2f}, {record['y']:.2f}) lies on no strap")
                self.pins.append(node)

        # stack the vias level by level
        for record in flat["stacks"]:
            if record["net"] != net:
                continue
            x, y = record["x"], record["y"]
            layers = METALS[METALS.index(record["bottom"]):METALS.index(record["top"]) + 1]
            nodes = []
            for layer in layers:
                node = point(layer, x, y, layer not in (layers[0], layers[-1]))
                if node is None:
                    raise ValueError(f"via stack of {net} at ({x:.2f}, {y:.2f}) lands on no {layer}")
                nodes.append(node)
            for index, cut in enumerate(CUTS[METALS.index(layers[0]):METALS.index(layers[-1])]):
                count = record["levels"][cut]
                self.elements.append((nodes[index], nodes[index + 1], self.tech[cut]["ohms"] / count,
                                      self.tech[cut]["limit"] * count,
                                      f"{net} {cut} of the stack at ({x:.2f}, {y:.2f}), {count} cuts"))

        # cut each strap into segments between its taps
        for strap in self.straps:
            box = strap["box"]
            horizontal = strap["axis"] == "x"
            width = box[3] - box[1] if horizontal else box[2] - box[0]
            sheet = self.tech[strap["layer"]]
            taps = sorted(strap["taps"])
            for (start, first), (end, second) in zip(taps, taps[1:]):
                if end - start <= GRID:
                    self.nodes.join(first, second)
                    continue
                self.elements.append((first, second, sheet["ohms"] * (end - start) / width, sheet["limit"] * width,
                                      f"{net} {strap['layer']} {width:.2f} um wide from "
                                      f"({start:.2f}) to ({end:.2f}) along {'x' if horizontal else 'y'}"
                                      f" at {box[1] if horizontal else box[0]:.2f}"))
        if not self.pins:
            raise ValueError(f"net {net} has no pin")

    def solve(self, currents):
        """Node voltages (V, pins at 0) and element currents (A) for currents by name (A)."""
        find = self.nodes.find
        roots = sorted({find(node) for node in range(len(self.nodes.parent))})
        index = {root: position for position, root in enumerate(roots)}
        size = len(roots)
        rows, columns, values = [], [], []
        islands = _Nodes()
        for _ in range(size):
            islands.new()
        for a, b, ohms, _, _ in self.elements:
            i, j = index[find(a)], index[find(b)]
            if i == j:
                continue
            conductance = 1.0 / ohms
            rows += [i, j, i, j]
            columns += [i, j, j, i]
            values += [conductance, conductance, -conductance, -conductance]
            islands.join(i, j)

        # find islands, every loaded one must reach a pin
        island = [islands.find(position) for position in range(size)]
        pinned = {island[index[find(node)]] for node in self.pins}
        drawn = np.zeros(size)
        for node, name, scale, record in self.terminals:
            if name not in currents:
                raise KeyError(f"no current named {name} for a terminal of {self.net}")
            amps = scale * currents[name]
            if not math.isfinite(amps):
                raise ValueError(f"current {name} is not finite")
            position = index[find(node)]
            if amps != 0 and island[position] not in pinned:
                raise ValueError(f"terminal {name} of {self.net} at ({record['x']:.2f}, {record['y']:.2f}) "
                                 f"has no path to a pin")
            drawn[position] += amps

        # fix the pins at 0 V and solve the loaded islands
        fixed = {index[find(node)] for node in self.pins}
        free = [position for position in range(size) if position not in fixed and island[position] in pinned]
        voltages = np.zeros(size)
        if free:
            voltages[free] = _solve_linear(size, rows, columns, values, free, -drawn[free])
        node_volts = lambda node: voltages[index[find(node)]]
        flows = [(node_volts(a) - node_volts(b)) / ohms for a, b, ohms, _, _ in self.elements]
        return node_volts, flows


def _solve_linear(size, rows, columns, values, free, rhs):
    """Solve the conductance matrix, reduced to the free nodes, for the drawn currents."""
    try:
        from scipy.sparse import coo_matrix
        from scipy.sparse.linalg import spsolve
    except ImportError:
        # KLayout's own Python, which draws the layouts, has numpy but no scipy. A block of a
        # few thousand nodes solves densely in moments.
        matrix = np.zeros((size, size))
        np.add.at(matrix, (np.asarray(rows, dtype=int), np.asarray(columns, dtype=int)), values)
        return np.linalg.solve(matrix[np.ix_(free, free)], rhs)
    matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()
    return spsolve(matrix[free][:, free].tocsc(), rhs)


# Figures

def figures(flat, tech, scenarios, supply="vdd", ground="vss", reference="reference", tails=("tail",)):
    """Worst density fraction, largest ground difference and largest supply drop over the scenarios.

    scenarios maps a name to the currents of one static state, by terminal current name, in A.
    """
    nets = sorted({record["net"] for kind in ("straps", "stacks", "terminals", "pins") for record in flat[kind]})
    if supply not in nets or ground not in nets:
        raise ValueError(f"the wiring has no {supply} or no {ground} net")
    worst = {"fraction": -1.0, "where": "", "scenario": ""}
    ground_mv, supply_mv = 0.0, 0.0
    for net in nets:
        network = Network(flat, tech, net)
        for scenario, currents in scenarios.items():
            volts, flows = network.solve(currents)
            for (_, _, _, capacity, where), amps in zip(network.elements, flows):
                fraction = abs(amps) * 1e3 / capacity
                if fraction > worst["fraction"]:
                    worst = {"fraction": fraction, "where": where, "scenario": scenario}
            if net == ground:
                references = [volts(node) for node, name, _, _ in network.terminals if name == reference]
                sources = [volts(node) for node, name, _, _ in network.terminals if name.split(".")[0] in tails]
                if not references or not sources:
                    raise ValueError(f"{ground} has no {reference} terminal or no tail terminal")
                ground_mv = max(ground_mv, max(abs(source - ref) for source in sources for ref in references) * 1e3)
            if net == supply:
                drops = [-volts(node) for node, _, _, _ in network.terminals]
                if not drops:
                    raise ValueError(f"{supply} has no terminal")
                supply_mv = max(supply_mv, max(drops) * 1e3)
    return {"density_fraction": worst["fraction"], "worst_path": worst["where"], "worst_state": worst["scenario"],
            "vss_difference_mv": ground_mv, "vdd_drop_mv": supply_mv}


def density(flat, tech, scenarios):
    """Worst density fraction of every recorded net over the scenarios, with its element and scenario."""
    nets = sorted({record["net"] for kind in ("straps", "stacks", "terminals", "pins") for record in flat[kind]})
    if not nets:
        raise ValueError("the wiring records no net")
    worst = {"fraction": -1.0, "where": "", "scenario": ""}
    for net in nets:
        network = Network(flat, tech, net)
        if not network.elements:
            raise ValueError(f"net {net} has no strap or via to carry its current")
        for scenario, currents in scenarios.items():
            _, flows = network.solve(currents)
            for (_, _, _, capacity, where), amps in zip(network.elements, flows):
                fraction = abs(amps) * 1e3 / capacity
                if fraction > worst["fraction"]:
                    worst = {"fraction": fraction, "where": where, "scenario": scenario}
    return worst


def bench_inputs(bench, default_folder, drawing, lef):
    """Run folder, corner header, cell netlist, the kit's layer figures and the drawn wiring of a wiring bench."""
    import os
    import sys
    from pathlib import Path

    from raistep.spice import read_signoff_netlist

    run_dir = Path(os.environ.get("SIGNOFF_DIR", default_folder)).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(read_signoff_netlist(bench)).resolve()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit(f"{bench}: PDK_ROOT is not set, so the kit's tech LEF cannot be read")
    return run_dir, header, netlist, read_lef(Path(pdk) / lef), read_flat(drawing)
