# ------------------------------------------------------------------------------
# compare.py : central cells against sky130_fd_sc_hd
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import functools
import itertools
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from cotune import ROOT, arcs, kitcells, logic, shown, spice
from cotune.arcs import ArcError
from cotune.kit import kit_path
from cotune.layout import load_sizes
from cotune.leakage import OPTIONS, LeakageError, read_table, summary
from cotune.netlist import finger_model
from cotune.rules import RuleError, load_cells, load_rules
from cotune.spice import SpiceError, load_corners

TABLES = ROOT / "build" / "leakage"
ARCS = arcs.OUTPUT
LEF = ROOT / "lef"
OUTPUT = ROOT / "doc" / "comparison.rst"
RUN = "L1"
ARC_RUN = "A1"
KIT_PREFIX = "sky130_fd_sc_hd__"
WRAP = 74

# A width must be a whole number of sites within this much of a site.
SITE_SLACK = 1e-6

# ------------------------------------------------------------------------------
# Sizing limits of co12t_inv_1
# ------------------------------------------------------------------------------

# Each limit is a ratio to the kit cell of co12t_inv_1 on the same bench. A
# miss stops the comparison.

SIZED = "co12t_inv_1"
DELAY_FIGURE = "worst-arc delay"


@dataclass(frozen=True)
class Limit:
    figure: str
    corners: tuple
    ratio: float


#                 figure                 corners        ratio at most
LIMITS = (
    Limit("worst-state leakage",  ("tt",),       0.33),
    Limit("worst-state leakage",  ("ss",),       1.00),
    Limit(DELAY_FIGURE,           ("tt", "ss"),  1.20),
)


class CompareError(Exception):
    pass


def short(name):
    return name.replace(KIT_PREFIX, "")


# ------------------------------------------------------------------------------
# Leakage of both sides
# ------------------------------------------------------------------------------

@dataclass
class Side:
    worst: tuple
    least: tuple
    mean: float


def side(states):
    """Worst, least and mean of {state label: W}."""
    worst, least, mean = summary(states)
    return Side((worst, states[worst]), (least, states[least]), mean)


@functools.cache
def kit_inputs(name):
    return kitcells.kit_ports(name).inputs


def kit_drivers(cell, name):
    """(kit pin, co12t input) of every input of a kit cell that stands in for cell."""
    pins = cell.drivers(name)
    inputs = kit_inputs(name)
    stray = [pin for pin in pins if pin not in inputs]
    if stray:
        raise CompareError(f"{cell.name}: kit_pins gives {name} the pins "
                           f"{' '.join(stray)}, which are not its inputs")
    drivers = [(pin, pins.get(pin, pin)) for pin in inputs]
    unknown = [driver for _, driver in drivers if driver not in cell.inputs]
    if unknown:
        raise CompareError(f"{name}: no co12t input drives {' '.join(unknown)}")
    return drivers


def input_states(inputs):
    """{input: level} of every input state, in counting order."""
    return [dict(zip(inputs, vector))
            for vector in itertools.product((0, 1), repeat=len(inputs))]


def kit_states(cell, kit_names, tables, corner):
    """Kit leakage per co12t input state, summed over the kit cells that stand in."""
    drivers = {name: kit_drivers(cell, name) for name in kit_names}
    totals = {}
    for levels in input_states(cell.inputs):
        total = 0.0
        for name in kit_names:
            label = " ".join(f"{pin}={levels[driver]}"
                             for pin, driver in drivers[name]) or "none"
            found = tables[name][corner]["state"]
            if label not in found:
                raise CompareError(f"{name} {corner}: no state {label} in its table")
            total += found[label]
        totals[" ".join(f"{port}={level}" for port, level in levels.items()) or "none"] = total
    return totals


def ratio(ours, theirs):
    if theirs == 0:
        return None if ours == 0 else float("inf")
    return ours / theirs


# ------------------------------------------------------------------------------
# Arcs of both sides
# ------------------------------------------------------------------------------

def arc_results(names, folder=ARCS):
    """{cell name: {corner: Result}} from the arc tables."""
    found = {}
    for name in names:
        path = Path(folder) / f"{name}.csv"
        try:
            found[name] = arcs.read_table(path)
        except ArcError as error:
            raise CompareError(f"{name}: {error}") from None
    return found


def at_corner(results, name, corner):
    if name not in results:
        raise CompareError(f"{name}: no arc table")
    if corner not in results[name]:
        raise CompareError(f"{name}: no {corner} rows in its arc table")
    return results[name][corner]


@functools.cache
def cell_functions(name):
    try:
        return arcs.cell_functions(name)
    except ArcError as error:
        raise CompareError(str(error)) from None


