# ------------------------------------------------------------------------------
# layout.py : gdstk generator for the co12t row
# ------------------------------------------------------------------------------

import argparse
import functools
import math
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import gdstk

from cotune import ROOT, pins
from cotune.rules import RuleError, load_cells, load_rules, on_grid, read_toml, table_grid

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
LICON_POLY_PDIFF_SPACE = 0.235
LICON_TAP_END = 0.12
LI_END = 0.08
LI_SPACE = 0.17
LI_WIDTH = 0.17
MCON = pins.MCON
POLY_END = 0.13
POLY_DIFF_SPACE = 0.075
POLY_SPACE = 0.21
DIFF_SPACE = 0.27
NPC_ENCLOSURE = 0.1
EDGE_DIFF = 0.135
EDGE_POLY = 0.105
EDGE_LI = 0.085
WELL_OVERHANG = 0.19


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

@functools.cache
def decimals(grid):
    return max(0, -Decimal(str(grid)).as_tuple().exponent)


def snap(value, grid=None):
    grid = grid or table_grid()
    return round(round(value / grid) * grid, decimals(grid))


def snap_down(value, grid=None):
    grid = grid or table_grid()
    return round(math.floor(value / grid + 1e-6) * grid, decimals(grid))


def snap_up(value, grid=None):
    grid = grid or table_grid()
    return round(math.ceil(value / grid - 1e-6) * grid, decimals(grid))


def gate_span(centre, length):
    """Edges of a gate of exactly this length about a centre.

    A length that is an odd number of grid steps cannot sit centred on a grid
    point, and snapping both edges would draw it one step long or short, so
    the gate moves half a step to the left instead.
    """
    left = snap_down(centre - length / 2)
    return left, snap(left + length)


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
    count = int((room + LICON_SPACE) / (LICON + LICON_SPACE) + 1e-9)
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

def site_centre_at_or_after(x, site):
    centre = snap((math.floor(x / site) + 0.5) * site)
    return centre if centre >= x - 1e-9 else snap(centre + site)


@dataclass
class Pair:
    nfet: Device
    pfet: Device
    n_low: float
    n_high: float
    p_low: float
    p_high: float
    length: float
    reach: float
    gate_x: float
    left_x: float
    right_x: float


def device_pair(canvas, sizes, kind):
    """One nfet and one pfet finger under a shared gate column."""
    rules = canvas.rules
    devices = rules["devices"]
    name = canvas.name

    nfet = Device(size(sizes, "wn", name), size(sizes, "ln", name))
    pfet = Device(size(sizes, "wp", name), size(sizes, "lp", name))
    check_device(name, nfet, devices["min_width_pull_down"], rules)
    check_device(name, pfet, devices["min_width_pull_up"], rules)
    if sizes.get("nfn", 1) != 1 or sizes.get("nfp", 1) != 1:
        raise RuleError(f"{name}: the {kind} generator draws one finger per device")
    n_low = devices["nfet_bottom"]
    n_high = snap(n_low + nfet.width)
    p_high = devices["pfet_top"]
    p_low = snap(p_high - pfet.width)
    if n_high > devices["nfet_top_limit"] or p_low < devices["pfet_bottom_limit"]:
        raise RuleError(f"{name}: devices do not fit the row")

    # The gate sits on the first site centre that keeps the left diffusion
    # clear of the cell edge.
    length = max(nfet.length, pfet.length)
    offset = length / 2 + LICON_GATE_SPACE + LICON / 2
    reach = offset + LICON / 2 + LICON_DIFF_SIDE
    gate_x = site_centre_at_or_after(EDGE_DIFF + reach, rules["row"]["site_width"])
    gate_left, gate_right = gate_span(gate_x, length)
    return Pair(nfet, pfet, n_low, n_high, p_low, p_high, length, reach, gate_x,
                snap(gate_left - LICON_GATE_SPACE - LICON / 2),
                snap(gate_right + LICON_GATE_SPACE + LICON / 2))


