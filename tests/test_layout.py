# ------------------------------------------------------------------------------
# test_layout.py : row template, grid and pins of drawn cells
# ------------------------------------------------------------------------------

import copy
import itertools
import random

import gdstk
import pytest

from cotune import ROOT, layout, lef, rules
from cotune.antenna import areas
from cotune.pins import access_points
from cotune.rules import RULES_PATH, RuleError, load_cells, load_rules, on_grid, read_toml
from faultcopy import patched_copy, run_python

RULES = load_rules()
CELLS = load_cells()
DRAWN = sorted(layout.GENERATORS)
SITE = RULES["row"]["site_width"]
HEIGHT = RULES["row"]["height"]
SIZES = {"wn": 0.52, "ln": 0.15, "wp": 1.00, "lp": 0.18, "nfn": 1, "nfp": 1}


def boxes(canvas, layer, net=None):
    return [shape.box for shape in canvas.shapes
            if shape.layer == layer and (net is None or shape.net == net)]


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

def test_snap_on_the_table_grid():
    assert RULES["grid"] == 0.005
    assert (layout.snap(0.1234), layout.snap_down(0.1249), layout.snap_up(0.1201)) == \
        (0.125, 0.12, 0.125)


@pytest.mark.parametrize("grid, expected", [
    ("0.001", (0.123, 0.123, 0.124)),
    ("0.0025", (0.1225, 0.1225, 0.125)),
])
def test_snap_follows_the_table_grid(tmp_path, monkeypatch, grid, expected):
    table = tmp_path / "co12t.toml"
    text = RULES_PATH.read_text()
    assert text.count("grid = 0.005\n") == 1
    table.write_text(text.replace("grid = 0.005\n", f"grid = {grid}\n"))
    monkeypatch.setattr(rules, "RULES_PATH", table)
    assert (layout.snap(0.1234), layout.snap_down(0.1239), layout.snap_up(0.1231)) == expected


@pytest.mark.parametrize("text", [None, "grid = \n"])
def test_snap_without_a_rule_table_fails(tmp_path, monkeypatch, text):
    table = tmp_path / "co12t.toml"
    if text is not None:
        table.write_text(text)
    monkeypatch.setattr(rules, "RULES_PATH", table)
    with pytest.raises(RuleError, match="co12t.toml"):
        layout.snap(0.1234)


@pytest.mark.parametrize("name", DRAWN)
def test_written_gds_on_grid(name, tmp_path):
    canvas = layout.draw(name, RULES)
    path = tmp_path / f"{name}.gds"
    layout.write_gds(canvas, path)
    library = gdstk.read_gds(path)
    (cell,) = library.cells
    points = [point for polygon in cell.polygons for point in polygon.points]
    points += [label.origin for label in cell.labels]
    assert points
    for x, y in points:
        assert on_grid(round(x, 6), RULES["grid"]) and on_grid(round(y, 6), RULES["grid"])


@pytest.mark.parametrize("name", DRAWN)
def test_rails_and_marker(name):
    canvas = layout.draw(name, RULES)
    half = RULES["rails"]["metal_width"] / 2
    assert boxes(canvas, "met1.drawing", "VGND")[0] == (0, -half, canvas.width, half)
    assert boxes(canvas, "met1.drawing", "VPWR")[0] == (0, HEIGHT - half, canvas.width,
                                                         HEIGHT + half)
    assert boxes(canvas, "areaid.standardc") == [(0, 0, canvas.width, HEIGHT)]
    (nwell,) = boxes(canvas, "nwell.drawing")
    assert (nwell[1], nwell[3]) == (RULES["wells"]["nwell_bottom"], RULES["wells"]["nwell_top"])
    assert round(canvas.width / SITE, 6) == canvas.sites


def via_fits(box, centre):
    half = layout.MCON / 2
    return box[0] <= centre - half + 1e-9 and centre + half <= box[2] + 1e-9


@pytest.mark.parametrize("name", DRAWN)
def test_pins_hold_a_via_on_a_site_centre(name):
    canvas = layout.draw(name, RULES)
    centres = [(site + 0.5) * SITE for site in range(canvas.sites)]
    for port in CELLS[name].signals:
        pins = boxes(canvas, "li1.pin", port)
        assert len(pins) == 1, port
        assert any(via_fits(pins[0], centre) for centre in centres), port
        assert 0 <= pins[0][0] and pins[0][2] <= canvas.width
        assert 0 < pins[0][1] and pins[0][3] < HEIGHT


# Output straps, tie straps and channel lines run past their site centre on
# one side, so these pins hold a centred via but are not centred as a whole
# shape.
@pytest.mark.xfail(strict=True, reason="listed miss, pending row "
                                       "layout:pin_shapes_at_site_centres: output straps, "
                                       "tie straps and channel lines are not symmetric "
                                       "about their site centre")
@pytest.mark.parametrize("name", ["co12t_inv_1", "co12t_conb_1", "co12t_xor2_1",
                                  "co12t_xnor2_1", "co12t_cmp1_1"])
def test_every_pin_shape_centred_on_a_site_centre(name):
    canvas = layout.draw(name, RULES)
    for port in CELLS[name].signals:
        (pin,) = boxes(canvas, "li1.pin", port)
        middle = round((pin[0] + pin[2]) / 2 / SITE - 0.5, 6)
        assert middle == int(middle), port


# The poly contact of A keeps 0.105 um of poly clear of the cell edge, so it
# sits at 0.24 um, and the pin widens to 0.135 .. 0.325 um to enclose it
# while staying centred on the first site centre at 0.23 um.
def test_inverter_input_pin_centred_on_the_first_site():
    canvas = layout.draw("co12t_inv_1", RULES, dict(SIZES))
    (pin,) = boxes(canvas, "li1.pin", "A")
    assert (pin[0], pin[2]) == (0.135, 0.325)
    (contact,) = boxes(canvas, "licon1.drawing", "A")
    assert pin[0] <= contact[0] and contact[2] <= pin[2]


