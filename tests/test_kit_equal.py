# ------------------------------------------------------------------------------
# test_kit_equal.py : cells without devices differ from kit cells
# ------------------------------------------------------------------------------

# Sign-off compares only cells with devices against the kit. The tap and fill
# cells are compared here in first metal, which is enough to tell them apart.

import os
from pathlib import Path

import gdstk
import pytest

from cotune import layout
from cotune.rules import load_rules

MET1 = (68, 20)
KIT_LIBRARIES = (
    Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds"),
    Path("sky130_fd_sc_hdll", "gds", "sky130_fd_sc_hdll.gds"),
)
ORIENTATIONS = [(rotation, mirror) for rotation in range(4) for mirror in (False, True)]


def turn(point, rotation, mirror):
    x, y = point
    if mirror:
        x = -x
    for _ in range(rotation):
        x, y = -y, x
    return x, y


def signature(polygons, rotation, mirror):
    shapes = [[turn(point, rotation, mirror) for point in polygon.points]
              for polygon in polygons]
    if not shapes:
        return ()
    left = min(x for shape in shapes for x, _ in shape)
    bottom = min(y for shape in shapes for _, y in shape)
    return tuple(sorted(tuple(sorted((round((x - left) * 200), round((y - bottom) * 200))
                                     for x, y in shape)) for shape in shapes))


def metal(cell):
    polygons = cell.get_polygons(layer=MET1[0], datatype=MET1[1])
    return gdstk.boolean(polygons, [], "or", layer=MET1[0], datatype=MET1[1])


def equal_kit_cells(cell, kit_cells):
    ours = signature(metal(cell), 0, False)
    if not ours:
        raise ValueError(f"{cell.name} has no first metal")
    found = []
    for kit_cell in kit_cells:
        polygons = metal(kit_cell)
        if len(polygons) != len(ours):
            continue
        if any(signature(polygons, *turned) == ours for turned in ORIENTATIONS):
            found.append(kit_cell.name)
    return found


def kit_cells(paths):
    cells = []
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(path)
        cells += gdstk.read_gds(path).cells
    return cells


@pytest.fixture(scope="module")
def kit():
    root = Path(os.environ["PDK_ROOT"])
    return kit_cells([root / path for path in KIT_LIBRARIES])


@pytest.mark.parametrize("name", ["co12t_tap_1"])
def test_cell_without_devices_differs_from_kit(name, kit):
    cell = layout.draw(name, load_rules()).gds_cell()
    assert len(kit) > 700
    assert equal_kit_cells(cell, kit) == []


def test_moved_and_turned_kit_cell_is_found(kit):
    (original,) = [cell for cell in kit if cell.name == "sky130_fd_sc_hd__tapvpwrvgnd_1"]
    copy = gdstk.Cell("copy")
    for polygon in metal(original):
        copy.add(polygon.copy().mirror((0, 0), (0, 1)).rotate(1.5707963267948966)
                 .translate(3.0, -7.5))
    assert "sky130_fd_sc_hd__tapvpwrvgnd_1" in equal_kit_cells(copy, kit)


def test_missing_kit_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_cells([tmp_path / "nokit.gds"])


def test_cell_without_metal_fails(kit):
    with pytest.raises(ValueError, match="no first metal"):
        equal_kit_cells(gdstk.Cell("empty"), kit)