def draw_inverter(canvas, sizes):
    rules = canvas.rules
    height = canvas.height
    site = rules["row"]["site_width"]
    name = canvas.name

    pair = device_pair(canvas, sizes, "inverter")
    nfet, pfet, length, gate_x = pair.nfet, pair.pfet, pair.length, pair.gate_x
    n_low, n_high, p_low, p_high = pair.n_low, pair.n_high, pair.p_low, pair.p_high
    source_x, drain_x = pair.left_x, pair.right_x

    # The output pin takes the next site centre to the right of the drain,
    # and the cell is as many sites as that needs.
    left = source_x - LICON / 2 - LICON_DIFF_SIDE
    right = drain_x + LICON / 2 + LICON_DIFF_SIDE
    y_pin_x = site_centre_at_or_after(drain_x, site)
    out_right = max(drain_x + LICON / 2, y_pin_x + LI_WIDTH / 2)
    canvas.sites = math.ceil(max(right + EDGE_DIFF, out_right + EDGE_LI) / site - 1e-9)

    # diffusion and contacts
    canvas.box("diff.drawing", left, n_low, right, n_high)
    canvas.box("diff.drawing", left, p_low, right, p_high)
    n_source = contact_column(canvas, source_x, n_low, n_high, "VGND")
    n_drain = contact_column(canvas, drain_x, n_low, n_high, "Y")
    p_source = contact_column(canvas, source_x, p_low, p_high, "VPWR")
    p_drain = contact_column(canvas, drain_x, p_low, p_high, "Y")

    # gate
    n_gate, p_gate, gate = (gate_span(gate_x, value)
                            for value in (nfet.length, pfet.length, length))
    canvas.box("poly.drawing", n_gate[0], n_low - POLY_END, n_gate[1],
               n_high + POLY_DIFF_SPACE)
    canvas.box("poly.drawing", p_gate[0], p_low - POLY_DIFF_SPACE, p_gate[1],
               p_high + POLY_END)
    canvas.box("poly.drawing", gate[0], n_high + POLY_DIFF_SPACE, gate[1],
               p_low - POLY_DIFF_SPACE)

    # source straps to the rails
    canvas.box("li1.drawing", source_x - LI_WIDTH / 2, 0,
               source_x + LI_WIDTH / 2, n_source[1] + LI_END, "VGND")
    canvas.box("li1.drawing", source_x - LI_WIDTH / 2, p_source[0] - LI_END,
               source_x + LI_WIDTH / 2, height, "VPWR")

    # output strap, widened over the next site centre
    canvas.pin("Y", drain_x - LICON / 2, n_drain[0] - LI_END, out_right,
               p_drain[1] + LI_END)

    # The input pin is centred on the first site centre. Its poly contact
    # may have to move right to keep the poly clear of the cell edge, and
    # the pin then widens on both sides to enclose it.
    pin_x = snap(site / 2)
    input_x = max(pin_x, snap(EDGE_POLY + LICON_POLY_SIDE + LICON / 2))
    half = max(LI_WIDTH / 2, input_x - pin_x + LICON / 2)
    if input_x + LICON / 2 + LICON_POLY_SIDE > gate[1]:
        raise RuleError(f"{name}: no room for the input contact left of the gate")
    middle = snap((n_high + p_low) / 2)
    contact_low = middle - LICON / 2
    contact_high = middle + LICON / 2
    if (contact_low - LICON_POLY_DIFF_SPACE < n_high - 1e-9
            or contact_high + LICON_POLY_PDIFF_SPACE > p_low + 1e-9):
        raise RuleError(f"{name}: no room for the input contact")
    canvas.box("licon1.drawing", input_x - LICON / 2, contact_low,
               input_x + LICON / 2, contact_high, "A")
    canvas.box("poly.drawing", input_x - LICON / 2 - LICON_POLY_SIDE,
               contact_low - LICON_POLY_END, gate[1],
               contact_high + LICON_POLY_END)
    canvas.box("npc.drawing", 0, contact_low - NPC_ENCLOSURE, canvas.width,
               contact_high + NPC_ENCLOSURE)
    pin_low = max(n_source[1] + LI_END + LI_SPACE, n_high)
    pin_high = min(p_source[0] - LI_END - LI_SPACE, p_low)
    if contact_low - LI_END < pin_low - 1e-9 or contact_high + LI_END > pin_high + 1e-9:
        raise RuleError(f"{name}: no room for the input pin")
    canvas.pin("A", pin_x - half, pin_low, pin_x + half, pin_high)


def draw_inv_1(rules, sizes):
    canvas = Canvas("co12t_inv_1", 1, rules)
    draw_inverter(canvas, sizes)
    row_template(canvas)
    return canvas


# ------------------------------------------------------------------------------
# Tie
# ------------------------------------------------------------------------------

def site_centre_at_or_before(x, site):
    centre = snap((math.floor(x / site) + 0.5) * site)
    return centre if centre <= x + 1e-9 else snap(centre - site)