def output_pairs(cell, functions=cell_functions):
    """(co12t output, kit cell, kit output) of every kit output, matched by function.

    The kit output stands for the co12t output that gives the same level in
    every co12t input state, with the kit pins driven as kit_pins gives them.
    """
    ours = functions(cell.name)
    states = input_states(cell.inputs)
    pairs = []
    for name in cell.kit:
        drivers = kit_drivers(cell, name)
        for kit_output, kit_tree in functions(name).items():
            try:
                matches = [output for output, tree in ours.items()
                           if all(logic.evaluate(tree, levels) == logic.evaluate(
                                  kit_tree, {pin: levels[driver] for pin, driver in drivers})
                                  for levels in states)]
            except logic.LogicError as error:
                raise CompareError(f"{cell.name} against {name}: {error}") from None
            if len(matches) != 1:
                raise CompareError(f"{cell.name}: {len(matches)} outputs have the "
                                   f"function of {name} {kit_output}, expected one")
            pairs.append((matches[0], name, kit_output))
    missing = [output for output in ours if output not in [pair[0] for pair in pairs]]
    if missing:
        raise CompareError(f"{cell.name}: no kit output has the function of "
                           f"{' '.join(missing)}")
    return pairs


def largest(values, what="value", where=""):
    """Key of the largest value, picked as the arc bench picks its worst arc."""
    try:
        return arcs.pick(values, what)
    except ArcError as error:
        raise CompareError(f"{where}: {error}" if where else str(error)) from None


def worst_arc(result, output, where):
    """Slowest arc to an output. Equal delays go to the first arc in key order."""
    found = {arc.key: arc for arc in result.arcs if arc.output == output}
    if not found:
        raise CompareError(f"{where}: no arc to {output}")
    return found[largest({key: arc.delay for key, arc in found.items()}, "delay", where)]


@dataclass
class Figures:
    delays: list                # (output, kit cell, kit output, our Arc, their Arc)
    energy: tuple               # (ours, theirs) in J
    capacitance: tuple          # (our pin, F, kit pin, F, kit pins of that pin)


def figures(cell, results, corner, functions=cell_functions):
    """Delay, energy and input capacitance of a cell and its kit cells at a corner."""
    ours = at_corner(results, cell.name, corner)
    theirs = {name: at_corner(results, name, corner) for name in cell.kit}

    delays = []
    for output, name, kit_output in output_pairs(cell, functions):
        delays.append((output, name, kit_output,
                       worst_arc(ours, output, f"{cell.name} {corner}"),
                       worst_arc(theirs[name], kit_output, f"{name} {corner}")))

    energy = (ours.energy, sum(theirs[name].energy for name in cell.kit))

    # Each co12t pin is held to the sum of the kit pins that it drives.
    loads = {}
    for pin in cell.inputs:
        if pin not in ours.capacitance:
            raise CompareError(f"{cell.name} {corner}: no capacitance of {pin} in its "
                               f"arc table")
        loads[pin] = (0.0, [])
    for name in cell.kit:
        for kit_pin, driver in kit_drivers(cell, name):
            if kit_pin not in theirs[name].capacitance:
                raise CompareError(f"{name} {corner}: no capacitance of {kit_pin} in its "
                                   f"arc table")
            total, pins = loads[driver]
            loads[driver] = (total + theirs[name].capacitance[kit_pin],
                             pins + [f"{short(name)} {kit_pin}"])
    where = f"{cell.name} {corner}"
    mine = largest({pin: ours.capacitance[pin] for pin in cell.inputs}, "capacitance",
                   where)
    kit = largest({pin: loads[pin][0] for pin in cell.inputs}, "capacitance", where)
    capacitance = (mine, ours.capacitance[mine], kit, loads[kit][0], tuple(loads[kit][1]))
    return Figures(delays, energy, capacitance)


# ------------------------------------------------------------------------------
# Checks of the arc run
# ------------------------------------------------------------------------------

SECOND_HEADER = ["deck", "cell", "corner", "arc", "figure", "bench_s", "second_s",
                 "difference"]
SECOND_FIGURES = ("delay", "transition")
LOAD_HEADER = ["cell", "corner", "grown_J", "expected_J", "difference"]


@dataclass(frozen=True)
class Second:
    deck: str
    cell: str
    arc: str
    figure: str
    bench: float
    second: float
    difference: float


@dataclass(frozen=True)
class Load:
    corner: str
    grown: float
    expected: float
    difference: float


