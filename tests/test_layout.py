# ------------------------------------------------------------------------------
# test_layout.py : row template, grid and pins of drawn cells
# ------------------------------------------------------------------------------

import gdstk
import pytest

from cotune import layout, lef, rules
from cotune.antenna import areas
from cotune.rules import RULES_PATH, RuleError, load_cells, load_rules, on_grid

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


# The nfet (0.40 to 0.92 um) holds one contact at 0.66 um, and the pfet (2.68
# to 3.68 um) three on a 0.34 um pitch from 2.84 um. A keeps 0.08 + 0.17 um of
# li1 clear of the source straps: 0.745 + 0.25 = 0.995 um up to
# 2.755 - 0.25 = 2.505 um. Y runs from the drain contacts at 0.92 um
# (0.835 um) to the site centre at 1.15 um (1.235 um), and from
# 0.575 - 0.08 = 0.495 um to 3.605 + 0.08 = 3.685 um.
def test_inverter_pin_boxes():
    canvas = layout.draw("co12t_inv_1", RULES, dict(SIZES))
    (a_pin,) = boxes(canvas, "li1.pin", "A")
    (y_pin,) = boxes(canvas, "li1.pin", "Y")
    assert a_pin == (0.135, 0.995, 0.325, 2.505)
    assert y_pin == (0.835, 0.495, 1.235, 3.685)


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


def test_widest_nfet_fits_and_one_step_more_fails():
    widest = round(RULES["devices"]["nfet_top_limit"] - RULES["devices"]["nfet_bottom"], 3)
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


# With the widest nfet the HI contact sits at 1.885 um, and its poly ends at
# 2.05 um. The LO poly must begin 0.21 um higher, at 2.26 um, so the LO contact
# sits at 2.425 um and the pfet, 0.32 um above it, may be 0.935 um wide.
def test_tie_gate_contacts_meet_between_wide_rows():
    widest = round(RULES["devices"]["nfet_top_limit"] - RULES["devices"]["nfet_bottom"], 3)
    layout.draw("co12t_conb_1", RULES, dict(TIE_SIZES, wn=widest, wp=0.935))
    with pytest.raises(RuleError, match="no room for both gate contacts"):
        layout.draw("co12t_conb_1", RULES, dict(TIE_SIZES, wn=widest, wp=0.94))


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
    import copy
    rules = copy.deepcopy(RULES)
    rules[section][key] = value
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


def test_channel_tracks_follow_the_table():
    import copy
    rules = copy.deepcopy(RULES)
    rules["row"]["track_pitch"] = 0.36
    canvas = layout.draw("co12t_xor2_1", rules, dict(XOR_SIZES))
    pins = {port: boxes(canvas, "li1.pin", port)[0] for port in ("A", "B")}
    assert (pins["B"][1] + pins["B"][3]) / 2 - (pins["A"][1] + pins["A"][3]) / 2 \
        == pytest.approx(2 * 0.36)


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
LATER_BLOCKS = [("co12t_xor2_1", "_inv"), ("co12t_xnor2_1", "_inv"),
                ("co12t_cmp1_1", "_gt"), ("co12t_cmp1_1", "_inv")]


def inside(inner, outer):
    return (outer[0] <= inner[0] + 1e-9 and inner[2] <= outer[2] + 1e-9
            and outer[1] <= inner[1] + 1e-9 and inner[3] <= outer[3] + 1e-9)


def crosses(first, second):
    return (first[0] < second[2] and second[0] < first[2]
            and first[1] < second[3] and second[1] < first[3])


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


@pytest.mark.parametrize("name, sites", [
    ("co12t_xor2_1", 8), ("co12t_xnor2_1", 8), ("co12t_cmp1_1", 12),
])
def test_channel_cell_width(name, sites):
    assert layout.draw(name, RULES).sites == sites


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


# The track band of co12t_xor2_1 with a 0.52 um nfet starts at 0.965 um (one
# contact below the first track), and the fifth track must keep a poly contact
# 0.235 um from the pfet diffusion: 0.965 + 4 x 0.34 + 0.085 + 0.235 = 2.645 um,
# so the pfet may reach down to 2.645 um, which is a width of 1.035 um.
def test_widest_pfet_of_the_channel_fits_and_one_step_more_fails():
    layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wp=1.035))
    with pytest.raises(RuleError, match="do not fit"):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wp=1.04))


