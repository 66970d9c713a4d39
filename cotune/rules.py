# ------------------------------------------------------------------------------
# rules.py : rule table, cell table and model bins
# ------------------------------------------------------------------------------

import functools
import tomllib
from dataclasses import dataclass, replace
from decimal import Decimal
from pathlib import Path

from cotune import ROOT
from cotune.spice import SpiceError, load_corners

RULES_PATH = ROOT / "tech" / "co12t.toml"
CELLS_PATH = ROOT / "tech" / "cells.toml"
BINS_PATH = ROOT / "tech" / "bins.toml"

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


class RuleError(Exception):
    pass


def read_toml(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise RuleError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from None


def require(table, keys, where):
    for key in keys:
        if key not in table:
            raise RuleError(f"{where}: missing key '{key}'")


def on_grid(value, grid):
    steps = Decimal(str(value)) / Decimal(str(grid))
    return steps == steps.to_integral_value()


# ------------------------------------------------------------------------------
# Rule table
# ------------------------------------------------------------------------------

RULE_KEYS = {
    "row": ("site", "site_width", "height", "track_pitch", "tracks"),
    "rails": ("metal_width", "local_width"),
    "wells": ("nwell_bottom", "nwell_top", "nsdm_bottom", "nsdm_top",
              "psdm_bottom", "psdm_top", "hvtp_bottom", "hvtp_top",
              "rail_implant", "tap_psdm_top", "tap_nsdm_bottom"),
    "devices": ("pull_up", "pull_down", "narrow_pull_down", "narrow_below",
                "misnamed_pull_down", "min_width_pull_up", "min_width_pull_down",
                "min_length", "max_length", "nfet_bottom", "nfet_top_limit", "pfet_top",
                "pfet_bottom_limit"),
    "taps": ("cell", "rules", "contact_offset", "margin", "diffusion_bottom",
             "diffusion_top"),
    "tracks": ("li1", "met1", "met2", "met3", "met4", "met5"),
    "layers": (),
}

TRACK_KEYS = ("x_offset", "x_pitch", "y_offset", "y_pitch")


def load_rules(path=RULES_PATH):
    table = read_toml(path)
    require(table, ("grid",) + tuple(RULE_KEYS), str(path))
    for section, keys in RULE_KEYS.items():
        require(table[section], keys, f"{path} [{section}]")
    for section in ("row", "rails", "wells", "devices", "taps"):
        for key, value in table[section].items():
            if isinstance(value, float) and not on_grid(value, table["grid"]):
                raise RuleError(f"{path} [{section}] {key} = {value} is off the "
                                f"{table['grid']} um grid")
    row = table["row"]
    if abs(row["tracks"] * row["track_pitch"] - row["height"]) > 1e-9:
        raise RuleError(f"{path} [row]: height is not tracks times track_pitch")
    misnamed_widths(table, path)
    track_table(table, path)
    return table


def table_grid():
    """Grid of the rule table in um, read once for each table path."""
    return grid_of(Path(RULES_PATH))


@functools.cache
def grid_of(path):
    return load_rules(path)["grid"]


def misnamed_widths(table, path):
    devices = table["devices"]
    where = f"{path} [devices] misnamed_pull_down"
    widths = devices["misnamed_pull_down"]
    if not isinstance(widths, list):
        raise RuleError(f"{where} must be a list of finger widths in um")
    low = Decimal(str(devices["min_width_pull_down"]))
    high = Decimal(str(devices["narrow_below"]))
    seen = set()
    for width in widths:
        if isinstance(width, bool) or not isinstance(width, (int, float)):
            raise RuleError(f"{where}: {width!r} is not a width in um")
        if not on_grid(width, table["grid"]):
            raise RuleError(f"{where}: {width} is off the {table['grid']} um grid")
        value = Decimal(str(width))
        if not low <= value < high:
            raise RuleError(f"{where}: {width} is not a narrow pull-down width, "
                            f"from {low} to below {high} um")
        if value in seen:
            raise RuleError(f"{where}: {width} is listed twice")
        seen.add(value)


def track_table(table, path):
    for layer, entry in table["tracks"].items():
        where = f"{path} [tracks] {layer}"
        if not isinstance(entry, dict):
            raise RuleError(f"{where} must be a table of {', '.join(TRACK_KEYS)}")
        require(entry, TRACK_KEYS, where)
        for key in entry:
            if key not in TRACK_KEYS:
                raise RuleError(f"{where}: unknown key '{key}'")
        for key in TRACK_KEYS:
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RuleError(f"{where} {key} = {value!r} is not a length in um")
            if not on_grid(value, table["grid"]):
                raise RuleError(f"{where} {key} = {value} is off the "
                                f"{table['grid']} um grid")
        for axis in ("x", "y"):
            offset, pitch = entry[f"{axis}_offset"], entry[f"{axis}_pitch"]
            if not pitch > 0:
                raise RuleError(f"{where}: {axis}_pitch must be above 0")
            if not 0 <= offset < pitch:
                raise RuleError(f"{where}: {axis}_offset must lie from 0 to below "
                                f"{axis}_pitch")

    # Pins are reached on the site centres and the channel runs at the met1
    # pitch, so the row and the tracks must agree.
    row = table["row"]
    for layer, key, value in (("li1", "x", row["site_width"]), ("met1", "y", row["track_pitch"])):
        entry = table["tracks"][layer]
        if abs(entry[f"{key}_pitch"] - value) > 1e-9 or \
                abs(entry[f"{key}_offset"] - value / 2) > 1e-9:
            raise RuleError(f"{path} [tracks] {layer}: {key} tracks must run every "
                            f"{value} um from {value / 2} um, as the row does")


# ------------------------------------------------------------------------------
# Cell table
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name: str
    function: tuple
    ports: tuple
    central: bool
    kit: tuple
    kit_pins: tuple = ()

    def drivers(self, kit_cell):
        """{kit pin: co12t input} of the kit pins not driven by their namesake."""
        return dict(dict(self.kit_pins).get(kit_cell, ()))

    @property
    def signals(self):
        return tuple(port for port in self.ports if port not in SUPPLIES)

    @property
    def outputs(self):
        return tuple(line.split("=")[0].strip() for line in self.function)

    @property
    def inputs(self):
        return tuple(port for port in self.signals if port not in self.outputs)


def load_cells(path=CELLS_PATH):
    table = read_toml(path)
    if not isinstance(table.get("cell"), list) or not table["cell"]:
        raise RuleError(f"{path}: no [[cell]] entries")
    cells = {}
    for entry in table["cell"]:
        where = f"{path} [[cell]] {entry.get('name', '?')}"
        require(entry, ("name", "function", "ports", "central", "kit"), where)
        ports = tuple(entry["ports"].split())
        if ports[-4:] != SUPPLIES:
            raise RuleError(f"{where}: ports must end with {' '.join(SUPPLIES)}")
        if len(set(ports)) != len(ports):
            raise RuleError(f"{where}: a port is listed twice")
        cell = Cell(entry["name"], tuple(entry["function"]), ports,
                    bool(entry["central"]), tuple(entry["kit"]))
        for output in cell.outputs:
            if output not in ports:
                raise RuleError(f"{where}: output {output} is not a port")
        cell = replace(cell, kit_pins=kit_pins(entry.get("kit_pins", {}), cell, where))
        if entry["name"] in cells:
            raise RuleError(f"{where}: cell listed twice")
        cells[entry["name"]] = cell
    return cells


def kit_pins(table, cell, where):
    """Kit pin map of a cell entry as ((kit cell, ((kit pin, co12t input), ...)), ...)."""
    if not isinstance(table, dict):
        raise RuleError(f"{where}: kit_pins must be a table of kit cells")
    found = []
    for kit_cell, pins in table.items():
        if kit_cell not in cell.kit:
            raise RuleError(f"{where}: kit_pins names {kit_cell}, which is not in kit")
        if not isinstance(pins, dict) or not pins:
            raise RuleError(f"{where}: kit_pins {kit_cell} must be a table of kit pins")
        for pin, driver in pins.items():
            if driver not in cell.inputs:
                raise RuleError(f"{where}: kit_pins {kit_cell} {pin} = {driver!r}, "
                                "which is not an input")
        found.append((kit_cell, tuple(pins.items())))
    return tuple(found)


def cell(name, path=CELLS_PATH):
    cells = load_cells(path)
    if name not in cells:
        raise RuleError(f"{path}: no cell named {name}")
    return cells[name]


# ------------------------------------------------------------------------------
# Model bins
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bin:
    model: str
    w_min: float
    w_max: float
    l_min: float
    l_max: float
    stops: tuple = ()

    def holds(self, width, length):
        return (self.w_min <= width + 1e-9 and width < self.w_max - 1e-9
                and self.l_min <= length + 1e-9 and length < self.l_max - 1e-9)

    @property
    def box(self):
        return (f"{self.model} W {self.w_min:g}-{self.w_max:g} "
                f"L {self.l_min:g}-{self.l_max:g} um")


def load_bins(path=BINS_PATH, corners=None):
    if corners is None:
        try:
            corners = [entry.name for entry in load_corners()]
        except SpiceError as error:
            raise RuleError(str(error)) from None
    table = read_toml(path)
    if not isinstance(table.get("bin"), list) or not table["bin"]:
        raise RuleError(f"{path}: no [[bin]] entries")
    bins = []
    for index, entry in enumerate(table["bin"]):
        where = f"{path} [[bin]] {index + 1}"
        require(entry, ("model", "w_min", "w_max", "l_min", "l_max", "stops"), where)

        # marks from the device map
        stops = entry["stops"]
        if not isinstance(stops, list) or not all(isinstance(name, str) for name in stops):
            raise RuleError(f"{where}: stops must be a list of corner names")
        for name in stops:
            if name not in corners:
                raise RuleError(f"{where}: stops names '{name}', which is not a "
                                f"library corner")
        if len(set(stops)) != len(stops):
            raise RuleError(f"{where}: stops names a corner twice")

        bins.append(Bin(entry["model"], entry["w_min"], entry["w_max"],
                        entry["l_min"], entry["l_max"], tuple(stops)))
    return bins
