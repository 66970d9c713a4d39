# ------------------------------------------------------------------------------
# original.py : originality of cells without devices
# ------------------------------------------------------------------------------

# Sign-off compares only cells with devices against the kit, so the tap and fill
# cells are compared here with every cell of the kit's standard-cell libraries.
# The rails and the rest of the row template are taken out on both sides first,
# because they are the same in every cell of a row.

import argparse
import math
import sys
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import gdstk
import numpy as np

from cotune import ROOT, shown
from cotune.kit import kit_path
from cotune.rules import RuleError, load_rules

# The hdll library is installed beside the kit in PDK_ROOT, not inside it.
KIT_LIBRARY  = Path("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
ROOT_LIBRARY = Path("sky130_fd_sc_hdll", "gds", "sky130_fd_sc_hdll.gds")

# layers compared, by their rule-table names
LAYERS = ("diff.drawing", "tap.drawing", "licon1.drawing", "li1.drawing",
          "mcon.drawing", "met1.drawing")

# The kit cells carry only areaid.standardc, the co12t cells carry both.
BOUNDARIES = ("prBoundary.boundary", "areaid.standardc")

ORIENTATIONS = [(rotation, mirror) for rotation in range(4) for mirror in (False, True)]


class OriginalError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def kit_libraries():
    try:
        kit = kit_path()
    except RuleError as error:
        raise OriginalError(str(error)) from None
    return [kit / KIT_LIBRARY, kit.parent / ROOT_LIBRARY]


def layer_numbers(rules, names):
    """GDS layer and datatype of each named layer of the rule table."""
    table = rules["layers"]
    numbers = {}
    for name in names:
        if name not in table:
            raise OriginalError(f"rule table [layers]: no {name}")
        pair = table[name]
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(value, int) and not isinstance(value, bool)
                           for value in pair)):
            raise OriginalError(f"rule table [layers]: {name} = {pair} is not a "
                                "layer and datatype pair")
        numbers[name] = tuple(pair)
    return numbers


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise OriginalError(f"{shown(path)}: file not found")
    try:
        return gdstk.read_gds(path, unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise OriginalError(f"{shown(path)}: not a readable GDS file ({error})") from None


def read_cell(path, name):
    for cell in read_library(path).cells:
        if cell.name == name:
            return cell
    raise OriginalError(f"{shown(path)}: no cell {name}")


def read_kit(paths=None, rules=None):
    rules = rules or load_rules()
    outlines = []
    for path in paths or kit_libraries():
        outlines += [Outline.of(cell, rules) for cell in read_library(path).cells]
    return outlines


# ------------------------------------------------------------------------------
# Shapes without rails
# ------------------------------------------------------------------------------

def rail_band(rules):
    return rules["rails"]["metal_width"] / 2


def rails(cell, rules):
    """Bottom and top edge of the cell boundary, where the rails are centred."""
    boxes = [polygon.bounding_box()
             for layer, datatype in layer_numbers(rules, BOUNDARIES).values()
             for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
    if not boxes:
        raise OriginalError(f"{cell.name}: no prBoundary or areaid.standardc box")
    return min(box[0][1] for box in boxes), max(box[1][1] for box in boxes)


def to_grid(polygons, grid):
    return [np.rint(polygon.points / grid).astype(np.int64) for polygon in polygons]


def doubled_area(points):
    x, y = points[:, 0], points[:, 1]
    return int(abs(np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1))))


def turn(points, rotation, mirror):
    x, y = points[:, 0], points[:, 1]
    if mirror:
        x = -x
    for _ in range(rotation):
        x, y = -y, x
    return np.column_stack((x, y))


def normalised(layers):
    """Layers moved together so that the lower left corner of the set is at 0, 0."""
    points = [points for shapes in layers.values() for points in shapes]
    if not points:
        return layers
    corner = np.vstack(points).min(axis=0)
    return {name: [points - corner for points in shapes] for name, shapes in layers.items()}


def extent(layers):
    points = [points for shapes in layers.values() for points in shapes]
    if not points:
        return (0, 0)
    stacked = np.vstack(points)
    return tuple(sorted(int(value) for value in stacked.max(axis=0) - stacked.min(axis=0)))