# The nfet (0.28 to 0.80 um) holds one contact at 0.54 um, and the pfet (2.80
# to 3.80 um) three on a 0.34 um pitch from 2.96 um. A keeps 0.08 + 0.17 um of
# li1 clear of the source straps: 0.625 + 0.25 = 0.875 um up to
# 2.875 - 0.25 = 2.625 um. Y runs from the drain contacts at 0.92 um
# (0.835 um) to the site centre at 1.15 um (1.235 um), and from
# 0.455 - 0.08 = 0.375 um to 3.725 + 0.08 = 3.805 um.
def test_inverter_pin_boxes():
    canvas = layout.draw("co12t_inv_1", RULES, dict(SIZES))
    (a_pin,) = boxes(canvas, "li1.pin", "A")
    (y_pin,) = boxes(canvas, "li1.pin", "Y")
    assert a_pin == (0.135, 0.875, 0.325, 2.625)
    assert y_pin == (0.835, 0.375, 1.235, 3.805)


def test_via_just_off_the_pin_is_refused():
    assert via_fits((0.145, 0, 0.315, 1), 0.23)
    assert not via_fits((0.155, 0, 0.325, 1), 0.23)
    assert not via_fits((0.145, 0, 0.31, 1), 0.23)


@pytest.mark.parametrize("name", DRAWN)
def test_lef_pin_order_from_cell_table(name):
    text = lef.macro_text(layout.draw(name, RULES), CELLS[name])
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert tuple(pins) == CELLS[name].ports


def test_inverter_rows_at_table_heights():
    canvas = layout.draw("co12t_inv_1", RULES, dict(SIZES))
    devices = RULES["devices"]
    lows = sorted(box[1] for box in boxes(canvas, "diff.drawing"))
    highs = sorted(box[3] for box in boxes(canvas, "diff.drawing"))
    assert lows[0] == devices["nfet_bottom"]
    assert highs[0] == pytest.approx(devices["nfet_bottom"] + 0.52)
    assert highs[1] == devices["pfet_top"]
    assert lows[1] == pytest.approx(devices["pfet_top"] - 1.00)


# The row takes an nfet up to 1.61 - 0.28 = 1.33 um, but its four source
# contacts then reach 1.455 + 0.085 = 1.54 um and A begins 0.25 um higher, at
# 1.79 um. Of the met1 tracks only 2.21 um holds an mcon on A, as 1.87 um
# needs A from 1.785 um. At 1.325 um the stack centred at 0.9425 um snaps to
# 0.43 .. 1.45 um, so A begins at 1.785 um and holds 1.87 and 2.21 um.
def test_widest_nfet_fits_and_one_step_more_fails():
    widest = round(RULES["devices"]["nfet_top_limit"] - RULES["devices"]["nfet_bottom"], 3)
    assert widest == 1.33
    canvas = layout.draw("co12t_inv_1", RULES, dict(SIZES, wn=1.325))
    (a_pin,) = boxes(canvas, "li1.pin", "A")
    assert a_pin[1] == 1.785
    with pytest.raises(RuleError, match="pin A holds 1 access point"):
        layout.draw("co12t_inv_1", RULES, dict(SIZES, wn=widest))
    with pytest.raises(RuleError, match="do not fit"):
        layout.draw("co12t_inv_1", RULES, dict(SIZES, wn=round(widest + 0.005, 3)))


@pytest.mark.parametrize("key, value, message", [
    ("wn", 0.523, "off the"),
    ("wp", 0.415, "below"),
    ("ln", 0.145, "below the minimum"),
    ("nfn", 2, "one finger per device"),
])
def test_bad_sizes_fail(key, value, message):
    with pytest.raises(RuleError, match=message):
        layout.draw("co12t_inv_1", RULES, dict(SIZES, **{key: value}))


def test_missing_size_fails():
    sizes = dict(SIZES)
    del sizes["wp"]
    with pytest.raises(RuleError, match="no value for wp"):
        layout.draw("co12t_inv_1", RULES, sizes)


def test_unknown_cell_fails():
    with pytest.raises(RuleError, match="no layout generator"):
        layout.draw("co12t_xor9_1", RULES)


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[size]\nwn = 0.52\nln = \n")
    with pytest.raises(RuleError, match="sizes.toml"):
        layout.load_sizes("co12t_inv_1", path)
    path.write_text("wn = 0.52\n")
    with pytest.raises(RuleError, match="no \\[size\\] table"):
        layout.load_sizes("co12t_inv_1", path)


# ------------------------------------------------------------------------------
# Tie
# ------------------------------------------------------------------------------

TIE_SIZES = {"wn": 0.42, "ln": 0.15, "wp": 0.42, "lp": 0.15, "nfn": 1, "nfp": 1}


def test_tie_is_three_sites():
    assert layout.draw("co12t_conb_1", RULES, dict(TIE_SIZES)).sites == 3


def test_tie_pins_hold_a_via_on_the_outer_site_centres():
    canvas = layout.draw("co12t_conb_1", RULES, dict(TIE_SIZES))
    (high,) = boxes(canvas, "li1.pin", "HI")
    (low,) = boxes(canvas, "li1.pin", "LO")
    assert via_fits(high, 0.5 * SITE) and not via_fits(high, 1.5 * SITE)
    assert via_fits(low, 2.5 * SITE) and not via_fits(low, 1.5 * SITE)
    assert low[0] - high[2] >= layout.LI_SPACE


def test_tie_rows_at_table_heights():
    canvas = layout.draw("co12t_conb_1", RULES, dict(TIE_SIZES, wn=0.52, wp=0.84))
    devices = RULES["devices"]
    lower, upper = sorted(boxes(canvas, "diff.drawing"), key=lambda box: box[1])
    assert lower[1] == devices["nfet_bottom"]
    assert lower[3] == pytest.approx(devices["nfet_bottom"] + 0.52)
    assert upper[3] == devices["pfet_top"]
    assert upper[1] == pytest.approx(devices["pfet_top"] - 0.84)


def test_tie_fits_the_row():
    canvas = layout.draw("co12t_conb_1", RULES, dict(TIE_SIZES))
    devices = RULES["devices"]
    for layer, edge in (("diff.drawing", layout.EDGE_DIFF), ("poly.drawing", layout.EDGE_POLY),
                        ("li1.pin", layout.EDGE_LI)):
        for box in boxes(canvas, layer):
            assert edge <= box[0] + 1e-9 and box[2] <= canvas.width - edge + 1e-9, layer
    for box in boxes(canvas, "diff.drawing"):
        assert devices["nfet_bottom"] <= box[1] and box[3] <= devices["pfet_top"]