# With a 0.84 um pfet the last track may sit at most at 2.84 - 0.32 - 0.34 =
# 2.18 um, so the first at 1.16 um. The second track keeps its poly contact
# 0.19 um above the nfet diffusion: 1.16 + 0.34 - 0.085 - 0.19 = 1.225 um, an
# nfet of 0.825 um.
def test_widest_nfet_of_the_channel_fits_and_one_step_more_fails():
    layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wn=0.825))
    with pytest.raises(RuleError, match="do not fit"):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wn=0.83))


# The core devices are at the minimum and one later block is widened to the
# widest nfet or pfet of the channel, so the track band must clear that block
# and not only the first one.
@pytest.mark.parametrize("name, suffix", LATER_BLOCKS)
def test_widest_nfet_of_a_later_block_sets_the_channel(name, suffix):
    sizes = dict(CMP_SIZES, wn=0.42, wn_inv=0.42, wn_gt=0.42)
    sizes["wn" + suffix] = 0.825
    canvas = layout.draw(name, RULES, sizes)
    nfets, _ = device_rows(canvas)
    assert max(box[3] for box in nfets) == pytest.approx(1.225)
    contacts = gate_contacts(canvas)
    assert contacts
    for contact in contacts:
        for nfet in nfets:
            assert contact[1] - nfet[3] >= layout.LICON_POLY_DIFF_SPACE - 1e-9
    with pytest.raises(RuleError, match="do not fit"):
        layout.draw(name, RULES, dict(sizes, **{"wn" + suffix: 0.83}))


@pytest.mark.parametrize("name, suffix", LATER_BLOCKS)
def test_widest_pfet_of_a_later_block_sets_the_channel(name, suffix):
    sizes = dict(CMP_SIZES, wp=0.42, wp_inv=0.42, wp_gt=0.42)
    sizes["wp" + suffix] = 1.035
    canvas = layout.draw(name, RULES, sizes)
    _, pfets = device_rows(canvas)
    assert min(box[1] for box in pfets) == pytest.approx(2.645)
    contacts = gate_contacts(canvas)
    assert contacts
    for contact in contacts:
        for pfet in pfets:
            assert pfet[1] - contact[3] >= layout.LICON_POLY_PDIFF_SPACE - 1e-9
    with pytest.raises(RuleError, match="do not fit"):
        layout.draw(name, RULES, dict(sizes, **{"wp" + suffix: 1.04}))


# One device of a block is 0.25 um long and the other 0.15 um, in both orders.
# Every diffusion contact must keep 0.055 um from every gate on its diffusion.
@pytest.mark.parametrize("name, suffix", [("co12t_xor2_1", "")] + LATER_BLOCKS)
@pytest.mark.parametrize("key", ["ln", "lp"])
def test_contacts_clear_the_longer_gate(name, suffix, key):
    canvas = layout.draw(name, RULES, dict(CMP_SIZES, **{key + suffix: 0.25}))
    diffusion = boxes(canvas, "diff.drawing")
    contacts = [box for box in boxes(canvas, "licon1.drawing")
                if any(inside(box, diff) for diff in diffusion)]
    gates = [(poly, diff) for poly in boxes(canvas, "poly.drawing")
             for diff in diffusion if crosses(poly, diff)]
    assert any(round(poly[2] - poly[0], 3) == 0.25 for poly, _ in gates)
    assert contacts
    for contact in contacts:
        for poly, diff in gates:
            if inside(contact, diff):
                gap = max(poly[0] - contact[2], contact[0] - poly[2])
                assert gap >= layout.LICON_GATE_SPACE - 1e-9, (contact, poly)


# With the default sizes the first track may lie from 0.965 um up to 1.16 um,
# and the middle of that room, 1.0625 um, is rounded down to 1.06 um.
def test_tracks_are_centred_in_the_room_left():
    canvas = layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES))
    pins = {port: boxes(canvas, "li1.pin", port)[0] for port in ("A", "B", "X")}
    assert (pins["X"][1] + pins["X"][3]) / 2 == pytest.approx(1.06)
    assert (pins["A"][1] + pins["A"][3]) / 2 == pytest.approx(1.06 + 2 * 0.34)
    assert (pins["B"][1] + pins["B"][3]) / 2 == pytest.approx(1.06 + 4 * 0.34)


