# ------------------------------------------------------------------------------
# candidate.py : views and extraction of candidate sizings
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib
from dataclasses import replace
from decimal import Decimal, InvalidOperation
from pathlib import Path

from cotune import ROOT, lef, layout, netlist, shown
from cotune.netlist import CELL_NAME, NetlistError
from cotune.rules import BINS_PATH, CELLS_PATH, RULES_PATH, RuleError, load_bins, \
    load_cells, load_rules

CELLS_DIR       = netlist.CELLS_DIR
BUILD_DIR       = ROOT / "build"
CONFIG          = Path("signoff", "candidates.toml")
EXTRACTED       = Path("build", "extracted")

KIND            = "cells"
KIT             = "sky130"
EXTRACT_TIMEOUT = 120
LAST_LINES      = 10

RULE            = "# " + "-" * 78
SUBCIRCUIT      = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class CandidateError(Exception):
    pass


class Refused(CandidateError):
    """A sizing that the candidate check turns away before anything is simulated."""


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


def size_range(cell, name, limits, key, grid):
    """(least, greatest, step) of a size name, as Decimals.

    The step is the move of the sizing loop. It lies on the grid (a whole
    count for fingers), and the range spans a whole number of steps.
    """
    ends = [decimal(end) for end in limits] if isinstance(limits, list) else []
    if len(ends) != 3 or None in ends:
        raise CandidateError(f"{cell}: {name} has no range [least, greatest, step] in "
                             f"sizes.toml")
    least, greatest, step = ends
    quantum = Decimal(1) if key == "nf" else grid
    if least > greatest or step <= 0 or any(value % quantum for value in ends) \
            or (greatest - least) % step:
        raise CandidateError(f"{cell}: {name} has no range [least, greatest, step] in "
                             f"sizes.toml with ends on the {quantum} grid and a whole "
                             f"count of steps between them")
    return least, greatest, step


def checked_value(cell, name, value, key, limits, grid):
    number = decimal(value)
    if number is None:
        raise Refused(f"{cell}: {name} = {value!r} is not a number")

    if key == "nf":
        if number != number.to_integral_value():
            raise Refused(f"{cell}: {name} = {value} is not a finger count")
    elif number % grid:
        raise Refused(f"{cell}: {name} = {value} um is off the {grid} um grid")

    low, high, _ = size_range(cell, name, limits, key, grid)
    if not low <= number <= high:
        raise Refused(f"{cell}: {name} = {value} lies outside its range {low} to {high}")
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
    # ngspice or of a misnamed pull-down width, so the candidate meets exactly
    # the check that its netlist will.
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
            raise Refused(f"{cell}: {named}: {detail}") from None
    return sizes


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def view_paths(folder, name):
    folder = Path(folder)
    return {"sizes": folder / "sizes" / f"{name}.toml",
            "spice": folder / "spice" / f"{name}.spice",
            "gds": folder / "gds" / f"{name}.gds",
            "lef": folder / "lef" / f"{name}.lef"}


def checked_folder(folder):
    """The resolved folder, refused inside the repository outside a build subfolder."""
    folder = Path(folder).resolve()
    if folder.is_relative_to(ROOT):
        if folder == BUILD_DIR or not folder.is_relative_to(BUILD_DIR):
            raise CandidateError(f"{folder}: a candidate folder inside the repository "
                                 f"must lie below build/")
    return folder


def checked_name(name):
    if not isinstance(name, str) or not CELL_NAME.match(name):
        raise CandidateError(f"{name!r} is not a candidate name")
    try:
        cells = load_cells()
    except RuleError as error:
        raise CandidateError(str(error)) from None
    if name in cells:
        raise CandidateError(f"{name}: a candidate must not carry a library cell's name")
    return name


def sizes_text(cell, name, sizes):
    width = max(len(key) for key in sizes)
    lines = [RULE, f"# {name}.toml : candidate sizing, generated by cotune.candidate",
             RULE, "", f'cell = "{cell}"', "", "[size]"]
    lines += [f"{key.ljust(width)} = {value!r}" for key, value in sizes.items()]
    return "\n".join(lines) + "\n"