# With unequal devices the two pins carry different areas, so a gate joined to
# its own drain would show here: HI holds the nfet gate (0.15 x 0.52 um) and
# the pfet drain (0.265 x 0.84 um), LO the pfet gate and the nfet drain.
def test_tie_gates_joined_to_the_other_drain():
    canvas = layout.draw("co12t_conb_1", RULES, dict(TIE_SIZES, wn=0.52, wp=0.84))
    found = areas(canvas)
    assert found["HI"] == pytest.approx((0.078, 0.2226))
    assert found["LO"] == pytest.approx((0.126, 0.1378))
    for net in ("HI", "LO"):
        (contact,) = [box for box in boxes(canvas, "licon1.drawing", net)
                      if any(poly[0] <= box[0] and box[2] <= poly[2]
                             and poly[1] <= box[1] and box[3] <= poly[3]
                             for poly in boxes(canvas, "poly.drawing"))]
        (pin,) = boxes(canvas, "li1.pin", net)
        assert pin[0] <= contact[0] and contact[2] <= pin[2]


# A wider site moves the gate to 3 x 0.48 / 2 = 0.72 um, and the cell stays
# three sites wide.
def test_tie_follows_the_site():
    canvas = layout.draw("co12t_conb_1", changed("row", "site_width", 0.48),
                         dict(TIE_SIZES))
    assert canvas.sites == 3
    gates = {round((box[0] + box[2]) / 2, 3) for box in boxes(canvas, "poly.drawing")
             if round(box[2] - box[0], 3) == 0.15}
    assert gates == {0.72}
    (high,) = boxes(canvas, "li1.pin", "HI")
    assert via_fits(high, 0.24)


def test_tie_widest_nfet_fits_and_one_step_more_fails():
    widest = round(RULES["devices"]["nfet_top_limit"] - RULES["devices"]["nfet_bottom"], 3)
    layout.draw("co12t_conb_1", RULES, dict(TIE_SIZES, wn=widest))
    with pytest.raises(RuleError, match="do not fit"):
        layout.draw("co12t_conb_1", RULES, dict(TIE_SIZES, wn=round(widest + 0.005, 3)))


# With the widest nfet (1.33 um) the VGND strap ends at 1.54 + 0.08 = 1.62 um,
# so the HI contact sits at 1.62 + 0.25 + 0.085 = 1.955 um and its poly ends at
# 2.12 um. The LO poly must begin 0.21 um higher, at 2.33 um, which puts the LO
# contact at 2.495 um or higher. A pfet of 0.965 um (from 2.835 um) holds two
# contacts, its VPWR strap begins at 2.985 um, and the LO contact goes to
# 2.835 - 0.235 - 0.085 = 2.515 um. A pfet of 0.97 um holds three from
# 2.975 um, its strap begins at 2.81 um, and the LO contact can go no higher
# than 2.81 - 0.25 - 0.085 = 2.475 um.
def test_tie_gate_contacts_meet_between_wide_rows():
    widest = round(RULES["devices"]["nfet_top_limit"] - RULES["devices"]["nfet_bottom"], 3)
    canvas = layout.draw("co12t_conb_1", RULES, dict(TIE_SIZES, wn=widest, wp=0.965))
    centres = {net: sorted(round((box[1] + box[3]) / 2, 4)
                           for box in boxes(canvas, "licon1.drawing", net))
               for net in ("HI", "LO")}
    assert 1.955 in centres["HI"] and 2.515 in centres["LO"]
    with pytest.raises(RuleError, match="no room for both gate contacts"):
        layout.draw("co12t_conb_1", RULES, dict(TIE_SIZES, wn=widest, wp=0.97))


# A stack holds as many contacts as fit, also when they fill the diffusion
# exactly: 0.63, 0.97 and 1.31 um leave 0.51, 0.85 and 1.19 um, room for two,
# three and four contacts on the 0.34 um pitch, in either row.
@pytest.mark.parametrize("width, count", [
    (0.625, 1), (0.63, 2), (0.965, 2), (0.97, 3), (1.305, 3), (1.31, 4),
])
@pytest.mark.parametrize("row", ["nfet", "pfet"])
def test_contact_stack_fills_the_diffusion(width, count, row):
    devices = RULES["devices"]
    if row == "nfet":
        low, high = devices["nfet_bottom"], round(devices["nfet_bottom"] + width, 3)
    else:
        low, high = round(devices["pfet_top"] - width, 3), devices["pfet_top"]
    centres = layout.contact_stack(low, high, layout.LICON_DIFF_END)
    assert len(centres) == count
    assert centres[0] - layout.LICON / 2 >= low + layout.LICON_DIFF_END - 1e-9
    assert centres[-1] + layout.LICON / 2 <= high - layout.LICON_DIFF_END + 1e-9


@pytest.mark.parametrize("key, value, message", [
    ("wn", 0.355, "below"),
    ("lp", 0.152, "off the"),
    ("nfp", 2, "one finger per device"),
])
def test_tie_bad_sizes_fail(key, value, message):
    with pytest.raises(RuleError, match=message):
        layout.draw("co12t_conb_1", RULES, dict(TIE_SIZES, **{key: value}))


def test_tie_missing_size_names_the_cell():
    sizes = dict(TIE_SIZES)
    del sizes["ln"]
    with pytest.raises(RuleError, match="co12t_conb_1: sizes.toml has no value for ln"):
        layout.draw("co12t_conb_1", RULES, sizes)


# ------------------------------------------------------------------------------
# Rule table
# ------------------------------------------------------------------------------

def changed(section, key, value):
    rules = copy.deepcopy(RULES)
    rules[section][key] = value
    if (section, key) == ("row", "site_width"):
        rules["tracks"]["li1"].update(x_offset=value / 2, x_pitch=value)
    if (section, key) == ("row", "track_pitch"):
        rules["tracks"]["met1"].update(y_offset=value / 2, y_pitch=value)
    return rules


def test_tap_diffusion_follows_the_table():
    canvas = layout.draw("co12t_tap_1", changed("taps", "diffusion_top", 1.22))
    spans = sorted((box[1], box[3]) for box in boxes(canvas, "tap.drawing"))
    assert spans == [(0.32, 1.22), (2.86, 3.76)]
    assert len(boxes(canvas, "licon1.drawing", "VGND")) == 2