def draw_tie(canvas, sizes):
    height = canvas.height
    site = canvas.rules["row"]["site_width"]
    name = canvas.name

    # The nfet has its source on the left and the pfet on the right, so HI
    # runs down the left column to the nfet gate and LO up the right column
    # to the pfet gate, and the two never cross on li1.
    pair = device_pair(canvas, sizes, "tie")
    nfet, pfet, reach, gate_x = pair.nfet, pair.pfet, pair.reach, pair.gate_x
    n_low, n_high, p_low, p_high = pair.n_low, pair.n_high, pair.p_low, pair.p_high
    left_x, right_x = pair.left_x, pair.right_x
    hi_centre = site_centre_at_or_before(left_x, site)
    lo_centre = site_centre_at_or_after(right_x, site)
    hi_left = min(left_x - LICON / 2, hi_centre - MCON / 2)
    lo_right = max(right_x + LICON / 2, lo_centre + MCON / 2)
    if hi_left < EDGE_LI - 1e-9:
        raise RuleError(f"{name}: no room for the HI pin left of the nfet source")
    canvas.sites = math.ceil(max(gate_x + reach + EDGE_DIFF, lo_right + EDGE_LI) / site
                             - 1e-9)

    # diffusion and contacts
    canvas.box("diff.drawing", gate_x - reach, n_low, gate_x + reach, n_high)
    canvas.box("diff.drawing", gate_x - reach, p_low, gate_x + reach, p_high)
    n_source = contact_column(canvas, left_x, n_low, n_high, "VGND")
    n_drain = contact_column(canvas, right_x, n_low, n_high, "LO")
    p_drain = contact_column(canvas, left_x, p_low, p_high, "HI")
    p_source = contact_column(canvas, right_x, p_low, p_high, "VPWR")

    # source straps to the rails
    vgnd_top = n_source[1] + LI_END
    vpwr_bottom = p_source[0] - LI_END
    canvas.box("li1.drawing", left_x - LI_WIDTH / 2, 0, left_x + LI_WIDTH / 2,
               vgnd_top, "VGND")
    canvas.box("li1.drawing", right_x - LI_WIDTH / 2, vpwr_bottom,
               right_x + LI_WIDTH / 2, height, "VPWR")

    # Gate contacts sit as close to their own device as the poly contact
    # spacing to diffusion and the li1 space to the source strap allow.
    hi_y = snap_up(max(n_high + LICON_POLY_DIFF_SPACE,
                       vgnd_top + LI_SPACE + LI_END) + LICON / 2)
    lo_y = snap_down(min(p_low - LICON_POLY_PDIFF_SPACE,
                         vpwr_bottom - LI_SPACE - LI_END) - LICON / 2)
    pad = LICON / 2 + LICON_POLY_END
    if hi_y + pad + POLY_SPACE > lo_y - pad + 1e-9:
        raise RuleError(f"{name}: no room for both gate contacts between the rows")
    if (right_x - LICON / 2) - (left_x + LICON / 2) < LI_SPACE - 1e-9:
        raise RuleError(f"{name}: HI and LO are closer than the li1 space")

    # nfet gate, contacted over the left column
    n_gate, p_gate = gate_span(gate_x, nfet.length), gate_span(gate_x, pfet.length)
    canvas.box("poly.drawing", n_gate[0], n_low - POLY_END, n_gate[1], hi_y + pad)
    canvas.box("poly.drawing", left_x - LICON / 2 - LICON_POLY_SIDE, hi_y - pad,
               n_gate[1], hi_y + pad)
    canvas.box("licon1.drawing", left_x - LICON / 2, hi_y - LICON / 2,
               left_x + LICON / 2, hi_y + LICON / 2, "HI")

    # pfet gate, contacted over the right column
    canvas.box("poly.drawing", p_gate[0], lo_y - pad, p_gate[1], p_high + POLY_END)
    canvas.box("poly.drawing", p_gate[0], lo_y - pad,
               right_x + LICON / 2 + LICON_POLY_SIDE, lo_y + pad)
    canvas.box("licon1.drawing", right_x - LICON / 2, lo_y - LICON / 2,
               right_x + LICON / 2, lo_y + LICON / 2, "LO")
    for x, y in ((left_x, hi_y), (right_x, lo_y)):
        canvas.box("npc.drawing", x - LICON / 2 - NPC_ENCLOSURE, y - LICON / 2 - NPC_ENCLOSURE,
                   x + LICON / 2 + NPC_ENCLOSURE, y + LICON / 2 + NPC_ENCLOSURE)

    # Each pin joins a drain to the other gate and widens over its site centre.
    canvas.pin("HI", hi_left, hi_y - LICON / 2 - LI_END, left_x + LICON / 2,
               p_drain[1] + LI_END)
    canvas.pin("LO", right_x - LICON / 2, n_drain[0] - LI_END, lo_right,
               lo_y + LICON / 2 + LI_END)


def draw_conb_1(rules, sizes):
    canvas = Canvas("co12t_conb_1", 1, rules)
    draw_tie(canvas, sizes)
    row_template(canvas)
    return canvas


# ------------------------------------------------------------------------------
# Tap
# ------------------------------------------------------------------------------

