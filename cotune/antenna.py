# ------------------------------------------------------------------------------
# antenna.py : gate and diffusion areas of signal pins
# ------------------------------------------------------------------------------

# The LEF areas come from the drawn shapes alone. Nets are traced through li1,
# met1, licon1 and mcon, so a wrong net name on a shape cannot move an area
# from one pin to another. After extraction the written figures are held to
# the device sizes that Magic reports.

import argparse
import sys
from pathlib import Path

import gdstk

from cotune import ROOT
from cotune.inputs import read_subcircuit
from cotune.rules import RuleError, load_cells

TOLERANCE = 1e-4
KEYWORDS = {"ANTENNAGATEAREA": 0, "ANTENNADIFFAREA": 1}


class AntennaError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Connectivity of the drawn shapes
# ------------------------------------------------------------------------------

class Nodes:
    def __init__(self):
        self.parent = []

    def add(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def touches(first, second):
    return (first[0] <= second[2] + 1e-9 and second[0] <= first[2] + 1e-9
            and first[1] <= second[3] + 1e-9 and second[1] <= first[3] + 1e-9)


def rectangle(box):
    return gdstk.rectangle(box[:2], box[2:])


def meet(first, second):
    """True when two polygons share some area."""
    return any(piece.area() > 1e-9 for piece in gdstk.boolean(first, second, "and"))


def areas(canvas):
    """Gate and diffusion area of every li1 pin of a drawn cell."""
    boxes = {}
    for shape in canvas.shapes:
        boxes.setdefault(shape.layer, []).append(shape.box)
    poly = gdstk.boolean([rectangle(box) for box in boxes.get("poly.drawing", [])], [], "or")
    diff = [rectangle(box) for box in boxes.get("diff.drawing", [])]
    gates = gdstk.boolean(poly, diff, "and")
    terminals = gdstk.boolean(diff, poly, "not")

    # metal, joined where shapes of one layer touch
    nodes = Nodes()
    metal = {}
    for layer in ("li1.drawing", "met1.drawing"):
        metal[layer] = []
        for box in boxes.get(layer, []):
            node = nodes.add()
            for other, other_node in metal[layer]:
                if touches(box, other):
                    nodes.join(node, other_node)
            metal[layer].append((box, node))
    poly_nodes = [(polygon, nodes.add()) for polygon in poly]
    terminal_nodes = [(polygon, nodes.add()) for polygon in terminals]

    # contacts
    for box in boxes.get("mcon.drawing", []):
        ends = [node for layer in metal for other, node in metal[layer]
                if meet(rectangle(box), rectangle(other))]
        for node in ends[1:]:
            nodes.join(ends[0], node)
    for box in boxes.get("licon1.drawing", []):
        cut = rectangle(box)
        ends = [node for other, node in metal["li1.drawing"] if meet(cut, rectangle(other))]
        ends += [node for polygon, node in poly_nodes + terminal_nodes if meet(cut, polygon)]
        for node in ends[1:]:
            nodes.join(ends[0], node)

    # each gate hangs on the poly that holds it
    gate_roots = []
    for gate in gates:
        owners = [node for polygon, node in poly_nodes if meet(gate, polygon)]
        gate_roots.append((gate.area(), nodes.root(owners[0])))

    pins = {}
    for shape in canvas.shapes:
        if shape.layer == "li1.pin":
            pins.setdefault(shape.net, []).append(shape.box)
    found = {}
    for net, pin_boxes in pins.items():
        roots = {nodes.root(node) for box, node in metal["li1.drawing"]
                 for pin_box in pin_boxes if meet(rectangle(pin_box), rectangle(box))}
        if not roots:
            raise AntennaError(f"{canvas.name}: pin {net} lies on no li1")
        gate = sum(area for area, root in gate_roots if root in roots)
        diffusion = sum(polygon.area() for polygon, node in terminal_nodes
                        if nodes.root(node) in roots)
        found[net] = (round(gate, 6), round(diffusion, 6))
    return found


# ------------------------------------------------------------------------------
# Extracted netlist and written LEF
# ------------------------------------------------------------------------------

def parameter(parameters, key, where):
    if key not in parameters:
        raise AntennaError(f"{where}: no {key}")
    try:
        return float(parameters[key])
    except ValueError:
        raise AntennaError(f"{where}: {key}={parameters[key]} is not a number") from None


def extracted_areas(path, cell):
    """Gate and diffusion area of every signal port, from device sizes."""
    try:
        ports, transistors, resistors = read_subcircuit(path, cell.name)
    except RuleError as error:
        raise AntennaError(str(error)) from None
    if resistors:
        raise AntennaError(f"{path}: resistors in the netlist are not traced")
    found = {}
    for port in cell.signals:
        if port not in ports:
            raise AntennaError(f"{path}: {port} is not a port")
        gate = diffusion = 0.0
        for device in transistors:
            where = f"{path}: {device.name}"
            drain, gate_node, source, _ = device.terminals
            if gate_node == port:
                gate += (parameter(device.parameters, "w", where)
                         * parameter(device.parameters, "l", where))
            if drain == port:
                diffusion += parameter(device.parameters, "ad", where)
            if source == port:
                diffusion += parameter(device.parameters, "as", where)
        found[port] = (round(gate, 6), round(diffusion, 6))
    return found


def lef_areas(path, cell):
    """Antenna areas of every signal pin as the LEF states them."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: file not found")
    found, pin = {}, None
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:1] == ["PIN"] and len(words) == 2:
            pin = words[1]
            found.setdefault(pin, [0.0, 0.0])
        elif words[:1] == ["END"] and len(words) == 2 and words[1] == pin:
            pin = None
        elif words and words[0] in KEYWORDS:
            if pin is None or len(words) != 3 or words[2] != ";":
                raise AntennaError(f"{path}:{line_number}: unreadable line: {line.strip()}")
            try:
                found[pin][KEYWORDS[words[0]]] += float(words[1])
            except ValueError:
                raise AntennaError(f"{path}:{line_number}: unreadable line: {line.strip()}") from None
    missing = [port for port in cell.signals if port not in found]
    if missing:
        raise AntennaError(f"{path}: no pin {' '.join(missing)}")
    return {port: tuple(found[port]) for port in cell.signals}


def compare(stated, extracted, cell):
    faults = []
    for port in cell.signals:
        for index, kind in enumerate(("gate", "diffusion")):
            if abs(stated[port][index] - extracted[port][index]) > TOLERANCE:
                faults.append(f"{cell.name}: {port} {kind} area {stated[port][index]:.4f} "
                              f"in the LEF, {extracted[port][index]:.4f} extracted")
        if stated[port] == (0.0, 0.0):
            faults.append(f"{cell.name}: {port} has no antenna area")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold LEF antenna areas to extraction.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    arguments = parser.parse_args(argv)
    try:
        table = load_cells()
        faults = []
        for name in arguments.cells:
            if name not in table:
                raise AntennaError(f"{name}: not in the cell table")
            cell = table[name]
            stated = lef_areas(Path(arguments.lef) / f"{name}.lef", cell)
            extracted = extracted_areas(Path(arguments.netlists) / f"{name}.spice", cell)
            faults += compare(stated, extracted, cell)
    except (AntennaError, RuleError, OSError) as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"antenna: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"antenna: {len(arguments.cells)} cells, LEF areas match the extracted devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