# Gates sit on site centres, so a wider site moves the inverter's gate from
# 0.69 um to 3 x 0.48 / 2 = 0.72 um.
@pytest.mark.parametrize("site, gate", [(0.46, 0.69), (0.48, 0.72)])
def test_inverter_gate_follows_the_site(site, gate):
    canvas = layout.draw("co12t_inv_1", changed("row", "site_width", site), dict(SIZES))
    columns = [box for box in boxes(canvas, "poly.drawing") if round(box[2] - box[0], 3) == 0.15]
    assert {round((box[0] + box[2]) / 2, 3) for box in columns} == {gate}
    assert canvas.width == pytest.approx(3 * site)


# At a 0.36 um pitch the met1 tracks lie at 0.18 + 0.36 k um, and the room
# runs from 0.845 um to 3.80 - 0.565 - 6 x 0.36 = 1.075 um, so the first track
# takes 0.90 um. A runs on the second track at 1.26 um and B on the fifth.
def test_channel_tracks_follow_the_table():
    rules = changed("row", "track_pitch", 0.36)
    canvas = layout.draw("co12t_xor2_1", rules, dict(XOR_SIZES))
    pins = {port: boxes(canvas, "li1.pin", port)[0] for port in ("A", "B")}
    assert (pins["A"][1] + pins["A"][3]) / 2 == pytest.approx(1.26)
    assert (pins["B"][1] + pins["B"][3]) / 2 == pytest.approx(1.26 + 3 * 0.36)


def test_unused_keys_are_gone():
    assert "gate_pitch" not in RULES["devices"]
    assert "contact_pitch" not in RULES["rails"]


# ------------------------------------------------------------------------------
# Channel cells
# ------------------------------------------------------------------------------

CHANNEL = sorted(layout.PLANS)
XOR_SIZES = {"wn": 0.52, "ln": 0.15, "wp": 0.84, "lp": 0.15,
             "wn_inv": 0.42, "ln_inv": 0.15, "wp_inv": 0.42, "lp_inv": 0.15}
CMP_SIZES = dict(XOR_SIZES, wn_gt=0.52, ln_gt=0.15, wp_gt=0.84, lp_gt=0.15)
BLOCKS = [("co12t_xor2_1", "_inv"), ("co12t_xor2_1", ""),
          ("co12t_xnor2_1", "_inv"), ("co12t_xnor2_1", ""),
          ("co12t_cmp1_1", "_inv"), ("co12t_cmp1_1", ""), ("co12t_cmp1_1", "_gt")]
PITCH = RULES["row"]["track_pitch"]


def inside(inner, outer):
    return (outer[0] <= inner[0] + 1e-9 and inner[2] <= outer[2] + 1e-9
            and outer[1] <= inner[1] + 1e-9 and inner[3] <= outer[3] + 1e-9)


def gate_contacts(canvas):
    polys = boxes(canvas, "poly.drawing")
    return [box for box in boxes(canvas, "licon1.drawing")
            if any(inside(box, poly) for poly in polys)]


def device_rows(canvas):
    devices = RULES["devices"]
    diffusion = boxes(canvas, "diff.drawing")
    nfets = [box for box in diffusion if box[1] == devices["nfet_bottom"]]
    pfets = [box for box in diffusion if box[3] == devices["pfet_top"]]
    assert nfets and pfets and len(nfets) + len(pfets) == len(diffusion)
    return nfets, pfets


def channel_lines(canvas):
    """Heights of the li1 lines between the rails."""
    return sorted({round((box[1] + box[3]) / 2, 6) for box in boxes(canvas, "li1.drawing")
                   if round(box[3] - box[1], 6) == layout.LI_WIDTH
                   and 0 < box[1] and box[3] < HEIGHT})


def centre_y(box):
    return (box[1] + box[3]) / 2


def with_plan(monkeypatch, name, change):
    plan = copy.deepcopy(layout.PLANS[name])
    change(plan)
    monkeypatch.setitem(layout.PLANS, name, plan)


@pytest.mark.parametrize("name, sites", [
    ("co12t_xor2_1", 8), ("co12t_xnor2_1", 8), ("co12t_cmp1_1", 12),
])
def test_channel_cell_width(name, sites):
    default = layout.load_sizes(name, ROOT / "cells" / name / "default.toml")
    assert layout.draw(name, RULES, default).sites == sites


@pytest.mark.parametrize("name", CHANNEL)
def test_signal_pins_hold_a_via_on_a_site_centre(name):
    canvas = layout.draw(name, RULES)
    half = layout.MCON / 2
    for port in CELLS[name].signals:
        pins = boxes(canvas, "li1.pin", port)
        assert len(pins) == 1, port
        left, _, right, _ = pins[0]
        centres = [(site + 0.5) * SITE for site in range(canvas.sites)]
        assert any(left <= centre - half + 1e-9 and centre + half <= right + 1e-9
                   for centre in centres), port


def test_met1_wire_of_a_test_cell_is_obstruction():
    canvas = layout.draw("co12t_inv_1", RULES, dict(SIZES))
    wire = canvas.box("met1.drawing", 0.14, 1.2, 0.54, 1.5, "A")
    text = lef.macro_text(canvas, CELLS["co12t_inv_1"])
    obstruction = text.split("  OBS\n")[1]
    assert "LAYER met1 ;" in obstruction
    assert lef.rect(wire) in obstruction
    half = RULES["rails"]["metal_width"] / 2
    assert lef.rect((0, -half, canvas.width, half)) not in obstruction


# With a 0.52 um nfet the first track may lie from 0.28 + 0.06 + 0.17 + 0.335 =
# 0.845 um, so it takes the met1 track at 0.85 um, and the fifth track at
# 2.21 um keeps its poly contact 0.235 um from the pfet diffusion:
# 2.21 + 0.085 + 0.235 = 2.53 um, a pfet of 1.27 um. At 1.275 um the first
# track may lie only at 0.845 um, where no met1 track runs.
def test_widest_pfet_of_the_channel_fits_and_one_step_more_fails():
    canvas = layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wp=1.27))
    assert channel_lines(canvas)[0] == 0.85
    with pytest.raises(RuleError, match="do not fit"):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wp=1.275))