def draw_tap_1(rules, sizes):
    canvas = Canvas("co12t_tap_1", 1, rules)
    row_template(canvas, logic=False)
    wells = rules["wells"]
    height = canvas.height
    taps = rules["taps"]
    x = taps["contact_offset"]
    band = wells["rail_implant"]

    # implants, matching the logic cells at the rails
    canvas.box("nsdm.drawing", 0, wells["nsdm_bottom"], canvas.width, band)
    canvas.box("psdm.drawing", 0, band, canvas.width, wells["tap_psdm_top"])
    canvas.box("nsdm.drawing", 0, wells["tap_nsdm_bottom"], canvas.width, height - band)
    canvas.box("psdm.drawing", 0, height - band, canvas.width, wells["psdm_top"])

    # substrate tap to VGND, well tap to VPWR
    bottom, top = taps["diffusion_bottom"], taps["diffusion_top"]
    for net, low, high in (("VGND", bottom, top), ("VPWR", height - top, height - bottom)):
        canvas.box("tap.drawing", x - LICON / 2, low, x + LICON / 2, high)
        contacts = contact_column(canvas, x, low, high, net, end=LICON_TAP_END)
        if net == "VGND":
            canvas.box("li1.drawing", EDGE_LI, 0, canvas.width - EDGE_LI,
                       contacts[1] + LI_END, net)
        else:
            canvas.box("li1.drawing", EDGE_LI, contacts[0] - LI_END,
                       canvas.width - EDGE_LI, height, net)
    return canvas


# ------------------------------------------------------------------------------
# Channel cells
# ------------------------------------------------------------------------------

# A channel cell is a row of diffusion blocks under shared poly columns. Every
# gate net owns one li1 track in the channel between the device rows, and each
# column is contacted on the track of its gate. Diffusion straps stay in their
# row unless a line of their net picks them up. Nets that join the two rows
# (outputs, inverter outputs) cross the channel on met1, so no li1 strap ever
# blocks a track. The channel tracks lie on the met1 tracks of the platform,
# so that a router can drop an mcon on a pin line at every site centre that
# the met1 crossings leave free.

MET1_SPACE = pins.MET1_SPACE
MCON_SIDE = pins.MCON_SIDE
MCON_END = pins.MCON_END
PAD_WIDTH = LICON + 2 * LICON_POLY_SIDE
PAD_HEIGHT = LICON + 2 * LICON_POLY_END
LEAST_ACCESS = pins.LEAST_POINTS


@dataclass
class Block:
    suffix: str
    lower: list
    upper: list
    gates: list


@dataclass
class Plan:
    blocks: list
    gate_tracks: dict
    lines: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)
    verticals: list = field(default_factory=list)


# Line references: Lk and Uk pick up the lower or upper strap at position k.
# A vertical joins the straps of its net at position k on met1 and lands on
# the listed tracks, where its net must hold a line.
PLANS = {
    "co12t_xor2_1": Plan(
        blocks=[Block("_inv", ["An", "VGND", "Bn"], ["An", "VPWR", "Bn"], ["A", "B"]),
                Block("", ["m", "VGND", "m", "X", "m"], ["X", "p", "VPWR", "p", "X"],
                      ["An", "B", "A", "Bn"])],
        gate_tracks={"A": 2, "An": 3, "Bn": 4, "B": 5},
        lines=[("m", 1, ["L3", "L5", "L7"]), ("X", 6, ["U3", "U7"]),
               ("p", 7, ["U4", "U6"])],
        verticals=[("An", 0, [3]), ("Bn", 2, [4]), ("X", 6, [6])]),
    "co12t_xnor2_1": Plan(
        blocks=[Block("_inv", ["An", "VGND", "Bn"], ["An", "VPWR", "Bn"], ["A", "B"]),
                Block("", ["m", "VGND", "m", "Y", "m"], ["Y", "p", "VPWR", "p", "Y"],
                      ["A", "B", "An", "Bn"])],
        gate_tracks={"An": 2, "A": 3, "Bn": 4, "B": 5},
        lines=[("m", 1, ["L3", "L5", "L7"]), ("Y", 6, ["U3", "U7"]),
               ("p", 7, ["U4", "U6"])],
        verticals=[("An", 0, [2]), ("Bn", 2, [4]), ("Y", 6, [6])]),
    "co12t_cmp1_1": Plan(
        blocks=[Block("_inv", ["An", "VGND", "Bn"], ["An", "VPWR", "Bn"], ["A", "B"]),
                Block("", ["m", "VGND", "m", "EQ", "m"], ["EQ", "p", "VPWR", "p", "EQ"],
                      ["A", "B", "An", "Bn"]),
                Block("_gt", [None, "GT", "VGND", "GT"], ["q", "GT", "q", "VPWR"],
                      ["A", "B", "An"])],
        gate_tracks={"An": 2, "A": 3, "Bn": 4, "B": 5},
        lines=[("m", 1, ["L3", "L5", "L7"]), ("EQ", 6, ["U3", "U7"]),
               ("p", 7, ["U4", "U6"]), ("GT", 6, ["U9"])],
        jumpers=[("GT", "lower", [9, 11]), ("q", "upper", [8, 10])],
        verticals=[("An", 0, [2]), ("Bn", 2, [4]), ("EQ", 6, [6]), ("GT", 11, [6])]),
}