# Columns with a contact between them sit L + 2 x 0.055 + 0.17 um apart, so the
# first two core columns (A, then B) are 0.43 um apart at L 0.15 um and 0.53 um
# apart once either the pfets or the nfets are 0.25 um long.
@pytest.mark.parametrize("key, length, pitch", [
    ("lp", 0.15, 0.43), ("lp", 0.25, 0.53), ("ln", 0.25, 0.53),
])
def test_longer_gates_widen_the_pitch(key, length, pitch):
    canvas = layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, **{key: length}))
    first = lambda net: min((box[0] + box[2]) / 2 for box in boxes(canvas, "licon1.drawing", net))
    assert first("B") - first("A") == pytest.approx(pitch)


# A strap contact's li1 end, the li1 space and half a line lie between the
# contact and the track beyond it, 0.335 um in all. Each rule 0.01 um wider
# lifts the track band as much, so the widest pfet shrinks from 1.035 um to
# 1.025 um.
@pytest.mark.parametrize("rule, value", [
    ("LI_END", 0.09), ("LI_SPACE", 0.18), ("LI_WIDTH", 0.19),
])
def test_channel_contact_space_follows_the_kit_rules(rule, value, monkeypatch):
    assert layout.channel_contact_space() == pytest.approx(0.335)
    monkeypatch.setattr(layout, rule, value)
    assert layout.channel_contact_space() == pytest.approx(0.345)
    layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wp=1.025))
    with pytest.raises(RuleError, match="do not fit"):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wp=1.03))


# The plan of co12t_xor2_1 moved to run p on a seventh track. The band then
# lies from 0.965 um to 3.68 - 0.06 - 0.17 - 0.335 - 6 x 0.34 = 1.075 um, so it
# starts at 1.02 um and p runs at 1.02 + 6 x 0.34 = 3.06 um. The second track
# must keep its poly contact 0.19 um above the nfet diffusion, so the nfet may
# reach 1.075 + 0.34 - 0.085 - 0.19 = 1.14 um, a width of 0.74 um, where six
# tracks allow 0.825 um.
def test_track_count_follows_the_plan(monkeypatch):
    import copy
    plan = copy.deepcopy(layout.PLANS["co12t_xor2_1"])
    plan.lines = [(net, 7 if net == "p" else track, references)
                  for net, track, references in plan.lines]
    monkeypatch.setitem(layout.PLANS, "co12t_xor2_1", plan)
    canvas = layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES))
    (x_pin,) = boxes(canvas, "li1.pin", "X")
    assert (x_pin[1] + x_pin[3]) / 2 == pytest.approx(1.02)
    lines = [box for box in boxes(canvas, "li1.drawing", "p")
             if round(box[3] - box[1], 3) == layout.LI_WIDTH]
    assert [(box[1] + box[3]) / 2 for box in lines] == [pytest.approx(3.06)]
    layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wn=0.74))
    with pytest.raises(RuleError, match="needs 7 tracks"):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES, wn=0.745))


# The track count is the highest track of the plan, and the band is bounded by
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


@pytest.mark.parametrize("change, message", [
    (lambda plan: plan.lines.append(("X", 1, ["L3"])), "picks up a lower strap of m"),
    (lambda plan: plan.lines.append(("q", 1, ["L1"])), "picks up a lower strap of m"),
    (lambda plan: plan.jumpers.append(("X", "lower", [1])), "jumper X lands on a strap of m"),
    (lambda plan: plan.verticals.append(("An", 5, [3])), "not its own"),
    (lambda plan: plan.gate_tracks.pop("Bn"), "gate Bn has no track"),
    (lambda plan: plan.blocks[0].gates.pop(), "needs 4 positions per row"),
    (lambda plan: plan.gate_tracks.update(An=0), "track 0 is not a track number"),
    (lambda plan: plan.lines.append(("m", "1", ["L1"])), "track '1' is not a track number"),
    (lambda plan: plan.gate_tracks.clear(), "no gate tracks"),
])
def test_broken_plans_fail(change, message, monkeypatch):
    import copy
    plan = copy.deepcopy(layout.PLANS["co12t_xor2_1"])
    change(plan)
    monkeypatch.setitem(layout.PLANS, "co12t_xor2_1", plan)
    with pytest.raises(RuleError, match=message):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES))


def test_lines_sharing_a_track_fail(monkeypatch):
    import copy
    plan = copy.deepcopy(layout.PLANS["co12t_xor2_1"])
    plan.lines.append(("X", 1, ["L0", "L4"]))
    monkeypatch.setitem(layout.PLANS, "co12t_xor2_1", plan)
    with pytest.raises(RuleError, match="overlap on track 1"):
        layout.draw("co12t_xor2_1", RULES, dict(XOR_SIZES))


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