# With a 0.84 um pfet the first track may lie up to 3.80 - 0.565 - 6 x 0.34 =
# 1.195 um, so it can take the met1 track at 1.19 um. The second track keeps
# its poly contact 0.19 um above the nfet diffusion: 1.19 + 0.34 - 0.085 - 0.19
# = 1.255 um, an nfet of 0.975 um. At 0.98 um the first track may lie only at
# 1.195 um.
def test_widest_nfet_of_the_channel_fits_and_one_step_more_fails():
    canvas = layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wn=0.975))
    assert channel_lines(canvas)[0] == 1.19
    with pytest.raises(RuleError, match="do not fit"):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wn=0.98))


# The other blocks are at 0.42 um and one block is widened to the widest nfet
# or pfet of the channel, so the room must clear every block and not only the
# first one. The figures are those of the two tests above.
@pytest.mark.parametrize("name, suffix", BLOCKS)
def test_widest_nfet_of_each_block_sets_the_channel(name, suffix):
    sizes = dict(CMP_SIZES, wn=0.42, wn_inv=0.42, wn_gt=0.42)
    sizes["wn" + suffix] = 0.975
    canvas = layout.draw(name, RULES, sizes)
    nfets, _ = device_rows(canvas)
    assert max(box[3] for box in nfets) == pytest.approx(1.255)
    contacts = gate_contacts(canvas)
    assert contacts
    for contact in contacts:
        for nfet in nfets:
            assert contact[1] - nfet[3] >= layout.LICON_POLY_DIFF_SPACE - 1e-9
    with pytest.raises(RuleError, match="do not fit"):
        layout.draw(name, RULES, dict(sizes, **{"wn" + suffix: 0.98}))


@pytest.mark.parametrize("name, suffix", BLOCKS)
def test_widest_pfet_of_each_block_sets_the_channel(name, suffix):
    sizes = dict(CMP_SIZES, wp=0.42, wp_inv=0.42, wp_gt=0.42)
    sizes["wp" + suffix] = 1.27
    canvas = layout.draw(name, RULES, sizes)
    _, pfets = device_rows(canvas)
    assert min(box[1] for box in pfets) == pytest.approx(2.53)
    contacts = gate_contacts(canvas)
    assert contacts
    for contact in contacts:
        for pfet in pfets:
            assert pfet[1] - contact[3] >= layout.LICON_POLY_PDIFF_SPACE - 1e-9
    with pytest.raises(RuleError, match="do not fit"):
        layout.draw(name, RULES, dict(sizes, **{"wp" + suffix: 1.275}))


# The first track can take 0.85 um while the nfets stay within 0.635 um, and
# 1.19 um while the pfets stay within 0.93 um (3.80 - 0.93 = 2.87 um, and
# 2.87 - 0.32 - 4 x 0.34 = 1.19 um). A 0.64 um nfet starts the room at
# 0.92 + 0.275 - 0.34 = 0.855 um, so it draws only beside pfets within 0.93 um.
@pytest.mark.parametrize("wn, wp, first", [
    (0.635, 1.27, 0.85), (0.64, 1.27, None), (0.64, 0.93, 1.19), (0.64, 0.935, None),
    (0.975, 0.93, 1.19),
])
def test_first_track_at_the_ends_of_the_box(wn, wp, first):
    sizes = dict(XOR_SIZES, wn=wn, wp=wp)
    if first is None:
        with pytest.raises(RuleError, match="do not fit"):
            layout.draw("co12t_xor2_1", RULES, sizes)
        return
    assert channel_lines(layout.draw("co12t_xor2_1", RULES, sizes))[0] == first


# With the default sizes the first track may lie from 0.845 um to 1.195 um,
# and the met1 tracks at 0.85 and 1.19 um lie equally far from the middle of
# that room (1.02 um), so the lower is taken. A 0.635 um nfet lifts the floor to
# 0.85 um and the middle to 1.0225 um, where 1.19 um is nearer. A 0.93 um pfet
# lowers the ceiling to 1.19 um and the middle to 1.0175 um, where 0.85 um is
# nearer.
@pytest.mark.parametrize("change, first", [
    ({}, 0.85), ({"wn": 0.635}, 1.19), ({"wp": 0.93}, 0.85),
])
def test_tracks_are_centred_in_the_room_left(change, first):
    canvas = layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, **change))
    pins = {port: boxes(canvas, "li1.pin", port)[0] for port in ("A", "B", "X")}
    assert centre_y(pins["A"]) == pytest.approx(first + PITCH)
    assert centre_y(pins["B"]) == pytest.approx(first + 4 * PITCH)
    assert centre_y(pins["X"]) == pytest.approx(first + 5 * PITCH)


# Columns with a contact between them sit L + 2 x 0.055 + 0.17 um apart, so
# neighbouring columns (A and B of the inverter block, B and A of the core) are
# 0.43 um apart at L 0.15 um and 0.53 um apart once either the pfets or the
# nfets of their block are 0.25 um long.
@pytest.mark.parametrize("key, length, pitch", [
    ("lp", 0.15, 0.43), ("lp", 0.25, 0.53), ("ln", 0.25, 0.53),
    ("lp_inv", 0.25, 0.53), ("ln_inv", 0.25, 0.53),
])
def test_longer_gates_widen_the_pitch(key, length, pitch):
    canvas = layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, **{key: length}))
    columns = {net: sorted((box[0] + box[2]) / 2 for box in boxes(canvas, "licon1.drawing", net))
               for net in ("A", "B")}
    if key.endswith("_inv"):
        spacing = columns["B"][0] - columns["A"][0]
    else:
        spacing = columns["A"][1] - columns["B"][1]
    assert spacing == pytest.approx(pitch)