@dataclass
class Position:
    x: float
    lower: str
    upper: str
    block: int


@dataclass
class Column:
    x: float
    gate: str
    lower: Device
    upper: Device
    centre: float = None        # exact, between the contact columns


def place(name, plan, sizes, rules):
    """Positions and columns of every block, left edge at zero."""
    devices = rules["devices"]
    positions, columns, blocks = [], [], []
    x = 0.0
    for index, block in enumerate(plan.blocks):
        count = len(block.gates) + 1
        if len(block.lower) != count or len(block.upper) != count:
            raise RuleError(f"{name}: block {index + 1} needs {count} positions per row")
        lower = Device(size(sizes, "wn" + block.suffix, name), size(sizes, "ln" + block.suffix, name))
        upper = Device(size(sizes, "wp" + block.suffix, name), size(sizes, "lp" + block.suffix, name))
        check_device(name, lower, devices["min_width_pull_down"], rules)
        check_device(name, upper, devices["min_width_pull_up"], rules)
        blocks.append((lower, upper))
        if index:
            x = snap(x + 2 * (LICON / 2 + LICON_DIFF_SIDE) + DIFF_SPACE)
        for position in range(count):
            if position:
                gate = block.gates[position - 1]
                length = max(lower.length, upper.length)
                pitch = snap_up(length + 2 * LICON_GATE_SPACE + LICON)
                has_lower = block.lower[position - 1] is not None and block.lower[position] is not None
                has_upper = block.upper[position - 1] is not None and block.upper[position] is not None
                columns.append(Column(snap(x + pitch / 2), gate,
                                      lower if has_lower else None,
                                      upper if has_upper else None, x + pitch / 2))
                x = snap(x + pitch)
            positions.append(Position(x, block.lower[position], block.upper[position], index))
    return positions, columns, blocks


def plan_tracks(name, plan):
    """Channel track count and the lowest and highest gate tracks of a plan."""
    used = list(plan.gate_tracks.values()) + [line[1] for line in plan.lines]
    for track in used:
        if not isinstance(track, int) or isinstance(track, bool) or track < 1:
            raise RuleError(f"{name}: track {track!r} is not a track number, "
                            f"tracks count from 1")
    gates = plan.gate_tracks.values()
    if not gates:
        raise RuleError(f"{name}: the plan has no gate tracks")
    return max(used), min(gates), max(gates)


def channel_contact_space():
    """Height from a strap contact's top to the centre of the track beyond it."""
    return LI_END + LI_SPACE + LI_WIDTH / 2


def channel_room(name, plan, blocks, rules):
    """Lowest and highest height of the first track that the devices allow."""
    devices = rules["devices"]
    n_low = devices["nfet_bottom"]
    p_high = devices["pfet_top"]
    n_high = max(snap(n_low + lower.width) for lower, _ in blocks)
    p_low = min(snap(p_high - upper.width) for _, upper in blocks)
    if n_high > devices["nfet_top_limit"] or p_low < devices["pfet_bottom_limit"]:
        raise RuleError(f"{name}: devices do not fit the row")
    count, lowest_gate, highest_gate = plan_tracks(name, plan)
    pitch = rules["row"]["track_pitch"]
    space = channel_contact_space()

    # A poly contact keeps 0.19 um to N-diffusion but 0.235 um to P-diffusion,
    # because psdm around the pfets must also clear it.
    lowest = max(n_low + LICON_DIFF_END + LICON + space,
                 n_high + LICON / 2 + LICON_POLY_DIFF_SPACE - (lowest_gate - 1) * pitch)
    highest = min(p_high - LICON_DIFF_END - LICON - space - (count - 1) * pitch,
                  p_low - LICON / 2 - LICON_POLY_PDIFF_SPACE - (highest_gate - 1) * pitch)
    return count, lowest, highest


def channel_tracks(name, plan, blocks, rules):
    """Track heights on the met1 tracks, as near the middle of the room as they go."""
    count, lowest, highest = channel_room(name, plan, blocks, rules)
    offset, pitch = pins.met1_grid(rules)
    if abs(pitch - rules["row"]["track_pitch"]) > 1e-9:
        raise RuleError(f"{name}: the channel pitch differs from the met1 pitch")
    if lowest > highest + 1e-9:
        raise RuleError(f"{name}: devices do not fit the row, the channel needs "
                        f"{count} tracks")
    firsts = pins.grid_points(offset, pitch, lowest, highest)
    if not firsts:
        raise RuleError(f"{name}: devices do not fit the row, the channel of {count} "
                        f"tracks must start between {snap(lowest)} and {snap(highest)} um "
                        f"and no met1 track lies there")
    middle = (lowest + highest) / 2
    first = min(firsts, key=lambda y: (round(abs(y - middle), 6), y))
    return [None] + [snap(first + index * pitch) for index in range(count)]


