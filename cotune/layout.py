# ------------------------------------------------------------------------------
# layout.py : gdstk generator for the co12t row
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from cotune import ROOT
from cotune.rules import RuleError, load_cells, load_rules, on_grid, read_toml

# ------------------------------------------------------------------------------
# Kit rules used by the drawing
# ------------------------------------------------------------------------------

# Values of the kit's rule deck (diff, poly, licon, li, mcon, implant and well
# sections). They are not row choices, so they live here and not in the table.
LICON = 0.17
LICON_SPACE = 0.17
LICON_DIFF_END = 0.06
LICON_DIFF_SIDE = 0.04
LICON_GATE_SPACE = 0.055
LICON_POLY_END = 0.08
LICON_POLY_SIDE = 0.05
LICON_POLY_DIFF_SPACE = 0.19
LICON_TAP_END = 0.12
LI_END = 0.08
LI_SPACE = 0.17
LI_WIDTH = 0.17
MCON = 0.17
POLY_END = 0.13
POLY_DIFF_SPACE = 0.075
NPC_ENCLOSURE = 0.1
EDGE_DIFF = 0.135
EDGE_POLY = 0.105
EDGE_LI = 0.085
WELL_OVERHANG = 0.19


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def snap_down(value, grid=0.005):
    return round(math.floor(value / grid + 1e-6) * grid, 3)


def snap_up(value, grid=0.005):
    return round(math.ceil(value / grid - 1e-6) * grid, 3)


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

@dataclass
class Shape:
    layer: str
    box: tuple
    net: str = ""


@dataclass
class Canvas:
    name: str
    sites: int
    rules: dict
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    @property
    def width(self):
        return round(self.sites * self.rules["row"]["site_width"], 3)

    @property
    def height(self):
        return self.rules["row"]["height"]

    def box(self, layer, x0, y0, x1, y1, net=""):
        box = (snap(min(x0, x1)), snap(min(y0, y1)),
               snap(max(x0, x1)), snap(max(y0, y1)))
        if box[0] == box[2] or box[1] == box[3]:
            raise RuleError(f"{self.name}: empty {layer} box {box}")
        self.shapes.append(Shape(layer, box, net))
        return box

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def pin(self, net, x0, y0, x1, y1):
        box = self.box("li1.drawing", x0, y0, x1, y1, net)
        self.box("li1.pin", *box, net)
        self.label("li1.label", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        return box

    def gds_cell(self):
        layers = self.rules["layers"]
        cell = gdstk.Cell(self.name)
        for shape in self.shapes:
            layer, datatype = layers[shape.layer]
            x0, y0, x1, y1 = shape.box
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer,
                                     datatype=datatype))
        for layer_name, text, x, y in self.labels:
            layer, datatype = layers[layer_name]
            cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=datatype))
        return cell


# ------------------------------------------------------------------------------
# Row template
# ------------------------------------------------------------------------------

def row_template(canvas, logic=True):
    rules = canvas.rules
    wells = rules["wells"]
    rails = rules["rails"]
    width, height = canvas.width, canvas.height
    half_metal = rails["metal_width"] / 2
    half_local = rails["local_width"] / 2

    # rails
    for net, y in (("VGND", 0.0), ("VPWR", height)):
        canvas.box("met1.drawing", 0, y - half_metal, width, y + half_metal, net)
        canvas.box("met1.pin", 0, y - half_metal, width, y + half_metal, net)
        canvas.label("met1.label", net, rules["row"]["site_width"] / 2, y)
        canvas.box("li1.drawing", 0, y - half_local, width, y + half_local, net)
        for site in range(canvas.sites):
            centre = (site + 0.5) * rules["row"]["site_width"]
            canvas.box("mcon.drawing", centre - MCON / 2, y - MCON / 2,
                       centre + MCON / 2, y + MCON / 2, net)

    # wells and marker
    canvas.box("nwell.drawing", -WELL_OVERHANG, wells["nwell_bottom"],
               width + WELL_OVERHANG, wells["nwell_top"], "VPB")
    canvas.box("hvtp.drawing", 0, wells["hvtp_bottom"], width, wells["hvtp_top"])
    canvas.box("areaid.standardc", 0, 0, width, height)
    canvas.box("prBoundary.boundary", 0, 0, width, height)
    centre = rules["row"]["site_width"] / 2
    canvas.label("nwell.label", "VPB", centre, height)
    canvas.box("pwell.pin", centre - MCON / 2, -MCON / 2, centre + MCON / 2,
               MCON / 2, "VNB")
    canvas.label("pwell.label", "VNB", centre, 0)

    # implants
    if logic:
        canvas.box("nsdm.drawing", 0, wells["nsdm_bottom"], width, wells["nsdm_top"])
        canvas.box("psdm.drawing", 0, wells["psdm_bottom"], width, wells["psdm_top"])


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