# A strap contact's li1 end, the li1 space and half a line lie between the
# contact and the track beyond it, 0.335 um in all. Each rule 0.01 um wider
# raises the floor of the room to 0.855 um and lowers its ceiling to
# 3.80 - 0.06 - 0.17 - 0.345 - 6 x 0.34 = 1.185 um, between the met1 tracks at
# 0.85 and 1.19 um, so the default sizing no longer draws.
@pytest.mark.parametrize("rule, value", [
    ("LI_END", 0.09), ("LI_SPACE", 0.18), ("LI_WIDTH", 0.19),
])
def test_channel_contact_space_follows_the_kit_rules(rule, value, monkeypatch):
    assert layout.channel_contact_space() == pytest.approx(0.335)
    layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES))
    monkeypatch.setattr(layout, rule, value)
    assert layout.channel_contact_space() == pytest.approx(0.345)
    with pytest.raises(RuleError, match="must start between 0.855 and 1.185 um "
                                        "and no met1 track lies there"):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES))


# The plan of co12t_xor2_1 moved to run p on an eighth track. The room then
# ends at 3.80 - 0.565 - 7 x 0.34 = 0.855 um, so the first track takes 0.85 um
# and p runs at 0.85 + 7 x 0.34 = 3.23 um. The nfet may reach
# 0.85 + 0.34 - 0.085 - 0.19 = 0.915 um, a width of 0.635 um, where seven
# tracks allow 0.975 um.
def test_track_count_follows_the_plan(monkeypatch):
    def move_p(plan):
        plan.lines = [(net, 8 if net == "p" else track, references)
                      for net, track, references in plan.lines]

    with_plan(monkeypatch, "co12t_xor2_1", move_p)
    canvas = layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES))
    (x_pin,) = boxes(canvas, "li1.pin", "X")
    assert centre_y(x_pin) == pytest.approx(0.85 + 5 * PITCH)
    lines = [box for box in boxes(canvas, "li1.drawing", "p")
             if round(box[3] - box[1], 3) == layout.LI_WIDTH]
    assert [centre_y(box) for box in lines] == [pytest.approx(3.23)]
    layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wn=0.635))
    with pytest.raises(RuleError, match="channel of 8 tracks must start between "
                                        "0.855 and 0.855 um"):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wn=0.64))
    with pytest.raises(RuleError, match="the channel needs 8 tracks"):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wn=0.645))


# The track count is the highest track of the plan, and the room is bounded by
# its lowest and highest gate tracks, whatever order the plan lists them in.
@pytest.mark.parametrize("gate_tracks, lines", [
    ({"An": 2, "A": 3, "Bn": 4, "B": 5}, [("m", 1, []), ("p", 6, [])]),
    ({"B": 5, "Bn": 4, "A": 3, "An": 2}, [("p", 6, []), ("m", 1, [])]),
])
def test_plan_tracks_in_either_order(gate_tracks, lines):
    plan = layout.Plan(blocks=[], gate_tracks=gate_tracks, lines=lines)
    assert layout.plan_tracks("co12t_xor2_1", plan) == (6, 2, 5)


def test_missing_core_size_names_the_cell():
    sizes = dict(XOR_SIZES)
    del sizes["wp_inv"]
    with pytest.raises(RuleError, match="co12t_xor2_1: sizes.toml has no value for wp_inv"):
        layout.draw("co12t_xor2_1", RULES, sizes)


# Positions of co12t_xor2_1: 0 to 2 in the inverter block (An, VGND, Bn below,
# An, VPWR, Bn above), 3 to 7 in the core (m, VGND, m, X, m below, X, p, VPWR,
# p, X above).
@pytest.mark.parametrize("change, message", [
    (lambda plan: plan.lines.append(("X", 1, ["L3"])), "line X picks up a lower strap of m"),
    (lambda plan: plan.lines.append(("q", 1, ["L5"])), "line q picks up a lower strap of m"),
    (lambda plan: plan.lines.append(("p", 7, ["U0"])), "line p picks up a upper strap of An"),
    (lambda plan: plan.lines.append(("m", 1, ["M3"])), "line m names no strap with 'M3'"),
    (lambda plan: plan.lines.append(("m", 1, ["L8"])), "line m names no strap with 'L8'"),
    (lambda plan: plan.lines.append(("m", 1, ["L"])), "line m names no strap with 'L'"),
    (lambda plan: plan.jumpers.append(("X", "lower", [3])), "jumper X lands on a strap of m"),
    (lambda plan: plan.verticals.append(("An", 5, [3])), "vertical An at position 5 joins nothing"),
    (lambda plan: plan.gate_tracks.pop("Bn"), "gate Bn has no track"),
    (lambda plan: plan.blocks[1].gates.pop(), "block 2 needs 4 positions per row"),
    (lambda plan: plan.blocks[0].gates.pop(), "block 1 needs 2 positions per row"),
    (lambda plan: plan.gate_tracks.update(An=0), "track 0 is not a track number"),
    (lambda plan: plan.lines.append(("m", "1", ["L3"])), "track '1' is not a track number"),
    (lambda plan: plan.gate_tracks.clear(), "no gate tracks"),
])
def test_broken_plans_fail(change, message, monkeypatch):
    with_plan(monkeypatch, "co12t_xor2_1", change)
    with pytest.raises(RuleError, match=message):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES))


# The lower X strap at position 6 lies under m, which runs on track 1 from
# position 3 to position 7.
def test_lines_sharing_a_track_fail(monkeypatch):
    with_plan(monkeypatch, "co12t_xor2_1", lambda plan: plan.lines.append(("X", 1, ["L6"])))
    with pytest.raises(RuleError, match="lines (m and X|X and m) overlap on track 1"):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES))


# A vertical may land only where its net holds a line, a gate line (An on
# track 3) or a strap line (X on track 6). Track 4 holds Bn and track 1 holds m.
@pytest.mark.parametrize("vertical, message", [
    (("An", 0, [3, 4]), "vertical An lands on track 4, which holds no line of An"),
    (("X", 6, [1]), "vertical X lands on track 1, which holds no line of X"),
])
def test_vertical_landing_without_a_line_fails(vertical, message, monkeypatch):
    with_plan(monkeypatch, "co12t_xor2_1", lambda plan: plan.verticals.append(vertical))
    with pytest.raises(RuleError, match=message):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES))


# EQ and GT of co12t_cmp1_1 share the output track, one after the other.
def test_lines_share_a_track_one_after_the_other():
    canvas = layout.draw("co12t_cmp1_1", RULES)
    (equal,) = boxes(canvas, "li1.pin", "EQ")
    (greater,) = boxes(canvas, "li1.pin", "GT")
    assert centre_y(equal) == centre_y(greater)
    assert greater[0] - equal[2] >= layout.LI_SPACE - 1e-9