def write_text(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    partial.replace(path)


def write_views(cell, name, sizes, folder, cells=CELLS_DIR, rules=RULES_PATH,
                bins=BINS_PATH, table=CELLS_PATH):
    folder = checked_folder(folder)
    name = checked_name(name)
    paths = view_paths(folder, name)

    # Views of an earlier attempt under this name go first, so a failure
    # never leaves a mix of old and new views behind.
    for path in paths.values():
        path.unlink(missing_ok=True)

    try:
        write_text(paths["sizes"], sizes_text(cell, name, sizes))
        write_text(paths["spice"], netlist.build(cell, cells, paths["sizes"], rules,
                                                 bins, name=name))
        rule_table = load_rules(rules)
        entry = load_cells(table).get(cell)
        if entry is None:
            raise CandidateError(f"{cell}: not in the cell table")
        try:
            drawn = layout.draw(cell, rule_table, layout.load_sizes(cell, paths["sizes"]))
        except RuleError as error:
            raise Refused(f"{name}: {error}") from None
        canvas = replace(drawn, name=name)
        layout.write_gds(canvas, paths["gds"])
        lef.write_macro(canvas, replace(entry, name=name), paths["lef"])
        reachable(name, paths["lef"], entry.signals, rule_table)
    except (CandidateError, NetlistError, RuleError, ValueError) as error:
        for path in paths.values():
            path.unlink(missing_ok=True)
        if isinstance(error, CandidateError):
            raise
        raise CandidateError(f"{name}: {error}") from None
    return canvas.sites


def reachable(name, path, signals, rules):
    """Refuse a candidate whose abstract leaves a signal pin short of access points."""
    try:
        counts = lef.access_counts(lef.read_macro(path), signals, rules)
    except lef.LefError as error:
        raise CandidateError(f"{name}: {error}") from None
    short = [f"pin {pin} with {count} access point{'' if count == 1 else 's'}"
             for pin, count in counts.items() if count < layout.LEAST_ACCESS]
    if short:
        raise Refused(f"{name}: refused, its LEF leaves {' and '.join(short)} on the met1 "
                      f"tracks, {layout.LEAST_ACCESS} are needed")
    return counts


# ------------------------------------------------------------------------------
# Sign-off configuration
# ------------------------------------------------------------------------------

def checked_names(names):
    names = list(names) if isinstance(names, (list, tuple)) else None
    if not names:
        raise CandidateError("no candidate names given")
    for name in names:
        if not isinstance(name, str) or not CELL_NAME.match(name):
            raise CandidateError(f"{name!r} is not a candidate name")
    if len(set(names)) != len(names):
        raise CandidateError("a candidate name is given twice")
    return names


def write_config(folder, names):
    names = checked_names(names)
    path = checked_folder(folder) / CONFIG
    listed = ", ".join(f'"{name}"' for name in names)
    lines = [RULE, "# candidates.toml : candidate sizings, generated by cotune.candidate",
             RULE, "",
             "# Paths are relative to the candidate folder, which 'signoff extract'",
             "# runs from.", "",
             f'kind = "{KIND}"',
             f'kit  = "{KIT}"', "",
             "[library]",
             f"cells     = [{listed}]",
             'layout    = "gds/{cell}.gds"',
             'schematic = "spice/{cell}.spice"']
    write_text(path, "\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def last_lines(text):
    return "\n".join(text.strip().splitlines()[-LAST_LINES:])


def run_extract(program, folder, names):
    """{name: path or CandidateError} of one signoff extract run."""
    outputs = {name: folder / EXTRACTED / f"{name}.spice" for name in names}
    for path in outputs.values():
        path.unlink(missing_ok=True)

    command = [program, "extract", str(CONFIG), *names]
    described = " ".join(["signoff", "extract", str(CONFIG), *names])
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True,
                                timeout=EXTRACT_TIMEOUT * len(names))
    except subprocess.TimeoutExpired:
        error = CandidateError(f"{described} ran longer than "
                               f"{EXTRACT_TIMEOUT * len(names)} s")
        return {name: error for name in names}
    except OSError as error:
        error = CandidateError(f"{described} could not be started ({error})")
        return {name: error for name in names}

    tail = last_lines(result.stdout + result.stderr)
    if result.returncode != 0:
        error = CandidateError(f"{described} exited with {result.returncode}:\n{tail}")
        return {name: error for name in names}

    found = {}
    for name, path in outputs.items():
        try:
            text = path.read_text(errors="replace")
        except FileNotFoundError:
            found[name] = CandidateError(f"{described} wrote no {EXTRACTED / path.name}:\n{tail}")
            continue
        if name not in SUBCIRCUIT.findall(text):
            found[name] = CandidateError(f"{EXTRACTED / path.name} holds no "
                                         f".subckt {name}")
            continue
        found[name] = path
    return found


def extract(folder, names, signoff="signoff"):
    folder = checked_folder(folder)
    names = checked_names(names)
    program = shutil.which(signoff)
    if program is None:
        error = CandidateError(f"{signoff} is not on PATH")
        return {name: error for name in names}
    if not (folder / CONFIG).is_file():
        error = CandidateError(f"{folder / CONFIG} not found, write_config makes it")
        return {name: error for name in names}

    # A batch that fails is run again one candidate at a time, so only the
    # candidates that fail alone carry an error.
    found = run_extract(program, folder, names)
    if len(names) == 1 or all(isinstance(value, Path) for value in found.values()):
        return found
    alone = {}
    for name in names:
        alone.update(run_extract(program, folder, [name]))
    return alone