@dataclass
class Outline:
    name: str
    shapes: dict
    bands: tuple
    grid: float
    numbers: dict

    @classmethod
    def of(cls, cell, rules):
        numbers = layer_numbers(rules, LAYERS)
        bottom, top = rails(cell, rules)
        half = rail_band(rules)
        shapes = {name: cell.get_polygons(layer=layer, datatype=datatype)
                  for name, (layer, datatype) in numbers.items()}
        return cls(cell.name, shapes, ((bottom - half, bottom + half),
                                       (top - half, top + half)), rules["grid"], numbers)

    def clear_of_rails(self, box):
        return all(box[1][1] <= low or box[0][1] >= high for low, high in self.bands)

    @cached_property
    def floor(self):
        """Sorted extent of the shapes that lie clear of the rail bands.

        These shapes pass the rail removal unchanged, so the remaining set is
        never smaller. The floor needs no Boolean operation, which keeps large
        kit cells out of the merge (sky130_fd_sc_hdll__tap places every hdll
        cell and takes over a second to merge).
        """
        boxes = [box for shapes in self.shapes.values() for polygon in shapes
                 if self.clear_of_rails(box := polygon.bounding_box())]
        if not boxes:
            return (0, 0)
        width = max(box[1][0] for box in boxes) - min(box[0][0] for box in boxes)
        height = max(box[1][1] for box in boxes) - min(box[0][1] for box in boxes)
        return tuple(sorted(math.floor(value / self.grid + 1e-6) for value in (width, height)))

    @cached_property
    def remains(self):
        """Merged shapes of every layer with the rail bands taken out, in um."""
        boxes = [polygon.bounding_box() for shapes in self.shapes.values()
                 for polygon in shapes]
        if not boxes:
            return {name: [] for name in LAYERS}
        left = min(box[0][0] for box in boxes) - 1
        right = max(box[1][0] for box in boxes) + 1
        bands = [gdstk.rectangle((left, low), (right, high)) for low, high in self.bands]
        return {name: gdstk.boolean(self.shapes[name], bands, "not",
                                    layer=layer, datatype=datatype)
                for name, (layer, datatype) in self.numbers.items()}

    @cached_property
    def layers(self):
        """Remaining shapes on the grid, moved to the origin, in grid steps."""
        return normalised({name: to_grid(polygons, self.grid)
                           for name, polygons in self.remains.items()})

    @cached_property
    def key(self):
        """Measures that no turn or move changes, used to pass over most kit cells."""
        areas = tuple(sum(doubled_area(points) for points in self.layers[name])
                      for name in LAYERS)
        return areas + extent(self.layers)

    def empty(self):
        return not any(self.layers.values())

    def turned(self, rotation, mirror):
        return normalised({name: [turn(points, rotation, mirror) for points in shapes]
                           for name, shapes in self.layers.items()})


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def same_layers(ours, theirs):
    for name in LAYERS:
        if not ours[name] and not theirs[name]:
            continue
        left = [gdstk.Polygon(points) for points in ours[name]]
        right = [gdstk.Polygon(points) for points in theirs[name]]
        if any(polygon.area() > 0 for polygon in gdstk.boolean(left, right, "xor")):
            return False
    return True


def equal_cells(cell, kit, rules=None):
    """Names of the kit cells whose shapes match those of the cell."""
    ours = Outline.of(cell, rules or load_rules())
    if ours.empty():
        raise OriginalError(f"{cell.name}: nothing on {', '.join(LAYERS)} "
                            "outside the rails")
    reach = extent(ours.layers)
    turns = [ours.turned(*orientation) for orientation in ORIENTATIONS]
    found = []
    for other in kit:
        if other.floor[0] > reach[0] or other.floor[1] > reach[1]:
            continue
        if other.key != ours.key:
            continue
        if any(same_layers(layers, other.layers) for layers in turns):
            found.append(other.name)
    return found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare cells without devices with every kit cell.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    arguments = parser.parse_args(argv)
    try:
        rules = load_rules()
        kit = read_kit(rules=rules)
    except (OriginalError, RuleError) as error:
        print(f"original: {error}", file=sys.stderr)
        return 1

    status = 0
    for name in arguments.cells:
        try:
            found = equal_cells(read_cell(Path(arguments.gds) / f"{name}.gds", name),
                                kit, rules)
        except OriginalError as error:
            print(f"original: {error}", file=sys.stderr)
            status = 1
            continue
        if found:
            print(f"{name}: equal to {', '.join(found)}")
            status = 1
        else:
            print(f"{name}: differs from every kit cell")
    return status


if __name__ == "__main__":
    sys.exit(main())