def anchored_contacts(name, low, high, from_low):
    """Centres of licons packed from one end of [low, high]."""
    pitch = LICON + LICON_SPACE
    count = int((high - low + LICON_SPACE) / pitch + 1e-6)
    if count < 1:
        raise RuleError(f"{name}: no room for a contact between {low} and {high} um")
    if from_low:
        return [snap(low + LICON / 2 + index * pitch) for index in range(count)]
    return [snap(high - LICON / 2 - index * pitch) for index in range(count)]


def check_pads(name, plan, columns):
    """Pads of neighbouring columns must sit two tracks apart."""
    for column in columns:
        if column.gate not in plan.gate_tracks:
            raise RuleError(f"{name}: gate {column.gate} has no track")
    for first, second in zip(columns, columns[1:]):
        if second.x - first.x > PAD_WIDTH + POLY_SPACE - 1e-9:
            continue
        tracks = [plan.gate_tracks[column.gate] for column in (first, second)]
        if abs(tracks[0] - tracks[1]) < 2:
            raise RuleError(f"{name}: the pads of {first.gate} and {second.gate} on "
                            f"neighbouring columns need tracks two apart")


def draw_plan(canvas, plan, sizes, ports):
    rules = canvas.rules
    devices = rules["devices"]
    height = canvas.height
    name = canvas.name
    positions, columns, blocks = place(name, plan, sizes, rules)
    tracks = channel_tracks(name, plan, blocks, rules)

    # cell width and left offset
    site = rules["row"]["site_width"]
    content = positions[-1].x + LICON / 2 + LICON_DIFF_SIDE + EDGE_DIFF
    first = LICON / 2 + LICON_DIFF_SIDE + EDGE_DIFF
    sites = math.ceil((first + content) / site - 1e-9)
    canvas.sites = sites
    offset = snap((sites * site - content - first) / 2 + first)
    for item in positions + columns:
        item.x = snap(item.x + offset)
    for column in columns:
        column.centre += offset
    check_pads(name, plan, columns)

    n_low = devices["nfet_bottom"]
    p_high = devices["pfet_top"]
    lower_limit = tracks[1] - channel_contact_space()
    upper_limit = tracks[-1] + channel_contact_space()
    rail_edge = rules["rails"]["metal_width"] / 2
    y_lower = snap(rail_edge + MET1_SPACE + MCON / 2 + MCON_END)
    y_upper = snap(height - rail_edge - MET1_SPACE - MCON / 2 - MCON_END)

    # diffusion of each block row
    edge = LICON / 2 + LICON_DIFF_SIDE
    for index, (lower, upper) in enumerate(blocks):
        members = [p for p in positions if p.block == index]
        for row, device in (("lower", lower), ("upper", upper)):
            runs, current = [], []
            for member in members:
                if getattr(member, row) is None:
                    if current:
                        runs.append(current)
                    current = []
                else:
                    current.append(member)
            if current:
                runs.append(current)
            for run in runs:
                if len(run) < 2:
                    raise RuleError(f"{name}: a diffusion run needs two positions")
                if row == "lower":
                    low, high = n_low, snap(n_low + device.width)
                else:
                    low, high = snap(p_high - device.width), p_high
                canvas.box("diff.drawing", run[0].x - edge, low, run[-1].x + edge, high)

    # straps and their contacts
    strap_span = {}
    for index, member in enumerate(positions):
        lower, upper = blocks[member.block]
        for row in ("lower", "upper"):
            net = getattr(member, row)
            if net is None:
                continue
            if row == "lower":
                low = n_low + LICON_DIFF_END
                high = min(snap(n_low + lower.width) - LICON_DIFF_END, lower_limit)
                centres = anchored_contacts(name, low, high, True)
            else:
                low = max(snap(p_high - upper.width) + LICON_DIFF_END, upper_limit)
                high = p_high - LICON_DIFF_END
                centres = anchored_contacts(name, low, high, False)
            for y in centres:
                canvas.box("licon1.drawing", member.x - LICON / 2, y - LICON / 2,
                           member.x + LICON / 2, y + LICON / 2, net)
            bottom = min(centres) - LICON / 2 - LI_END
            top = max(centres) + LICON / 2 + LI_END
            if net == "VGND":
                bottom = 0
            if net == "VPWR":
                top = height
            strap_span[(row, index)] = [bottom, top]

    # line stretches along the tracks, one per net and track
    stretches = {}

    def widen(net, track, left, right):
        stretch = stretches.setdefault((net, track), [left, right])
        stretch[0], stretch[1] = min(stretch[0], left), max(stretch[1], right)

    for net, track, references in plan.lines:
        for reference in references:
            row = {"L": "lower", "U": "upper"}.get(reference[:1])
            if row is None or not reference[1:].isdigit() \
                    or int(reference[1:]) >= len(positions):
                raise RuleError(f"{name}: line {net} names no strap with {reference!r}")
            index = int(reference[1:])
            if getattr(positions[index], row) != net:
                raise RuleError(f"{name}: line {net} picks up a {row} strap of "
                                f"{getattr(positions[index], row)}")
            span = strap_span[(row, index)]
            if row == "lower":
                span[1] = max(span[1], tracks[track] + LI_WIDTH / 2)
            else:
                span[0] = min(span[0], tracks[track] - LI_WIDTH / 2)
            x = positions[index].x
            widen(net, track, x - LI_WIDTH / 2, x + LI_WIDTH / 2)

    reach = LICON / 2 + LI_END
    for column in columns:
        widen(column.gate, plan.gate_tracks[column.gate], column.x - reach, column.x + reach)

    owned = {(net, track) for net, track, _ in plan.lines}
    owned |= set(plan.gate_tracks.items())
    for net, index, landed in plan.verticals:
        for track in landed:
            if (net, track) not in owned:
                raise RuleError(f"{name}: vertical {net} lands on track {track}, "
                                f"which holds no line of {net}")
            x = positions[index].x
            widen(net, track, x - reach, x + reach)

    lines = [(net, track, left, right) for (net, track), (left, right) in stretches.items()]
    for first_line in lines:
        for second in lines:
            if first_line is second or first_line[1] != second[1]:
                continue
            if first_line[2] < second[3] + LI_SPACE - 1e-9 and second[2] < first_line[3] + LI_SPACE - 1e-9:
                raise RuleError(f"{name}: lines {first_line[0]} and {second[0]} "
                                f"overlap on track {first_line[1]}")

    # gate columns on their tracks
    for column in columns:
        y = tracks[plan.gate_tracks[column.gate]]
        lower_length = column.lower.length if column.lower else 0
        upper_length = column.upper.length if column.upper else 0
        length = max(lower_length, upper_length)
        bottom = y - PAD_HEIGHT / 2
        top = y + PAD_HEIGHT / 2
        if column.lower:
            n_high = snap(n_low + column.lower.width)
            left, right = gate_span(column.centre, lower_length)
            canvas.box("poly.drawing", left, n_low - POLY_END, right, n_high + POLY_DIFF_SPACE)
            bottom = n_high + POLY_DIFF_SPACE
        if column.upper:
            p_low = snap(p_high - column.upper.width)
            left, right = gate_span(column.centre, upper_length)
            canvas.box("poly.drawing", left, p_low - POLY_DIFF_SPACE, right, p_high + POLY_END)
            top = p_low - POLY_DIFF_SPACE
        left, right = gate_span(column.centre, length)
        canvas.box("poly.drawing", left, bottom, right, top)
        canvas.box("poly.drawing", column.x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2,
                   column.x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2)
        canvas.box("licon1.drawing", column.x - LICON / 2, y - LICON / 2,
                   column.x + LICON / 2, y + LICON / 2, column.gate)
        canvas.box("npc.drawing", column.x - LICON / 2 - NPC_ENCLOSURE,
                   y - LICON / 2 - NPC_ENCLOSURE, column.x + LICON / 2 + NPC_ENCLOSURE,
                   y + LICON / 2 + NPC_ENCLOSURE)

    # li1 lines and straps
    for net, track, left, right in sorted(lines, key=lambda line: (line[1], line[2])):
        y = tracks[track]
        if net in ports:
            canvas.pin(net, left, y - LI_WIDTH / 2, right, y + LI_WIDTH / 2)
        else:
            canvas.box("li1.drawing", left, y - LI_WIDTH / 2, right, y + LI_WIDTH / 2, net)
    for (row, index), (bottom, top) in strap_span.items():
        member = positions[index]
        canvas.box("li1.drawing", member.x - LI_WIDTH / 2, bottom,
                   member.x + LI_WIDTH / 2, top, getattr(member, row))

    # met1 jumpers in the rows and verticals across the channel
    cuts = set()

    def mcon(x, y, net):
        if (x, y) not in cuts:
            cuts.add((x, y))
            canvas.box("mcon.drawing", x - MCON / 2, y - MCON / 2, x + MCON / 2,
                       y + MCON / 2, net)

    half_x = MCON / 2 + MCON_SIDE
    half_y = MCON / 2 + MCON_END
    for net, row, indices in plan.jumpers:
        y = y_lower if row == "lower" else y_upper
        xs = []
        for index in indices:
            if getattr(positions[index], row) != net:
                raise RuleError(f"{name}: jumper {net} lands on a strap of "
                                f"{getattr(positions[index], row)}")
            mcon(positions[index].x, y, net)
            xs.append(positions[index].x)
        canvas.box("met1.drawing", min(xs) - half_x, y - half_y, max(xs) + half_x,
                   y + half_y, net)
    for net, index, landed in plan.verticals:
        member = positions[index]
        ys = [y for row, y in (("lower", y_lower), ("upper", y_upper))
              if getattr(member, row) == net]
        ys += [tracks[track] for track in landed]
        if len(ys) < 2:
            raise RuleError(f"{name}: vertical {net} at position {index} joins nothing")
        for y in ys:
            mcon(member.x, y, net)
        canvas.box("met1.drawing", member.x - half_x, min(ys) - half_y,
                   member.x + half_x, max(ys) + half_y, net)