def csv_rows(path, header, missing):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise CompareError(f"{shown(path)}: file not found, {missing}") from None
    if not rows or rows[0] != header:
        raise CompareError(f"{shown(path)}: the header is not {','.join(header)}")
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise CompareError(f"{shown(path)}:{line}: {len(row)} fields, expected "
                               f"{len(header)}")
    return rows[1:]


def finite(text, path, line, what):
    try:
        value = float(text)
    except ValueError:
        raise CompareError(f"{shown(path)}:{line}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CompareError(f"{shown(path)}:{line}: {what} is {text}")
    return value


def written(value):
    """A figure as the arc tables write it."""
    return float(f"{value:.6g}")


def read_second(path, results, cells=arcs.SECOND_CELLS, tolerance=arcs.SECOND_TOLERANCE):
    """Second-deck rows, each held to the worst arc of its cell's table and the limit."""
    rows = csv_rows(path, SECOND_HEADER,
                    "so the second decks have not run (python -m cotune.arcs --check)")
    found = {}
    for line, row in enumerate(rows, 2):
        entry = dict(zip(SECOND_HEADER, row))
        cell, figure = entry["cell"], entry["figure"]
        where = f"{shown(path)}:{line}"
        if cell not in cells or entry["corner"] != arcs.SECOND_CORNER \
                or figure not in SECOND_FIGURES:
            raise CompareError(f"{where}: {cell} {entry['corner']} {figure} is not a "
                               f"second-deck figure")
        if (cell, figure) in found:
            raise CompareError(f"{where}: {cell} {figure} is given twice")
        bench, second = (finite(entry[key], path, line, key) for key in ("bench_s", "second_s"))
        finite(entry["difference"], path, line, "difference")
        if not bench > 0 or not second > 0:
            raise CompareError(f"{where}: {cell} {figure} is not a positive figure")

        worst = at_corner(results, cell, arcs.SECOND_CORNER).worst
        if entry["arc"] != worst.name or bench != written(getattr(worst, figure)):
            raise CompareError(f"{where}: {cell} {figure} of {entry['arc']} is not the "
                               f"worst arc of its arc table, so the record is from "
                               f"another run")
        difference = arcs.relative(bench, second)
        if difference > tolerance:
            raise CompareError(f"{where}: {cell} {figure} {bench * 1e12:.3f} ps against "
                               f"{second * 1e12:.3f} ps from the second deck, "
                               f"{100 * difference:.2f} % apart (limit "
                               f"{100 * tolerance:g} %)")
        found[(cell, figure)] = Second(entry["deck"], cell, entry["arc"], figure, bench,
                                       second, difference)
    missing = [f"{cell} {figure}" for cell in cells for figure in SECOND_FIGURES
               if (cell, figure) not in found]
    if missing:
        raise CompareError(f"{shown(path)}: no row for {', '.join(missing)}")
    return [found[(cell, figure)] for cell in cells for figure in SECOND_FIGURES]


def read_loads(path, corners, tolerance=arcs.CHECK_TOLERANCE):
    """Load-check rows of every corner, each held to the limit."""
    rows = csv_rows(path, LOAD_HEADER, "so the load check has not run (make arcs)")
    found = {}
    for line, row in enumerate(rows, 2):
        entry = dict(zip(LOAD_HEADER, row))
        where = f"{shown(path)}:{line}"
        if entry["cell"] != arcs.CHECK_CELL or entry["corner"] not in corners:
            raise CompareError(f"{where}: {entry['cell']} {entry['corner']} is not a "
                               f"load-check row")
        if entry["corner"] in found:
            raise CompareError(f"{where}: corner {entry['corner']} is given twice")
        grown, expected = (finite(entry[key], path, line, key)
                           for key in ("grown_J", "expected_J"))
        finite(entry["difference"], path, line, "difference")
        if not expected > 0:
            raise CompareError(f"{where}: expected_J is not a positive figure")
        difference = arcs.relative(grown, expected)
        if difference > tolerance:
            raise CompareError(f"{where}: energy grows by {grown * 1e15:.2f} fJ against "
                               f"{expected * 1e15:.2f} fJ, {100 * difference:.2f} % apart "
                               f"(limit {100 * tolerance:g} %)")
        found[entry["corner"]] = Load(entry["corner"], grown, expected, difference)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise CompareError(f"{shown(path)}: no row for {' '.join(missing)}")
    return [found[corner] for corner in corners]


# ------------------------------------------------------------------------------
# Sizing verdicts
# ------------------------------------------------------------------------------

@dataclass
class Verdict:
    limit: Limit
    corner: str
    ours: float
    theirs: float
    ratio: float
    met: bool


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CompareError(f"{what} '{value}' is not a number")
    if not value > 0 or value == float("inf"):
        raise CompareError(f"{what} {value} is not a positive figure")
    return value


def judge(leakage, delays, limits=LIMITS):
    """Every limit at each of its corners.

    leakage holds {corner: (ours, theirs)} of the worst state, delays holds
    {corner: (ours, theirs)} of the worst arc.
    """
    verdicts = []
    for limit in limits:
        for corner in limit.corners:
            if limit.figure == DELAY_FIGURE:
                if corner not in delays:
                    raise CompareError(f"{SIZED}: no delay at {corner}")
                ours, theirs = delays[corner]
            else:
                if corner not in leakage:
                    raise CompareError(f"{SIZED}: no leakage at {corner}")
                ours, theirs = leakage[corner]
            where = f"{SIZED} {limit.figure} at {corner}"
            ours = positive(ours, where)
            theirs = positive(theirs, f"{where}, kit side,")
            share = ours / theirs
            verdicts.append(Verdict(limit, corner, ours, theirs, share,
                                    share <= limit.ratio))
    return verdicts


def misses(verdicts):
    return [f"{SIZED}: {verdict.limit.figure} at {verdict.corner} is "
            f"{verdict.ratio:.4f} of the kit's, above {verdict.limit.ratio:.2f}"
            for verdict in verdicts if not verdict.met]


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Footprint:
    width: float
    height: float
    sites: int
    site: str
    site_width: float

    @property
    def area(self):
        return self.width * self.height


def size_of(block, what, where):
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block, re.M)
    if not size:
        raise CompareError(f"{shown(where)}: {what} has no SIZE")
    try:
        return float(size.group(1)), float(size.group(2))
    except ValueError:
        raise CompareError(f"{shown(where)}: {what} SIZE is not a number") from None


