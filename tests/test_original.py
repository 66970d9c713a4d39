# ------------------------------------------------------------------------------
# test_original.py : cells without devices against the kit cells
# ------------------------------------------------------------------------------

import math

import gdstk
import pytest

from cotune import layout
from cotune.original import (OriginalError, Outline, equal_cells, kit_libraries, main,
                             rails, read_cell, read_kit, same_layers)
from cotune.rules import RULES_PATH, load_rules

KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_INVERTER = "sky130_fd_sc_hd__inv_1"
GRID = 0.005
LIFT = 0.68
LI1 = '"li1.drawing"       = [67, 20]'
MARKER = '"areaid.standardc"  = [81, 4]'


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def kit(rules):
    return read_kit(rules=rules)


def kit_shapes(kit, name=KIT_TAP):
    (outline,) = [outline for outline in kit if outline.name == name]
    return outline.remains


def planted(shapes, rules, rotation=0, mirror=False, offsets=None):
    """A co12t row template holding the given shapes between its rails."""
    offsets = offsets or {}
    turned = {}
    for name, polygons in shapes.items():
        turned[name] = []
        for polygon in polygons:
            copy = polygon.copy()
            if mirror:
                copy.mirror((0, 0), (0, 1))
            turned[name].append(copy.rotate(rotation * math.pi / 2))
    corners = [polygon.bounding_box() for polygons in turned.values()
               for polygon in polygons]
    left = min(box[0][0] for box in corners)
    bottom = min(box[0][1] for box in corners)
    width = max(box[1][0] for box in corners) - left
    sites = math.ceil(width / rules["row"]["site_width"])

    canvas = layout.Canvas("co12t_planted", sites, rules)
    layout.row_template(canvas, logic=False)
    cell = canvas.gds_cell()
    for name, polygons in turned.items():
        dx, dy = offsets.get(name, (0, 0))
        for polygon in polygons:
            cell.add(polygon.translate(dx - left, dy + LIFT - bottom))
    return cell


def table_copy(tmp_path, old, new):
    text = RULES_PATH.read_text()
    assert old in text
    path = tmp_path / "co12t.toml"
    path.write_text(text.replace(old, new))
    return path