# In the core of co12t_xor2_1 the columns An, B, A and Bn stand 0.43 um apart,
# within 0.27 + 0.21 = 0.48 um, so their pads need tracks two apart.
def test_pads_one_track_apart_fail(monkeypatch):
    with_plan(monkeypatch, "co12t_xor2_1", lambda plan: plan.gate_tracks.update(
        {"A": 2, "An": 3, "B": 4, "Bn": 5}))
    with pytest.raises(RuleError, match="the pads of An and B on neighbouring columns "
                                        "need tracks two apart"):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES))


@pytest.mark.parametrize("tracks, spacing, refused", [
    ((2, 3), 0.475, True), ((3, 2), 0.475, True), ((2, 2), 0.475, True),
    ((2, 4), 0.475, False), ((4, 2), 0.475, False), ((2, 3), 0.48, False),
    ((3, 2), 0.48, False),
])
def test_check_pads(tracks, spacing, refused):
    assert layout.PAD_WIDTH + layout.POLY_SPACE == pytest.approx(0.48)
    plan = layout.Plan(blocks=[], gate_tracks={"A": tracks[0], "B": tracks[1]})
    columns = [layout.Column(1.0, "A", None, None),
               layout.Column(round(1.0 + spacing, 3), "B", None, None)]
    if refused:
        with pytest.raises(RuleError, match="the pads of A and B"):
            layout.check_pads("co12t_xor2_1", plan, columns)
    else:
        layout.check_pads("co12t_xor2_1", plan, columns)


# A column whose gate has no track cannot be judged, wherever it stands.
@pytest.mark.parametrize("spacing", [0.475, 2.0])
@pytest.mark.parametrize("gates", [("A", "C"), ("C", "A")])
def test_check_pads_without_a_track_fails(spacing, gates):
    plan = layout.Plan(blocks=[], gate_tracks={"A": 2})
    columns = [layout.Column(1.0, gates[0], None, None),
               layout.Column(round(1.0 + spacing, 3), gates[1], None, None)]
    with pytest.raises(RuleError, match="gate C has no track"):
        layout.check_pads("co12t_xor2_1", plan, columns)


# ------------------------------------------------------------------------------
# Met1 tracks and pin access
# ------------------------------------------------------------------------------

SIZED = ["co12t_inv_1", "co12t_xor2_1", "co12t_xnor2_1", "co12t_cmp1_1"]
GRID = RULES["grid"]
SEED = 23


@pytest.fixture
def table_once(monkeypatch):
    # draw reads the cell table from disk twice a call, a fifth of its time,
    # so the tests that draw hundreds of sizings read it once.
    monkeypatch.setattr(layout, "load_cells", lambda: CELLS)


def range_box(name):
    """{size name: [least, greatest]} of a cell's ranges."""
    return {key: entry[:2] for key, entry in
            read_toml(ROOT / "cells" / name / "sizes.toml")["range"].items()}


def corners(box):
    keys = list(box)
    for ends in itertools.product(*(sorted(set(box[key])) for key in keys)):
        yield dict(zip(keys, ends))


def samples(box, count, seed):
    generator = random.Random(seed)
    for _ in range(count):
        sizes = {}
        for key, (low, high) in box.items():
            if isinstance(low, int):
                sizes[key] = generator.randint(low, high)
            else:
                step = generator.randint(round(low / GRID), round(high / GRID))
                sizes[key] = round(step * GRID, 3)
        yield sizes


def on_met1_track(y):
    step = (y - PITCH / 2) / PITCH
    return abs(step - round(step)) < 1e-6


def named(sizes):
    return ", ".join(f"{key} = {value}" for key, value in sizes.items())


@pytest.mark.parametrize("name", CHANNEL)
def test_channel_lines_lie_on_met1_tracks(name, table_once):
    sizings = [layout.load_sizes(name)] + list(samples(range_box(name), 10, SEED))
    for sizes in sizings:
        canvas = layout.draw(name, RULES, sizes)
        heights = channel_lines(canvas)
        assert len(heights) == 7, sizes
        assert heights == pytest.approx([heights[0] + index * PITCH for index in range(7)])
        assert on_met1_track(heights[0]), sizes
        for contact in gate_contacts(canvas):
            assert round(centre_y(contact), 6) in heights, sizes


@pytest.mark.parametrize("name", [name for name in DRAWN if CELLS[name].signals])
def test_every_signal_pin_holds_two_access_points(name):
    canvas = layout.draw(name, RULES)
    metal = boxes(canvas, "met1.drawing")
    for port in CELLS[name].signals:
        points = access_points(boxes(canvas, "li1.pin", port), metal, canvas.width,
                               canvas.height, RULES)
        assert len(points) >= 2, port


# The p vertical at position 4 (x 2.10 um) runs down to track 7 at 2.89 um,
# and its met1 from 2.775 um comes within 0.095 um of the landing at
# (2.07, 2.55) um, the point X holds at the default plan. The line stretches
# left over 1.61 um, whose landing keeps 0.155 um from the Bn vertical, and
# right over 3.45 um.
def test_pin_line_stretches_past_a_blocked_site_centre(monkeypatch):
    with_plan(monkeypatch, "co12t_xor2_1", lambda plan: plan.verticals.append(("p", 4, [7])))
    canvas = layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES))
    (pin,) = boxes(canvas, "li1.pin", "X")
    assert pin == (1.525, 2.465, 3.535, 2.635)
    assert layout.pin_points(canvas, "X") == [(1.61, 2.55), (3.45, 2.55)]


# At the hand-sized default a second GT vertical at position 9 (x 4.355 um)
# covers the site centre at 4.37 um, and 4.83 and 5.29 um lie beside or under
# the vertical at position 11. The line stretches left over 3.91 um, whose
# landing keeps exactly 0.14 um from the new vertical, but not over 3.45 um,
# where it would run into EQ on the same track. GT holds one access point, so
# the cell is refused although the plan joins every strap.
def test_pin_held_to_one_access_point_is_refused(monkeypatch):
    with_plan(monkeypatch, "co12t_cmp1_1", lambda plan: plan.verticals.append(("GT", 9, [6])))
    sizes = layout.load_sizes("co12t_cmp1_1", ROOT / "cells" / "co12t_cmp1_1" / "default.toml")
    with pytest.raises(RuleError) as caught:
        layout.draw("co12t_cmp1_1", RULES, sizes)
    assert str(caught.value) == (f"co12t_cmp1_1: pin GT holds 1 access point on the met1 "
                                 f"tracks, 2 are needed (sizes {named(sizes)})")