def contact_stack(low, high, end):
    """Centres of licons spread over [low, high] with the given end enclosure."""
    room = high - low - 2 * end
    count = int((room + LICON_SPACE) // (LICON + LICON_SPACE) + 1e-9)
    if count < 1:
        raise RuleError(f"no room for a contact between {low} and {high}")
    pitch = LICON + LICON_SPACE
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(first + index * pitch) for index in range(count)]


def contact_column(canvas, x, low, high, net, end=LICON_DIFF_END):
    centres = contact_stack(low, high, end)
    for y in centres:
        canvas.box("licon1.drawing", x - LICON / 2, y - LICON / 2,
                   x + LICON / 2, y + LICON / 2, net)
    return centres[0] - LICON / 2, centres[-1] + LICON / 2


@dataclass
class Device:
    width: float
    length: float


def check_device(name, device, minimum, rules):
    grid = rules["grid"]
    for value in (device.width, device.length):
        if not on_grid(value, grid):
            raise RuleError(f"{name}: size {value} is off the {grid} um grid")
    if device.width < minimum - 1e-9:
        raise RuleError(f"{name}: width {device.width} below {minimum}")
    if device.length < rules["devices"]["min_length"] - 1e-9:
        raise RuleError(f"{name}: length {device.length} below the minimum")


def load_sizes(cell, path=None):
    path = path or ROOT / "cells" / cell / "sizes.toml"
    table = read_toml(path)
    if "size" not in table:
        raise RuleError(f"{path}: no [size] table")
    return table["size"]


def size(sizes, key, cell):
    if key not in sizes:
        raise RuleError(f"{cell}: sizes.toml has no value for {key}")
    return sizes[key]


# ------------------------------------------------------------------------------
# Inverter
# ------------------------------------------------------------------------------

def draw_inverter(canvas, sizes, gate_x):
    rules = canvas.rules
    devices = rules["devices"]
    height = canvas.height
    site = rules["row"]["site_width"]
    name = canvas.name

    nfet = Device(size(sizes, "wn", name), size(sizes, "ln", name))
    pfet = Device(size(sizes, "wp", name), size(sizes, "lp", name))
    check_device(name, nfet, devices["min_width_pull_down"], rules)
    check_device(name, pfet, devices["min_width_pull_up"], rules)
    if sizes.get("nfn", 1) != 1 or sizes.get("nfp", 1) != 1:
        raise RuleError(f"{name}: the inverter generator draws one finger per device")
    n_low = devices["nfet_bottom"]
    n_high = snap(n_low + nfet.width)
    p_high = devices["pfet_top"]
    p_low = snap(p_high - pfet.width)
    if n_high > devices["nfet_top_limit"] or p_low < devices["pfet_bottom_limit"]:
        raise RuleError(f"{name}: devices do not fit the row")

    # diffusion and contacts
    length = max(nfet.length, pfet.length)
    offset = length / 2 + LICON_GATE_SPACE + LICON / 2
    source_x = snap(gate_x - offset)
    drain_x = snap(gate_x + offset)
    left = source_x - LICON / 2 - LICON_DIFF_SIDE
    right = drain_x + LICON / 2 + LICON_DIFF_SIDE
    if left < EDGE_DIFF - 1e-9 or right > canvas.width - EDGE_DIFF + 1e-9:
        raise RuleError(f"{name}: diffusion too close to the cell edge")
    canvas.box("diff.drawing", left, n_low, right, n_high)
    canvas.box("diff.drawing", left, p_low, right, p_high)
    n_source = contact_column(canvas, source_x, n_low, n_high, "VGND")
    n_drain = contact_column(canvas, drain_x, n_low, n_high, "Y")
    p_source = contact_column(canvas, source_x, p_low, p_high, "VPWR")
    p_drain = contact_column(canvas, drain_x, p_low, p_high, "Y")

    # gate
    canvas.box("poly.drawing", gate_x - nfet.length / 2, n_low - POLY_END,
               gate_x + nfet.length / 2, n_high + POLY_DIFF_SPACE)
    canvas.box("poly.drawing", gate_x - pfet.length / 2, p_low - POLY_DIFF_SPACE,
               gate_x + pfet.length / 2, p_high + POLY_END)
    canvas.box("poly.drawing", gate_x - length / 2, n_high + POLY_DIFF_SPACE,
               gate_x + length / 2, p_low - POLY_DIFF_SPACE)

    # source straps to the rails
    canvas.box("li1.drawing", source_x - LI_WIDTH / 2, 0,
               source_x + LI_WIDTH / 2, n_source[1] + LI_END, "VGND")
    canvas.box("li1.drawing", source_x - LI_WIDTH / 2, p_source[0] - LI_END,
               source_x + LI_WIDTH / 2, height, "VPWR")

    # output strap, widened over the next site centre
    y_pin_x = snap((math.floor(drain_x / site) + 0.5) * site)
    if y_pin_x < drain_x:
        y_pin_x = snap(y_pin_x + site)
    out_right = max(drain_x + LICON / 2, y_pin_x + LI_WIDTH / 2)
    if out_right > canvas.width - EDGE_LI + 1e-9:
        raise RuleError(f"{name}: output strap too close to the cell edge")
    canvas.pin("Y", drain_x - LICON / 2, n_drain[0] - LI_END, out_right,
               p_drain[1] + LI_END)

    # input contact between the device rows
    input_x = snap((math.floor((source_x - LICON) / site) + 0.5) * site)
    input_x = max(input_x, snap(EDGE_POLY + LICON_POLY_SIDE + LICON / 2))
    middle = snap((n_high + p_low) / 2)
    contact_low = middle - LICON / 2
    contact_high = middle + LICON / 2
    if (contact_low - LICON_POLY_DIFF_SPACE < n_high - 1e-9
            or contact_high + LICON_POLY_DIFF_SPACE > p_low + 1e-9):
        raise RuleError(f"{name}: no room for the input contact")
    canvas.box("licon1.drawing", input_x - LICON / 2, contact_low,
               input_x + LICON / 2, contact_high, "A")
    canvas.box("poly.drawing", input_x - LICON / 2 - LICON_POLY_SIDE,
               contact_low - LICON_POLY_END, gate_x + length / 2,
               contact_high + LICON_POLY_END)
    canvas.box("npc.drawing", 0, contact_low - NPC_ENCLOSURE, canvas.width,
               contact_high + NPC_ENCLOSURE)
    pin_low = max(n_source[1] + LI_END + LI_SPACE, n_high)
    pin_high = min(p_source[0] - LI_END - LI_SPACE, p_low)
    if contact_low - LI_END < pin_low - 1e-9 or contact_high + LI_END > pin_high + 1e-9:
        raise RuleError(f"{name}: no room for the input pin")
    canvas.pin("A", input_x - LI_WIDTH / 2, pin_low, input_x + LI_WIDTH / 2, pin_high)


