"""Matched-group centroids from a drawn leaf's GDS."""

import argparse
import os
import pathlib
import sys

import gdstk
import numpy

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
NWELL = (64, 20)
PNP_MARK = (82, 44)

# conductors, and the label layer of each
CONDUCTORS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
LABELS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4"}

# cuts: layer, the conductors below it, the conductor above it
CUTS = [((66, 44), ("diff", "tap", "poly"), "li1"),
        ((67, 44), ("li1",), "met1"),
        ((68, 44), ("met1",), "met2"),
        ((69, 44), ("met2",), "met3"),
        ((70, 44), ("met3",), "met4")]

# Each group is a kind of device and a rule that picks its members by their nets. Resistor groups
# name the two ends between which the group's resistance is taken and the labelled nets it may use.
GROUPS = {
    "q_array": [("q1_q2", ("pnp", "A"), ("pnp", "QB"))],
    "ea_input": [("pair", ("pmos_gate", "INP"), ("pmos_gate", "INM")),
                 ("load", ("nmos_diffusion", "OUT1B"), ("nmos_diffusion", "OUT1"))],
    "r_ratio": [("r1_rout", ("resistor", "B", "QB", ("B", "QB")),
                 ("resistor", "VREF", "TAP0", ("VREF", "TAP4", "TAP3", "TAP2", "TAP1", "TAP0"))),
                ("r1_rc", ("resistor", "B", "QB", ("B", "QB")), ("resistor", "RC", "VSS", ("RC", "VSS")))],
}

# probe this far outside a gate or a resistor body to find its terminals
STEP = 0.01


class LayoutError(Exception):
    pass


class Shapes:
    """Merged polygons of one layer with their bounding boxes."""

    def __init__(self, polygons):
        self.polygons = gdstk.boolean(polygons, [], "or") if polygons else []
        boxes = [p.bounding_box() for p in self.polygons]
        self.boxes = numpy.array([[b[0][0], b[0][1], b[1][0], b[1][1]] for b in boxes]).reshape(-1, 4)

    def find(self, point):
        """Return the index of the shape that holds the point, or None."""
        x, y = point
        near = numpy.nonzero((self.boxes[:, 0] <= x) & (x <= self.boxes[:, 2]) &
                             (self.boxes[:, 1] <= y) & (y <= self.boxes[:, 3]))[0]
        for index in near:
            if self.polygons[index].contain(point):
                return int(index)
        return None