# ------------------------------------------------------------------------------
# Range boxes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, count", [
    ("co12t_inv_1", 16), ("co12t_xor2_1", 256), ("co12t_xnor2_1", 256),
])
def test_every_corner_of_the_range_box_draws(name, count, table_once):
    sizings = list(corners(range_box(name)))
    assert len(sizings) == count
    for sizes in sizings:
        layout.draw(name, RULES, sizes)


def test_sampled_corners_of_the_comparator_box_draw(table_once):
    sizings = list(corners(range_box("co12t_cmp1_1")))
    assert len(sizings) == 4096
    for sizes in random.Random(SEED).sample(sizings, 32):
        layout.draw("co12t_cmp1_1", RULES, sizes)


def past_the_box():
    """One grid step past each end of each range that the generator sets.

    The lengths end one step short of max_length, where the next length bin of
    the models begins, and the generator draws longer gates, so only their
    lower ends are held here.
    """
    cases = []
    for name in SIZED:
        for key, (low, high) in range_box(name).items():
            step = 1 if isinstance(low, int) else GRID
            cases.append((name, key, round(low - step, 3)))
            if not key.startswith("l"):
                cases.append((name, key, round(high + step, 3)))
    return cases


@pytest.mark.parametrize("name, key, value", past_the_box())
def test_one_step_past_the_box_is_refused(name, key, value, table_once):
    box = dict(range_box(name), **{key: [value, value]})
    for sizes in corners(box):
        try:
            layout.draw(name, RULES, sizes)
        except RuleError as error:
            assert str(error).startswith(f"{name}: ")
            assert str(error).endswith(f" (sizes {named(sizes)})")
            return
    pytest.fail(f"{name}: every corner with {key} = {value} draws")


# At 1.275 um the pfet begins at 2.525 um, so the first track may lie no
# higher than 2.525 - 0.085 - 0.235 - 4 x 0.34 = 0.845 um.
def test_refusal_names_the_cell_and_its_sizes():
    sizes = dict(XOR_SIZES, wp=1.275)
    with pytest.raises(RuleError) as caught:
        layout.draw("co12t_xor2_1", RULES, sizes)
    assert str(caught.value) == (
        "co12t_xor2_1: devices do not fit the row, the channel of 7 tracks must start "
        "between 0.845 and 0.845 um and no met1 track lies there (sizes wn = 0.52, "
        "ln = 0.15, wp = 1.275, lp = 0.15, wn_inv = 0.42, ln_inv = 0.15, wp_inv = 0.42, "
        "lp_inv = 0.15)")


# ------------------------------------------------------------------------------
# Gate lengths an odd number of grid steps long
# ------------------------------------------------------------------------------

def gate_widths(canvas):
    """Widths of the poly over each diffusion box, as drawn."""
    widths = []
    for gate in boxes(canvas, "poly.drawing"):
        for diff in boxes(canvas, "diff.drawing"):
            if gate[0] > diff[0] and gate[2] < diff[2] and gate[1] < diff[1] \
                    and gate[3] > diff[3]:
                widths.append(round(gate[2] - gate[0], 4))
    return widths


# A centred gate of 0.155 um would snap to 0.15 or 0.16 um, and LVS then
# finds the layout's length different from the schematic's.
@pytest.mark.parametrize("cell, sizes, expected", [
    ("co12t_inv_1", {"ln": 0.155, "lp": 0.175}, {0.155, 0.175}),
    ("co12t_conb_1", {"ln": 0.165, "lp": 0.185}, {0.165, 0.185}),
    ("co12t_xor2_1", {"ln": 0.155, "lp": 0.165, "ln_inv": 0.175, "lp_inv": 0.18},
     {0.155, 0.165, 0.175, 0.18}),
    ("co12t_cmp1_1", {"ln_gt": 0.165, "lp_gt": 0.155, "ln": 0.16, "lp": 0.195},
     {0.15, 0.155, 0.16, 0.165, 0.195}),
])
def test_gates_are_drawn_at_their_length(cell, sizes, expected):
    table = dict(layout.load_sizes(cell), **sizes)
    assert set(gate_widths(layout.draw(cell, RULES, table))) == expected


def test_gate_span_keeps_the_length():
    assert layout.gate_span(0.23, 0.155) == (0.15, 0.305)
    assert layout.gate_span(0.2175, 0.155) == (0.14, 0.295)
    assert layout.gate_span(0.23, 0.15) == (0.155, 0.305)


# ------------------------------------------------------------------------------
# Test bug
# ------------------------------------------------------------------------------

# The copy with the deliberate bug of signoff/cotune.toml draws A on the line
# of B and B on the line of A, so a patch whose context has moved shows here
# before sign-off runs it.
def test_layout_fault_swaps_the_comparator_inputs(tmp_path):
    root = patched_copy(tmp_path, "cmp1_layout_swap.patch")
    table = ROOT / "cells" / "co12t_cmp1_1" / "sizes.toml"
    code = ("from cotune import layout\n"
            f"sizes = layout.load_sizes('co12t_cmp1_1', {str(table)!r})\n"
            "canvas = layout.draw('co12t_cmp1_1', sizes=sizes)\n"
            "for shape in canvas.shapes:\n"
            "    if shape.layer == 'li1.pin' and shape.net in ('A', 'B'):\n"
            "        print(shape.net, *shape.box)\n")
    done = run_python(root, code)
    assert done.returncode == 0, done.stderr
    drawn = {}
    for line in done.stdout.splitlines():
        net, *box = line.split()
        drawn[net] = tuple(float(value) for value in box)
    canvas = layout.draw("co12t_cmp1_1", RULES)
    assert drawn == {"A": boxes(canvas, "li1.pin", "B")[0], "B": boxes(canvas, "li1.pin", "A")[0]}