def write_cell(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_tap_differs_from_kit(kit, rules):
    assert len(kit) > 700
    cell = layout.draw("co12t_tap_1", rules).gds_cell()
    assert equal_cells(cell, kit, rules) == []


@pytest.mark.parametrize("rotation, mirror", [(0, False), (0, True), (1, False),
                                              (2, True), (3, True)])
def test_planted_kit_tap_is_equal(kit, rules, rotation, mirror):
    cell = planted(kit_shapes(kit), rules, rotation, mirror)
    assert KIT_TAP in equal_cells(cell, kit, rules)


# The kit tap looks the same mirrored, so the mirror step is held to the kit
# inverter, which no turn alone maps onto its mirror image.
@pytest.mark.parametrize("rotation, axis", [(0, "y"), (2, "x")])
def test_mirrored_kit_inverter_is_equal(kit, rules, rotation, axis):
    shapes = kit_shapes(kit, KIT_INVERTER)
    mirrored = Outline.of(planted(shapes, rules, 0, True), rules).layers
    turned = [Outline.of(planted(shapes, rules, turn), rules).layers for turn in range(4)]
    assert not any(same_layers(mirrored, layers) for layers in turned)
    cell = planted(shapes, rules, rotation, mirror=True)
    assert KIT_INVERTER in equal_cells(cell, kit, rules)


@pytest.mark.parametrize("layer, axis", [("tap.drawing", "x"), ("licon1.drawing", "y"),
                                         ("li1.drawing", "y")])
def test_one_layer_one_step_off_is_not_equal(kit, rules, layer, axis):
    offset = (GRID, 0) if axis == "x" else (0, GRID)
    cell = planted(kit_shapes(kit), rules, offsets={layer: offset})
    assert Outline.of(cell, rules).key == Outline.of(planted(kit_shapes(kit), rules),
                                                     rules).key
    assert KIT_TAP not in equal_cells(cell, kit, rules)


def test_rails_only_fails(kit, rules):
    canvas = layout.Canvas("co12t_rails", 2, rules)
    layout.row_template(canvas, logic=False)
    with pytest.raises(OriginalError, match="outside the rails"):
        equal_cells(canvas.gds_cell(), kit, rules)


def test_cell_without_boundary_fails(kit, rules):
    cell = gdstk.Cell("co12t_loose")
    cell.add(gdstk.rectangle((0, 1), (0.29, 2), *rules["layers"]["li1.drawing"]))
    with pytest.raises(OriginalError, match="no prBoundary"):
        equal_cells(cell, kit, rules)


# ------------------------------------------------------------------------------
# Layer numbers
# ------------------------------------------------------------------------------

# li1 one step off is seen on the rule table's li1 and missed once the table
# moves li1 to a datatype that nothing is drawn on.
def test_shape_layers_follow_the_rule_table(kit, rules, tmp_path):
    moved = load_rules(table_copy(tmp_path, LI1, '"li1.drawing"       = [67, 21]'))
    reference = planted(kit_shapes(kit), rules)
    shifted = planted(kit_shapes(kit), rules, offsets={"li1.drawing": (0, GRID)})
    assert equal_cells(shifted, [Outline.of(reference, rules)], rules) == []
    assert equal_cells(shifted, [Outline.of(reference, moved)], moved) == ["co12t_planted"]


def test_boundary_layers_follow_the_rule_table(rules, tmp_path):
    cell = gdstk.Cell("co12t_marked")
    cell.add(gdstk.rectangle((0, 0), (0.46, 4.08), *rules["layers"]["areaid.standardc"]))
    assert rails(cell, rules) == (0, 4.08)
    moved = load_rules(table_copy(tmp_path, MARKER, '"areaid.standardc"  = [81, 5]'))
    with pytest.raises(OriginalError, match="no prBoundary or areaid.standardc box"):
        rails(cell, moved)


@pytest.mark.parametrize("new, message", [
    ("", "no li1.drawing"),
    ('"li1.drawing"       = [67]', "is not a layer and datatype pair"),
    ('"li1.drawing"       = ["67", 20]', "is not a layer and datatype pair"),
    ('"li1.drawing"       = [67, 20, 0]', "is not a layer and datatype pair"),
])
def test_missing_or_garbled_layer_fails(kit, rules, tmp_path, new, message):
    garbled = load_rules(table_copy(tmp_path, LI1, new))
    with pytest.raises(OriginalError, match=message):
        equal_cells(planted(kit_shapes(kit), rules), kit, garbled)


def test_kit_libraries_follow_the_kit_variable(monkeypatch, tmp_path, rules):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    hd, hdll = kit_libraries()
    with pytest.raises(OriginalError, match="nokit/libs.ref/.*: file not found"):
        read_kit(rules=rules)

    cell = gdstk.Cell("nokit_cell")
    cell.add(gdstk.rectangle((0, 0), (0.46, 2.72), *rules["layers"]["areaid.standardc"]))
    cell.add(gdstk.rectangle((0.1, 1), (0.3, 2), *rules["layers"]["li1.drawing"]))
    for path in (hd, hdll):
        path.parent.mkdir(parents=True)
        write_cell(cell, path)
    assert [outline.name for outline in read_kit(rules=rules)] == ["nokit_cell"] * 2

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(OriginalError, match="PDK_ROOT is not set"):
        kit_libraries()


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(OriginalError, match="file not found"):
        read_cell(tmp_path / "co12t_tap_1.gds", "co12t_tap_1")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "co12t_tap_1.gds"
    path.write_text("co12t_tap_1 is drawn by cotune.layout\n" * 4)
    with pytest.raises(OriginalError, match="not a readable GDS file"):
        read_cell(path, "co12t_tap_1")


def test_file_without_cell_fails(tmp_path):
    path = write_cell(gdstk.Cell("co12t_other"), tmp_path / "co12t_tap_1.gds")
    with pytest.raises(OriginalError, match="no cell co12t_tap_1"):
        read_cell(path, "co12t_tap_1")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_passes_tap(tmp_path, rules, capsys):
    layout.write_gds(layout.draw("co12t_tap_1", rules), tmp_path / "co12t_tap_1.gds")
    assert main(["co12t_tap_1", "--gds", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "co12t_tap_1: differs from every kit cell\n"


def test_command_fails_planted_and_missing(tmp_path, kit, rules, capsys):
    write_cell(planted(kit_shapes(kit), rules), tmp_path / "co12t_planted.gds")
    assert main(["co12t_planted", "co12t_tap_1", "--gds", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out.startswith(f"co12t_planted: equal to {KIT_TAP}")
    assert output.err.startswith("original: ")
    assert "co12t_tap_1.gds: file not found" in output.err