class Nets:
    """Union-find over (layer, shape) pairs."""

    def __init__(self):
        self.parent = {}

    def root(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def read_top(path):
    """Read the one top cell of a GDS file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return tops[0]


class Layout:
    """Conductors, nets and devices of a flattened cell."""

    def __init__(self, cell):
        self.cell = cell
        layers = {}
        for polygon in cell.get_polygons():
            layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        self.layers = layers
        poly, body = layers.get(POLY, []), layers.get(POLY_RESISTOR, [])
        diff = layers.get(DIFF, [])

        # split poly at resistor bodies and diffusion at gates
        self.shapes = {"poly": Shapes(gdstk.boolean(poly, body, "not") if body else poly),
                       "diff": Shapes(gdstk.boolean(diff, poly, "not") if poly else diff),
                       "tap": Shapes(layers.get(TAP, []))}
        for name, layer in CONDUCTORS.items():
            self.shapes[name] = Shapes(layers.get(layer, []))

        # join conductors through their cuts
        self.nets = Nets()
        for layer, below, above in CUTS:
            for cut in layers.get(layer, []):
                point = centre(cut)
                upper = self.shapes[above].find(point)
                lower = [(name, self.shapes[name].find(point)) for name in below]
                lower = [(name, index) for name, index in lower if index is not None]
                if upper is not None:
                    for node in lower:
                        self.nets.join((above, upper), node)
        self.names = self.read_labels()

    def read_labels(self):
        """Name nets from the top cell's port labels."""
        names = {}
        for text in self.cell.labels:
            layer = LABELS.get((text.layer, text.texttype))
            if layer is None:
                continue
            index = self.shapes[layer].find(text.origin)
            if index is None:
                raise LayoutError(f"label {text.text} at {tuple(text.origin)} lies on no {layer} shape")
            root = self.nets.root((layer, index))
            if names.get(root, text.text) != text.text:
                raise LayoutError(f"labels {names[root]} and {text.text} name one net")
            names[root] = text.text
        return names

    def net(self, layer, point):
        """Return the net under a point: its label, or for an unlabelled net a name after a tilde."""
        index = self.shapes[layer].find(point)
        if index is None:
            return None
        root = self.nets.root((layer, index))
        return self.names.get(root, f"~{root[0]}{root[1]}")

    def transistors(self):
        """Return (kind, gate net, diffusion nets, area, centre) for every gate."""
        poly = self.layers.get(POLY, [])
        diff = self.layers.get(DIFF, [])
        if not poly or not diff:
            return []
        wells = self.layers.get(NWELL, [])
        found = []
        for gate in gdstk.boolean(poly, diff, "and"):
            (x0, y0), (x1, y1) = gate.bounding_box()
            x, y = centre(gate)
            probes = [(x0 - STEP, y), (x1 + STEP, y), (x, y0 - STEP), (x, y1 + STEP)]
            sides = {self.net("diff", point) for point in probes} - {None}
            kind = "pmos" if wells and any(gdstk.inside([(x, y)], wells)) else "nmos"
            found.append((kind, self.net("poly", (x, y)), sides, gate.area(), (x, y)))
        return found

    def resistors(self):
        """Return (first net, second net, centre) for every poly resistor body."""
        poly = self.layers.get(POLY, [])
        body = self.layers.get(POLY_RESISTOR, [])
        if not poly or not body:
            return []
        found = []
        for piece in gdstk.boolean(poly, body, "and"):
            (x0, y0), (x1, y1) = piece.bounding_box()
            x, y = centre(piece)
            ends = [(x, y0 - STEP), (x, y1 + STEP)] if y1 - y0 > x1 - x0 else [(x0 - STEP, y), (x1 + STEP, y)]
            nets = [self.net("poly", point) for point in ends]
            if None in nets:
                raise LayoutError(f"resistor body at ({x:.3f}, {y:.3f}) has an open end")
            found.append((nets[0], nets[1], (x, y)))
        return found

    def emitters(self):
        """Return (emitter net, area, centre) for every diffusion inside a pnp marker."""
        marks = self.layers.get(PNP_MARK, [])
        found = []
        for emitter in self.layers.get(DIFF, []):
            point = centre(emitter)
            if marks and any(gdstk.inside([point], marks)):
                found.append((self.net("diff", point), emitter.area(), point))
        return found


def weighted_centre(members):
    """Return the centre of (weight, (x, y)) pairs."""
    total = sum(weight for weight, _ in members)
    if not members or total <= 0:
        raise LayoutError("a group has no devices")
    x = sum(weight * point[0] for weight, point in members) / total
    y = sum(weight * point[1] for weight, point in members) / total
    return x, y


def resistor_members(resistors, start, end, allowed):
    """Weigh each unit between two nets by its share of the group's resistance."""
    usable = [r for r in resistors if all(net in allowed or net.startswith("~") for net in r[:2])]

    # keep the units joined to the start net
    reached, grown = {start}, True
    while grown:
        grown = False
        for first, second, _ in usable:
            if (first in reached) != (second in reached):
                reached |= {first, second}
                grown = True
    if end not in reached:
        raise LayoutError(f"no resistor path from {start} to {end}")
    units = [r for r in usable if r[0] in reached]

    # solve unit conductances with the start at 1 V and the end at 0 V
    inner = sorted(reached - {start, end})
    index = {net: k for k, net in enumerate(inner)}
    matrix = numpy.zeros((len(inner), len(inner)))
    source = numpy.zeros(len(inner))
    fixed = {start: 1.0, end: 0.0}
    for first, second, _ in units:
        for this, other in ((first, second), (second, first)):
            if this not in index:
                continue
            matrix[index[this], index[this]] += 1
            if other in index:
                matrix[index[this], index[other]] -= 1
            else:
                source[index[this]] += fixed[other]
    try:
        voltage = numpy.linalg.solve(matrix, source) if inner else numpy.zeros(0)
    except numpy.linalg.LinAlgError:
        raise LayoutError(f"the resistors from {start} to {end} leave a floating node") from None
    level = dict(fixed, **{net: voltage[k] for net, k in index.items()})
    return [((level[first] - level[second]) ** 2, point) for first, second, point in units]


def members(layout, rule):
    """Return (weight, centre) for each device that a group's rule picks."""
    kind = rule[0]
    if kind == "pnp":
        return [(area, point) for net, area, point in layout.emitters() if net == rule[1]]
    if kind in ("pmos_gate", "nmos_gate"):
        return [(area, point) for device, gate, _, area, point in layout.transistors()
                if device == kind[:4] and gate == rule[1]]
    if kind in ("pmos_diffusion", "nmos_diffusion"):
        return [(area, point) for device, _, sides, area, point in layout.transistors()
                if device == kind[:4] and rule[1] in sides]
    if kind == "resistor":
        return resistor_members(layout.resistors(), *rule[1:])
    raise LayoutError(f"unknown device kind {kind}")


def read_netlist(text):
    """Return (kind, terminals) for every pnp, MOS and poly resistor of a SPICE netlist."""
    devices = []
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 4 or words[0][0] not in "XxMm":
            continue
        model = words[-1]
        kind = next((kind for key, kind in (("pnp", "pnp"), ("pfet", "pmos"), ("nfet", "nmos"), ("res_", "resistor"))
                     if key in model), None)
        if kind:
            # a piece of a net split by wire resistance keeps the net's name before the double underscore
            devices.append((kind, [word.split("__")[0] for word in words[1:-1]]))
    return devices


def check_netlist(layout, name, text):
    """Fail unless the netlist holds the devices that the GDS holds, and each group's sides alike."""
    devices = read_netlist(text)
    transistors = layout.transistors()
    drawn = {"pnp": len(layout.emitters()), "resistor": len(layout.resistors()),
             "pmos": sum(1 for t in transistors if t[0] == "pmos"), "nmos": sum(1 for t in transistors if t[0] == "nmos")}
    for kind, count in drawn.items():
        listed = sum(1 for device, _ in devices if device == kind)
        if listed != count:
            raise LayoutError(f"the GDS holds {count} {kind} devices and the netlist {listed}")

    # count each group side's devices by its net
    terminal = {"pnp": lambda nets, net: nets[2] == net,
                "pmos_gate": lambda nets, net: nets[1] == net, "nmos_gate": lambda nets, net: nets[1] == net,
                "pmos_diffusion": lambda nets, net: net in (nets[0], nets[2]),
                "nmos_diffusion": lambda nets, net: net in (nets[0], nets[2])}
    for group, *rules in GROUPS[name]:
        for rule in rules:
            if rule[0] not in terminal:
                continue
            kind = rule[0].split("_")[0]
            listed = sum(1 for device, nets in devices if device == kind and terminal[rule[0]](nets, rule[1]))
            picked = len(members(layout, rule))
            if listed != picked:
                raise LayoutError(f"{group}: the GDS gives {picked} devices on {rule[1]} and the netlist {listed}")


def measure(path, name=None, netlist=None):
    """Return {group: distance between its two sides' centroids in um} for a drawn leaf."""
    cell = read_top(path)
    name = name or cell.name
    if name not in GROUPS:
        raise LayoutError(f"no matched groups are listed for cell {name}")
    layout = Layout(cell)
    if netlist is not None:
        try:
            text = pathlib.Path(netlist).read_text()
        except OSError as error:
            raise LayoutError(f"{netlist}: {error.strerror}") from None
        check_netlist(layout, name, text)
        print(f"centroid: {name}: the GDS and {netlist} hold the same devices", file=sys.stderr)
    distances = {}
    for group, first, second in GROUPS[name]:
        ends, counts = [], []
        for rule in (first, second):
            picked = members(layout, rule)
            if not picked:
                raise LayoutError(f"{group}: no device matches {rule[:2]}")
            ends.append(weighted_centre(picked))
            counts.append(sum(1 for weight, _ in picked if weight > 0))
        (x0, y0), (x1, y1) = ends
        distances[group] = float(numpy.hypot(x1 - x0, y1 - y0))
        print(f"centroid: {name} {group}: {counts[0]} devices at ({x0:.3f}, {y0:.3f}), "
              f"{counts[1]} at ({x1:.3f}, {y1:.3f})", file=sys.stderr)
    return distances


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="a drawn leaf's GDS file")
    parser.add_argument("--cell", help="the leaf's name, if not the top cell's")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the leaf's extracted netlist, checked against the GDS (default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    try:
        distances = measure(arguments.gds, arguments.cell, arguments.netlist)
    except LayoutError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    for group, distance in distances.items():
        print(f"{group}_um = {distance:.4f}")
    print(f"worst_um = {max(distances.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
