# ------------------------------------------------------------------------------
# candidate.py : views and extraction of candidate sizings
# ------------------------------------------------------------------------------

import tomllib
from decimal import Decimal, InvalidOperation
from pathlib import Path

from cotune import netlist, shown
from cotune.netlist import CELL_NAME, NetlistError
from cotune.rules import BINS_PATH, RULES_PATH, RuleError, load_bins, load_rules

CELLS_DIR       = netlist.CELLS_DIR


class CandidateError(Exception):
    pass


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def candidate_name(cell, number):
    if not isinstance(cell, str) or not CELL_NAME.match(cell):
        raise CandidateError(f"{cell!r} is not a cell name")
    if isinstance(number, bool) or not isinstance(number, int) or number < 0:
        raise CandidateError(f"{cell}: candidate number {number!r} is not a "
                             f"whole number from 0")
    return f"{cell}_c{number:03d}"


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def read_table(cell, cells):
    path = Path(cells) / cell / "sizes.toml"
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise CandidateError(f"{cell}: {path} not found") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CandidateError(f"{cell}: {path} is garbled ({error})") from None
    for key in ("size", "range"):
        if not isinstance(table.get(key), dict):
            raise CandidateError(f"{cell}: {path} has no [{key}] table")
    return path, table["size"], table["range"]


def decimal(value):
    """A finite Decimal of a number or numeric string, or None."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        return None
    try:
        number = Decimal(str(value).strip())
    except InvalidOperation:
        return None
    return number if number.is_finite() else None


def size_names(devices):
    """{size name: netlist key} of every size the schematic uses."""
    used = {}
    for device in devices:
        for key in ("W", "L", "nf"):
            token = device.parameters.get(key, "")
            if token and not token.isdigit():
                used[token] = key
    return used


def checked_value(cell, name, value, key, limits, grid):
    number = decimal(value)
    if number is None:
        raise CandidateError(f"{cell}: {name} = {value!r} is not a number")

    if key == "nf":
        if number != number.to_integral_value():
            raise CandidateError(f"{cell}: {name} = {value} is not a finger count")
    elif number % grid:
        raise CandidateError(f"{cell}: {name} = {value} um is off the {grid} um grid")

    ends = [decimal(end) for end in limits] if isinstance(limits, list) else []
    if len(ends) != 2 or None in ends or ends[0] > ends[1]:
        raise CandidateError(f"{cell}: {name} has no range [low, high] in sizes.toml")
    low, high = ends
    if not low <= number <= high:
        raise CandidateError(f"{cell}: {name} = {value} lies outside its range "
                             f"{low} to {high}")
    return int(number) if key == "nf" else float(number)


def candidate_sizes(cell, settings, cells=CELLS_DIR, rules=RULES_PATH, bins=BINS_PATH):
    path, committed, ranges = read_table(cell, cells)
    if not isinstance(settings, dict):
        raise CandidateError(f"{cell}: settings must be a table of size names")
    try:
        schematic, _, devices = netlist.schematic_devices(cell, cells)
        rule_table = load_rules(rules)
        bin_table = load_bins(bins)
    except (NetlistError, RuleError) as error:
        raise CandidateError(str(error)) from None
    grid = Decimal(str(rule_table["grid"]))
    used = size_names(devices)

    # names
    for name in settings:
        if name not in committed:
            raise CandidateError(f"{cell}: {name!r} is not a size in [size] of sizes.toml")
        if name not in used:
            raise CandidateError(f"{cell}: size {name} is not used by {cell}.sch")

    # values, defaults included
    sizes = {}
    for name, default in committed.items():
        value = settings.get(name, default)
        sizes[name] = checked_value(cell, name, value, used.get(name), ranges.get(name),
                                    grid)

    # The netlister's own expansion refuses a finger in a model bin that stops
    # ngspice, so the candidate meets exactly the check that its netlist will.
    prefix = f"{cell}: {shown(path)}: "
    for device in devices:
        try:
            netlist.expand(cell, schematic, path, sizes, rule_table, bins, bin_table,
                           device)
        except NetlistError as error:
            named = ", ".join(f"{token} = {sizes.get(token)}" for token in
                              (device.parameters.get(key, "") for key in ("W", "L", "nf"))
                              if token in sizes)
            detail = str(error).removeprefix(prefix)
            raise CandidateError(f"{cell}: {named}: {detail}") from None
    return sizes
