# ------------------------------------------------------------------------------
# test_layout.py : row template, grid and pins of drawn cells
# ------------------------------------------------------------------------------

import gdstk
import pytest

from cotune import layout, lef
from cotune.rules import RuleError, load_cells, load_rules, on_grid

RULES = load_rules()
CELLS = load_cells()
DRAWN = sorted(layout.GENERATORS)
SITE = RULES["row"]["site_width"]
HEIGHT = RULES["row"]["height"]
SIZES = {"wn": 0.52, "ln": 0.15, "wp": 0.84, "lp": 0.15, "nfn": 1, "nfp": 1}


def boxes(canvas, layer, net=None):
    return [shape.box for shape in canvas.shapes
            if shape.layer == layer and (net is None or shape.net == net)]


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


@pytest.mark.parametrize("name", DRAWN)
def test_pins_cover_site_centres(name):
    canvas = layout.draw(name, RULES)
    for port in CELLS[name].signals:
        pins = boxes(canvas, "li1.pin", port)
        assert pins, port
        centres = [(site + 0.5) * SITE for site in range(canvas.sites)]
        assert any(box[0] <= centre <= box[2] for box in pins for centre in centres)
        for box in pins:
            assert 0 <= box[0] and box[2] <= canvas.width
            assert 0 < box[1] and box[3] < HEIGHT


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
    assert lows[1] == pytest.approx(devices["pfet_top"] - 0.84)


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