# ------------------------------------------------------------------------------
# Pin access
# ------------------------------------------------------------------------------

def metal_boxes(canvas):
    return [shape.box for shape in canvas.shapes if shape.layer == "met1.drawing"]


def pin_points(canvas, net):
    boxes = [shape.box for shape in canvas.shapes
             if shape.layer == "li1.pin" and shape.net == net]
    return pins.access_points(boxes, metal_boxes(canvas), canvas.width, canvas.height,
                              canvas.rules)


def li1_clear(canvas, box, net):
    """True when a box of net keeps the li1 space to other nets and the cell edge."""
    if box[0] < EDGE_LI - 1e-9 or box[2] > canvas.width - EDGE_LI + 1e-9:
        return False
    for shape in canvas.shapes:
        if shape.layer != "li1.drawing" or shape.box == box:
            continue
        if shape.net == net and pins.gap(shape.box, box) == 0:
            continue
        if pins.gap(shape.box, box) < LI_SPACE - 1e-9:
            return False
    return True


def stretch_pin(canvas, net, wanted):
    """Lengthen a pin line along its track over free site centres."""
    boxes = {shape.box for shape in canvas.shapes
             if shape.net == net and shape.layer == "li1.pin"}
    if len(boxes) != 1:
        return
    (box,) = boxes
    shapes = [shape for shape in canvas.shapes if shape.net == net and shape.box == box
              and shape.layer in ("li1.drawing", "li1.pin")]
    y = (box[1] + box[3]) / 2
    metal = metal_boxes(canvas)
    site_offset, site = pins.site_grid(canvas.rules)
    found = len(pin_points(canvas, net))
    centres = pins.grid_points(site_offset, site, 0.0, canvas.width)
    outside = [x for x in centres if x - MCON / 2 < box[0] - 1e-9 or x + MCON / 2 > box[2] + 1e-9]
    for x in sorted(outside, key=lambda x: (min(abs(x - box[0]), abs(x - box[2])), x)):
        if found >= wanted:
            break
        if not pins.clear(x, y, metal):
            continue
        grown = (snap(min(box[0], x - MCON / 2)), box[1],
                 snap(max(box[2], x + MCON / 2)), box[3])
        for shape in shapes:
            shape.box = grown
        if li1_clear(canvas, grown, net):
            box = grown
            found = len(pin_points(canvas, net))
        else:
            for shape in shapes:
                shape.box = box