def site_width(text, site, where):
    match = re.search(rf"^\s*SITE\s+{re.escape(site)}\s*$(.*?)^\s*END\s+{re.escape(site)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise CompareError(f"{shown(where)}: no SITE {site}")
    width = size_of(match.group(1), f"SITE {site}", where)[0]
    if not width > 0:
        raise CompareError(f"{shown(where)}: SITE {site} is {width} wide")
    return width


def footprint(text, name, where, sites_text, sites_where):
    """Size of a macro and its width in sites of the site that it names."""
    try:
        block = kitcells.macro_block(text, name, where)
    except kitcells.KitError as error:
        raise CompareError(str(error)) from None
    width, height = size_of(block, f"MACRO {name}", where)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", block, re.M)
    if not site:
        raise CompareError(f"{shown(where)}: MACRO {name} names no SITE")
    pitch = site_width(sites_text, site.group(1), sites_where)
    count = width / pitch
    if abs(count - round(count)) > SITE_SLACK or round(count) < 1:
        raise CompareError(f"{shown(where)}: MACRO {name} is {width} um wide, not a whole "
                           f"number of {site.group(1)} sites")
    return Footprint(width, height, round(count), site.group(1), pitch)


def read_lef(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise CompareError(f"{shown(path)}: file not found") from None


def our_footprint(name, folder=LEF):
    path = Path(folder) / f"{name}.lef"
    site = Path(folder) / "co12t_site.lef"
    return footprint(read_lef(path), name, path, read_lef(site), site)


@functools.cache
def kit_lef():
    path = kitcells.library_file("lef")
    sites = path.parent.parent / "techlef" / f"{kitcells.LIBRARY}__nom.tlef"
    try:
        return (kitcells.read_text(path, "LEF"), path,
                kitcells.read_text(sites, "technology LEF"), sites)
    except kitcells.KitError as error:
        raise CompareError(str(error)) from None


def kit_footprint(name):
    text, path, sites, sites_path = kit_lef()
    return footprint(text, name, path, sites, sites_path)


# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------

def run_record():
    return {"sources": spice.sources(), "date": datetime.date.today().isoformat(),
            "ngspice": spice.version(), "kit": kit_path().name}


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def picowatts(value):
    return f"{value * 1e12:.3f}"


def picoseconds(value):
    return f"{value * 1e12:.2f}"


def femtojoules(value):
    return f"{value * 1e15:.3f}"


def femtofarads(value):
    return f"{value * 1e15:.3f}"


def shown_ratio(value):
    return "n/a" if value is None else f"{value:.2f}"


def arc_label(arc):
    return f"{arc.pin} {arc.edge}" + ("" if arc.side == "none" else f" under {arc.side}")


def kit_side(cell):
    return " + ".join(short(name) for name in cell.kit)


def area_row(cell, ours, theirs):
    """theirs holds the Footprint of every kit cell, which are laid side by side."""
    area = sum(item.area for item in theirs)
    sites = sum(item.sites for item in theirs)
    return [cell.name, kit_side(cell), f"{ours.area:.3f}", str(ours.sites), f"{area:.3f}",
            str(sites), shown_ratio(ratio(ours.area, area)),
            shown_ratio(ratio(ours.sites, sites)), RUN]


def delay_rows(cell, corner, found):
    rows = []
    for output, name, kit_output, mine, kit in found.delays:
        rows.append([cell.name, corner, f"{output} / {short(name)} {kit_output}",
                     picoseconds(mine.delay), arc_label(mine), picoseconds(kit.delay),
                     arc_label(kit), shown_ratio(ratio(mine.delay, kit.delay)), ARC_RUN])
    return rows


def energy_row(cell, corner, found):
    mine, kit = found.energy
    return [cell.name, corner, kit_side(cell), femtojoules(mine), femtojoules(kit),
            shown_ratio(ratio(mine, kit)), ARC_RUN]


def capacitance_row(cell, corner, found):
    pin, mine, kit_pin, kit, pins = found.capacitance
    return [cell.name, corner, femtofarads(mine), pin, femtofarads(kit),
            f"{kit_pin} ({' + '.join(pins) or 'none'})", shown_ratio(ratio(mine, kit)),
            ARC_RUN]


def sizing_rows(sizes, rules):
    devices = rules["devices"]
    rows = []
    for device, kind, drawn in (("pull-down", "n", "pull_down"), ("pull-up", "p", "pull_up")):
        width, length = sizes[f"w{kind}"], sizes[f"l{kind}"]
        fingers = sizes.get(f"nf{kind}", 1)
        model = finger_model(devices[drawn], width / fingers, devices)
        rows.append([device, model, f"{width:.2f}", f"{length:.2f}", str(fingers)])
    return rows


def verdict_rows(verdicts):
    rows = []
    for verdict in verdicts:
        leakage = verdict.limit.figure != DELAY_FIGURE
        shown_value = picowatts if leakage else picoseconds
        rows.append([f"{verdict.limit.figure} ({'pW' if leakage else 'ps'})",
                     verdict.corner, shown_value(verdict.ours), shown_value(verdict.theirs),
                     f"{verdict.ratio:.3f}", f"{verdict.limit.ratio:.2f}",
                     "met" if verdict.met else "missed",
                     RUN if leakage else ARC_RUN])
    return rows


def second_rows(seconds):
    return [[item.deck, item.cell, item.arc, item.figure, picoseconds(item.bench),
             picoseconds(item.second), f"{100 * item.difference:.2f} %",
             f"{100 * arcs.SECOND_TOLERANCE:g} %", ARC_RUN] for item in seconds]


def load_rows(loads):
    return [[arcs.CHECK_CELL, item.corner, femtojoules(item.grown),
             femtojoules(item.expected), f"{100 * item.difference:.2f} %",
             f"{100 * arcs.CHECK_TOLERANCE:g} %", ARC_RUN] for item in loads]


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def grid(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    def line(items):
        return "| " + " | ".join(str(item).ljust(width)
                                 for item, width in zip(items, widths)) + " |"
    return "\n".join([rule, line(header), rule.replace("-", "="),
                      *[line(row) + "\n" + rule for row in rows]])


def title(text, mark):
    return [text, mark * len(text), ""]


def wrapped(*parts):
    return textwrap.wrap(" ".join(part for part in parts if part), WRAP,
                         break_long_words=False, break_on_hyphens=False)


@dataclass
class Tables:
    leakage: list
    area: list
    delay: list
    energy: list
    capacitance: list
    second: list
    loads: list
    sites: dict
    sizes: dict
    verdicts: list
    cells: tuple = ()


def pairings(cells):
    """Sentences on the cells set against more than one kit cell or on other pins."""
    sentences = []
    for cell in cells:
        if len(cell.kit) < 2 and not cell.kit_pins:
            continue
        text = f"{cell.name} is set against {' and '.join(cell.kit)}"
        if len(cell.kit) > 1:
            text += " together, summed state by state"
        pins = []
        for name, drives in cell.kit_pins:
            pins += [f"the {pin} pin of {short(name)} on {driver}" if index == 0
                     else f"its {pin} pin on {driver}"
                     for index, (pin, driver) in enumerate(drives)]
        if len(pins) > 1:
            text += ", with " + ", ".join(pins[:-1]) + " and " + pins[-1]
        elif pins:
            text += ", with " + pins[0]
        sentences.append(text + ".")
    return " ".join(sentences)


def shared(cells):
    """Sentences on how the figures of a cell with more than one kit cell are summed."""
    sentences = []
    for cell in cells:
        if len(cell.kit) < 2:
            continue
        names = [short(name) for name in cell.kit]
        sentences.append(
            f"Each arc is listed once per output that it moves, so an input edge that "
            f"moves {' and '.join(cell.outputs)} together has the C VDD^2 of both loads "
            f"taken off and enters the mean of {cell.name} once for each output. The kit "
            f"side of {cell.name} is the mean of {' plus the mean of '.join(names)}.")
    return " ".join(sentences)


def document(tables, record, corners):
    options = ", ".join(f"{key} {value:g}" for key, value in OPTIONS.items())
    timing, check = arcs.TIMING, arcs.CHECK_TIMING
    low, high = (round(100 * level) for level in arcs.TRANSITION_LEVELS)
    middle = round(100 * arcs.DELAY_LEVEL)
    decks = shown(arcs.SECONDS)
    added = (arcs.CHECK_LOADS[1] - arcs.CHECK_LOADS[0]) * 1e15
    rule = "   " + "-" * 75
    lines = ["..", rule, "   comparison.rst : central cells against sky130_fd_sc_hd", rule, "",
             "..", "   Generated by 'python -m cotune.compare' from the leakage tables in",
             "   build/leakage and the arc tables in build/arcs. It must not be edited",
             "   by hand.", ""]
    lines += title("Comparison with sky130_fd_sc_hd", "=")
    lines += title("1. Method", "-")
    lines += wrapped(
        "Every central cell is set against its nearest sky130_fd_sc_hd cell after "
        "extraction. The kit cells are cut from the kit's GDS into build/kit, "
        "extracted by 'signoff extract' through signoff/kit.toml, and measured by "
        "the same leakage study as the co12t cells, in one ngspice session per corner.",
        pairings(tables.cells), "A ratio below 1 favours co12t.")
    lines += [""] + wrapped(
        "Delay, switching energy and input capacitance come from the arc bench "
        "(section 5), which measures every arc of the central cells with inputs and "
        "of their kit cells on the extracted netlists. Each co12t output is set "
        "against the kit output that has its function, with the kit pins driven as "
        "above.") + [""]

    lines += title("2. Runs", "-")
    lines += ["Every figure below names its run. The runs are given in the following",
              "table.", ""]
    lines += [grid(["Run", "Item", "Value"], [
        [RUN, "commands", "make leakage"],
        ["", "sources", record["sources"]],
        ["", "date", record["date"]],
        ["", "simulator", f"{record['ngspice']}, one thread"],
        ["", "models", f"{record['kit']} libs.tech/combined"],
        ["", "corners", ", ".join(f"{entry.name} ({entry.vdd:.2f} V, {entry.temp:g} C)"
                                  for entry in corners)],
        ["", "solver", options],
        [ARC_RUN, "commands", "make arcs (python -m cotune.arcs, then --check)"],
        ["", "sources", record["sources"]],
        ["", "date", record["date"]],
        ["", "simulator", f"{record['ngspice']}, one thread"],
        ["", "models", f"{record['kit']} libs.tech/combined"],
        ["", "corners", "as in " + RUN],
        ["", "solver", f"ngspice defaults, maximum step {timing.max_step * 1e12:g} ps "
                       f"({check.max_step * 1e12:g} ps in the load check)"],
        ["", "held states", f"solved as in {RUN}"],
    ]), ""]

    lines += title("3. Leakage", "-")
    lines += ["Leakage is VDD times the current drawn from VPWR and VPB together, in pW,",
              "with the state that gives it. The following table gives the worst, least",
              "and mean state of both sides and their ratio.", ""]
    lines += [grid(["Cell", "Corner", "Entry", "co12t", "State", "Kit", "State", "Ratio",
                    "Run"], tables.leakage), ""]

    lines += title("4. Area", "-")
    rows = " and ".join(f"{width:g} um for {site}" for site, width in tables.sites.items())
    lines += wrapped(
        "The area is the LEF SIZE of each side, and the width is counted in each "
        f"side's own sites, whose widths come from the site LEF ({rows}). The kit "
        "cells of one co12t cell are counted side by side. The following table gives "
        "the areas in um2.") + [""]
    lines += [grid(["Cell", "Kit side", "co12t", "Sites", "Kit", "Sites", "Area ratio",
                    "Width ratio", "Run"], tables.area), ""]

    lines += title("5. Arc bench", "-")
    lines += wrapped(
        "Every cell of a corner shares one ngspice session on its extracted netlist. "
        "An arc is one input switching while the other inputs are held at a side state "
        "in which an output follows it. Each arc drives an instance of its own, whose "
        "switching input is a straight ramp from rail to rail that rises and falls once per "
        "cycle. The bench is given in the following table.") + [""]
    lines += [grid(["Item", "Value"], [
        ["input ramp", f"{arcs.RAMP * 1e12:g} ps from {low} % to {high} % "
                       f"({arcs.FULL_RAMP * 1e12:.2f} ps rail to rail), within "
                       f"{100 * arcs.RAMP_TOLERANCE:g} %"],
        ["side inputs", "held at the rails"],
        ["load", f"{arcs.LOAD * 1e15:g} fF on every output"],
        ["delay", f"input {middle} % to output {middle} %"],
        ["transition", f"output {low} % to {high} %"],
        ["supplies", "VPWR and VPB at VDD from sources of their own, VGND and VNB at 0 V"],
        ["window", f"{timing.half_period * 1e9:g} ns from the start of each input edge"],
        ["edges", f"cycle {arcs.MEASURED_CYCLE} of {arcs.CYCLES} from the DC state, "
                  f"cycle {arcs.REPEAT_CYCLE} within {100 * arcs.CYCLE_TOLERANCE:g} %"],
    ]), ""]
    lines += wrapped(
        "The energy of an input edge is VDD times the charge drawn from VPWR and VPB "
        "over the edge's window, less the DC leakage of the two states that the edge "
        "joins. Both states are solved in operating points in the same session, at "
        "the leakage study's tolerances, and the state before the edge is taken to "
        "leak until the input crosses mid-supply, the state after it for the rest of "
        "the window. Nothing else is taken off, so the current that still flows at "
        "the window's end counts up to the end and no further. That current charges "
        "an inner node which a pass device has left a threshold short of its rail, "
        "and it falls off so slowly that the energy grows by about 0.4 % at tt and "
        "0.5 % to 1 % at ss for each doubling of the window (signoff/pending, "
        "arcs:energy_window). The switching energy of an arc is the energy "
        "of the input's rise plus that of its fall, less C VDD^2 for each output that "
        "toggles, so the charge that the load keeps is not counted. A cell's energy "
        "figure is the mean over its arcs. The input capacitance of a pin is the "
        "charge drawn through its source over an edge's window, divided by VDD, and "
        "the largest over the pin's arcs and edges is given.") + [""]
    lines += wrapped(
        "Two checks stop 'make arcs'. The worst arc of "
        f"{' and of '.join(arcs.SECOND_CELLS)} at {arcs.SECOND_CORNER} is held to a "
        f"second deck for each cell, kept in {decks} and written apart from the bench, "
        f"within {100 * arcs.SECOND_TOLERANCE:g} % in delay and in transition. The "
        "following table gives both figures in ps.") + [""]
    lines += [grid(["Deck", "Cell", "Arc", "Figure", "cotune.arcs", "Second deck",
                    "Difference", "Limit", "Run"], tables.second), ""]
    lines += wrapped(
        f"The energy of {arcs.CHECK_CELL} is measured again with a load {added:g} fF "
        f"larger, in windows of {check.half_period * 1e9:g} ns so that the output "
        "settles. Its rise-plus-fall energy must grow by the added C VDD^2 within "
        f"{100 * arcs.CHECK_TOLERANCE:g} %. The following table gives both figures "
        "in fJ.") + [""]
    lines += [grid(["Cell", "Corner", "Growth", "C VDD^2", "Difference", "Limit", "Run"],
                   tables.loads), ""]

    lines += title("6. Delay", "-")
    lines += wrapped(
        "The following table gives the worst arc of each co12t output and of the kit "
        "output set against it, in ps. Kit arcs are named by the kit's own pins.") + [""]
    lines += [grid(["Cell", "Corner", "Output / kit output", "co12t", "Arc", "Kit", "Arc",
                    "Ratio", "Run"], tables.delay), ""]

    lines += title("7. Switching energy", "-")
    lines += wrapped(shared(tables.cells),
                     "The following table gives the mean switching energy of both sides "
                     "in fJ.") + [""]
    lines += [grid(["Cell", "Corner", "Kit side", "co12t", "Kit", "Ratio", "Run"],
                   tables.energy), ""]

    lines += title("8. Input capacitance", "-")
    lines += wrapped(
        "The kit figure of a co12t pin is the sum over the kit pins that it drives. The "
        "following table gives the largest pin of each side in fF, with the kit pins "
        "that make up the kit figure.") + [""]
    lines += [grid(["Cell", "Corner", "co12t", "Pin", "Kit", "Pin", "Ratio", "Run"],
                   tables.capacitance), ""]

    lines += title(f"9. Sizing of {SIZED}", "-")
    lines += [
        f"{SIZED} is sized for leakage against sky130_fd_sc_hd__inv_1. Its",
        "worst state at tt is the off hvt pull-up, which leaks mostly by GIDL into",
        "VPB, so the pull-up is drawn longer than the kit's (co12t device leakage,",
        "section 2). The devices are given in the following table.", ""]
    lines += [grid(["Device", "Model", "W (um)", "L (um)", "Fingers"], tables.sizes), ""]
    lines += ["The limits are ratios to sky130_fd_sc_hd__inv_1 on the same benches, and",
              "a missed limit stops the comparison. The following table gives each",
              "figure with its limit.", ""]
    lines += [grid(["Figure", "Corner", "co12t", "Kit", "Ratio", "Limit", "Verdict", "Run"],
                   verdict_rows(tables.verdicts)), ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def comparison(tables=TABLES, lef=LEF, folder=ARCS, second=None, loads=None):
    cells = [cell for cell in load_cells().values() if cell.central]
    corners = load_corners()
    names = {name for cell in cells for name in (cell.name, *cell.kit)}
    found = {name: read_table(Path(tables) / f"{name}.csv") for name in sorted(names)}

    leakage_rows, area_rows, worst, sites = [], [], {}, {}
    for cell in cells:
        for corner in corners:
            for name in (cell.name, *cell.kit):
                if corner.name not in found[name]:
                    raise CompareError(f"{name}: no {corner.name} rows in its table")
            ours = side(found[cell.name][corner.name]["state"])
            theirs = side(kit_states(cell, cell.kit, found, corner.name))
            if cell.name == SIZED:
                worst[corner.name] = (ours.worst[1], theirs.worst[1])
            for entry in ("worst", "least"):
                mine, kit = getattr(ours, entry), getattr(theirs, entry)
                leakage_rows.append([cell.name, corner.name, entry, picowatts(mine[1]),
                                     mine[0], picowatts(kit[1]), kit[0],
                                     shown_ratio(ratio(mine[1], kit[1])), RUN])
            leakage_rows.append([cell.name, corner.name, "mean", picowatts(ours.mean), "",
                                 picowatts(theirs.mean), "",
                                 shown_ratio(ratio(ours.mean, theirs.mean)), RUN])
        footprints = [our_footprint(cell.name, lef), *map(kit_footprint, cell.kit)]
        for item in footprints:
            sites[item.site] = item.site_width
        area_rows.append(area_row(cell, footprints[0], footprints[1:]))

    arced = [cell for cell in cells if cell.inputs]
    results = arc_results(sorted({name for cell in arced for name in (cell.name, *cell.kit)}),
                          folder)
    delay, energy, capacitance = [], [], []
    for cell in arced:
        for corner in corners:
            measured = figures(cell, results, corner.name)
            delay += delay_rows(cell, corner.name, measured)
            energy.append(energy_row(cell, corner.name, measured))
            capacitance.append(capacitance_row(cell, corner.name, measured))

    sized = next((cell for cell in arced if cell.name == SIZED), None)
    if sized is None:
        raise CompareError(f"{SIZED} is not a central cell of the cell table")
    if len(sized.kit) != 1:
        raise CompareError(f"{SIZED}: its delay is held to one kit cell, not "
                           f"{len(sized.kit)}")
    delays = {corner.name: tuple(at_corner(results, name, corner.name).worst.delay
                                 for name in (SIZED, sized.kit[0]))
              for corner in corners}

    seconds = read_second(Path(second or Path(folder) / "second.csv"), results)
    checks = read_loads(Path(loads or Path(folder) / "load.csv"),
                        [corner.name for corner in corners])
    return Tables(leakage_rows, area_rows, delay, energy, capacitance,
                  second_rows(seconds), load_rows(checks), sites,
                  sizing_rows(load_sizes(SIZED), load_rules()), judge(worst, delays),
                  tuple(cells)), corners


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.compare",
        description="Leakage, area, delay, switching energy and input capacitance of "
                    "the central cells against the kit.")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="file to write")
    arguments = parser.parse_args(argv)
    try:
        tables, corners = comparison()
        found = misses(tables.verdicts)
        if found:
            for problem in found:
                print(f"error: {problem}", file=sys.stderr)
            return 1
        text = document(tables, run_record(), corners)
    except (CompareError, ArcError, LeakageError, SpiceError, RuleError,
            kitcells.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"{shown(arguments.output)}: {len(tables.leakage)} leakage rows, "
          f"{len(tables.area)} area rows, {len(tables.delay)} delay rows, "
          f"{len(tables.energy)} energy rows, {SIZED} within its "
          f"{len(tables.verdicts)} sizing limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