def draw_inv_1(rules, sizes):
    canvas = Canvas("co12t_inv_1", 3, rules)
    row_template(canvas)
    draw_inverter(canvas, sizes, gate_x=0.69)
    return canvas


# ------------------------------------------------------------------------------
# Tap
# ------------------------------------------------------------------------------

def draw_tap_1(rules, sizes):
    canvas = Canvas("co12t_tap_1", 1, rules)
    row_template(canvas, logic=False)
    wells = rules["wells"]
    height = canvas.height
    x = rules["taps"]["contact_offset"]
    band = wells["rail_implant"]

    # implants, matching the logic cells at the rails
    canvas.box("nsdm.drawing", 0, wells["nsdm_bottom"], canvas.width, band)
    canvas.box("psdm.drawing", 0, band, canvas.width, wells["tap_psdm_top"])
    canvas.box("nsdm.drawing", 0, wells["tap_nsdm_bottom"], canvas.width, height - band)
    canvas.box("psdm.drawing", 0, height - band, canvas.width, wells["psdm_top"])

    # substrate tap to VGND, well tap to VPWR
    for net, low, high in (("VGND", 0.32, 0.88), ("VPWR", height - 0.88, height - 0.32)):
        canvas.box("tap.drawing", x - LICON / 2, low, x + LICON / 2, high)
        contacts = contact_column(canvas, x, low, high, net, end=LICON_TAP_END)
        if net == "VGND":
            canvas.box("li1.drawing", x - 0.145, 0, x + 0.145, contacts[1] + LI_END, net)
        else:
            canvas.box("li1.drawing", x - 0.145, contacts[0] - LI_END, x + 0.145, height, net)
    return canvas


GENERATORS = {
    "co12t_inv_1": draw_inv_1,
    "co12t_tap_1": draw_tap_1,
}


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def draw(cell, rules=None, sizes=None):
    rules = rules or load_rules()
    if cell not in GENERATORS:
        raise RuleError(f"{cell}: no layout generator")
    if sizes is None:
        path = ROOT / "cells" / cell / "sizes.toml"
        sizes = load_sizes(cell) if path.exists() else {}
    canvas = GENERATORS[cell](rules, sizes)
    grid = rules["grid"]
    for shape in canvas.shapes:
        for value in shape.box:
            if not on_grid(value, grid):
                raise RuleError(f"{cell}: {shape.layer} {shape.box} off the grid")
    return canvas


def write_gds(canvas, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.gds_cell())
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".gds.part")
    library.write_gds(temporary)
    temporary.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw co12t cells.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    arguments = parser.parse_args(argv)
    from cotune import lef
    try:
        rules = load_rules()
        cells = load_cells()
        lef.write_site(rules, Path(arguments.lef) / f"{rules['row']['site']}_site.lef")
        for name in arguments.cells:
            if name not in cells:
                raise RuleError(f"{name}: not in the cell table")
            canvas = draw(name, rules)
            write_gds(canvas, Path(arguments.gds) / f"{name}.gds")
            lef.write_macro(canvas, cells[name], Path(arguments.lef) / f"{name}.lef")
    except (RuleError, ValueError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