def check_access(canvas, ports):
    """Every signal pin must hold two access points, or the cell is refused."""
    for net in ports:
        points = pin_points(canvas, net)
        if len(points) < LEAST_ACCESS:
            held = f"{len(points)} access point{'s' if len(points) != 1 else ''}"
            raise RuleError(f"{canvas.name}: pin {net} holds {held} on the met1 tracks, "
                            f"{LEAST_ACCESS} are needed")


def plan_generator(cell):
    def generate(rules, sizes):
        canvas = Canvas(cell, 1, rules)
        signals = load_cells()[cell].signals
        draw_plan(canvas, PLANS[cell], sizes, signals)
        row_template(canvas)
        for net in signals:
            stretch_pin(canvas, net, LEAST_ACCESS)
        return canvas
    return generate


GENERATORS = {
    "co12t_inv_1": draw_inv_1,
    "co12t_conb_1": draw_conb_1,
    "co12t_tap_1": draw_tap_1,
    **{cell: plan_generator(cell) for cell in PLANS},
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
    try:
        canvas = GENERATORS[cell](rules, sizes)
        entry = load_cells().get(cell)
        if entry is not None:
            check_access(canvas, entry.signals)
    except RuleError as error:
        if not sizes:
            raise
        named = ", ".join(f"{key} = {value}" for key, value in sizes.items())
        raise RuleError(f"{error} (sizes {named})") from None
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
