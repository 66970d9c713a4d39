# ------------------------------------------------------------------------------
# test_original.py : cells without devices against the kit cells
# ------------------------------------------------------------------------------

import math

import gdstk
import pytest

from cotune import layout
from cotune.original import (LAYERS, OriginalError, Outline, equal_cells, main,
                             read_cell, read_kit)
from cotune.rules import load_rules

KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
GRID = 0.005
LIFT = 0.68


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


@pytest.mark.parametrize("layer, axis", [("tap", "x"), ("licon1", "y"), ("li1", "y")])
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
    cell.add(gdstk.rectangle((0, 1), (0.29, 2), *LAYERS["li1"]))
    with pytest.raises(OriginalError, match="no prBoundary"):
        equal_cells(cell, kit, rules)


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
