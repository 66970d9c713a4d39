# ------------------------------------------------------------------------------
# compare.py : central cells against sky130_fd_sc_hd
# ------------------------------------------------------------------------------

import argparse
import datetime
import functools
import itertools
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from cotune import ROOT, delay, kitcells, shown, spice
from cotune.delay import DelayError, read_second
from cotune.kit import kit_path
from cotune.layout import load_sizes
from cotune.leakage import OPTIONS, LeakageError, read_table, summary
from cotune.netlist import finger_model
from cotune.rules import RuleError, load_cells, load_rules
from cotune.spice import SpiceError, load_corners

TABLES = ROOT / "build" / "leakage"
DELAYS = ROOT / "build" / "delay"
LEF = ROOT / "lef"
OUTPUT = ROOT / "doc" / "comparison.rst"
RUN = "L1"
DELAY_RUN = "D1"
WRAP = 74

# ------------------------------------------------------------------------------
# Sizing limits of co12t_inv_1
# ------------------------------------------------------------------------------

# Each limit is a ratio to the kit cell of co12t_inv_1 on the same bench. A
# miss stops the comparison.

SIZED = "co12t_inv_1"


@dataclass(frozen=True)
class Limit:
    figure: str
    corners: tuple
    ratio: float


#                 figure                 corners        ratio at most
LIMITS = (
    Limit("worst-state leakage",  ("tt",),       0.33),
    Limit("worst-state leakage",  ("ss",),       1.00),
    Limit("slower output edge",   ("tt", "ss"),  1.20),
)


class CompareError(Exception):
    pass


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


def kit_states(cell, kit_names, tables, corner):
    """Kit leakage per co12t input state, summed over the kit cells that stand in."""
    totals = {}
    for vector in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = dict(zip(cell.inputs, vector))
        total = 0.0
        for name in kit_names:
            pins = cell.drivers(name)
            inputs = kit_inputs(name)
            stray = [pin for pin in pins if pin not in inputs]
            if stray:
                raise CompareError(f"{cell.name}: kit_pins gives {name} the pins "
                                   f"{' '.join(stray)}, which are not its inputs")
            drivers = [pins.get(pin, pin) for pin in inputs]
            unknown = [pin for pin in drivers if pin not in levels]
            if unknown:
                raise CompareError(f"{name}: no co12t input drives {' '.join(unknown)}")
            label = " ".join(f"{pin}={levels[driver]}"
                             for pin, driver in zip(inputs, drivers)) or "none"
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
# Delay of both sides
# ------------------------------------------------------------------------------

def slower(edges):
    """Name and delay of the slower output edge of {edge: Edge}."""
    edge = max(delay.EDGES, key=lambda name: edges[name].delay)
    return edge, edges[edge].delay


def delay_tables(cell, folder=DELAYS):
    """{cell name: {corner: {edge: Edge}}} of a co12t cell and its one kit cell."""
    if len(cell.kit) != 1:
        raise CompareError(f"{cell.name}: its delay is compared with one kit cell, "
                           f"not {len(cell.kit)}")
    return {name: delay.read_table(Path(folder) / f"{name}.csv")
            for name in (cell.name, cell.kit[0])}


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
    {corner: (our edges, their edges)}.
    """
    verdicts = []
    for limit in limits:
        for corner in limit.corners:
            if limit.figure == "slower output edge":
                if corner not in delays:
                    raise CompareError(f"{SIZED}: no delay at {corner}")
                ours, theirs = (slower(edges)[1] for edges in delays[corner])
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

def lef_area(text, name, where):
    block = kitcells.macro_block(text, name, where)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block, re.M)
    if not size:
        raise CompareError(f"{shown(where)}: MACRO {name} has no SIZE")
    try:
        return float(size.group(1)) * float(size.group(2))
    except ValueError:
        raise CompareError(f"{shown(where)}: MACRO {name} SIZE is not a number") from None


def our_area(name, folder=LEF):
    path = Path(folder) / f"{name}.lef"
    try:
        return lef_area(path.read_text(), name, path)
    except FileNotFoundError:
        raise CompareError(f"{shown(path)}: file not found") from None


@functools.cache
def kit_lef():
    path = kitcells.library_file("lef")
    return kitcells.read_text(path, "LEF"), path


def kit_area(name):
    text, path = kit_lef()
    return lef_area(text, name, path)


# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------

def run_record():
    return {"sources": spice.sources(), "date": datetime.date.today().isoformat(),
            "ngspice": spice.version(), "kit": kit_path().name}


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def picowatts(value):
    return f"{value * 1e12:.3f}"


def shown_ratio(value):
    return "n/a" if value is None else f"{value:.2f}"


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


@dataclass
class Tables:
    leakage: list
    area: list
    delay: list
    transition: list
    second: tuple
    sizes: dict
    verdicts: list
    cells: tuple = ()


def picoseconds(value):
    return f"{value * 1e12:.2f}"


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
        leakage = verdict.limit.figure != "slower output edge"
        shown_value = picowatts if leakage else picoseconds
        rows.append([f"{verdict.limit.figure} ({'pW' if leakage else 'ps'})",
                     verdict.corner, shown_value(verdict.ours), shown_value(verdict.theirs),
                     f"{verdict.ratio:.3f}", f"{verdict.limit.ratio:.2f}",
                     "met" if verdict.met else "missed",
                     RUN if leakage else DELAY_RUN])
    return rows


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
            short = name.replace("sky130_fd_sc_hd__", "")
            pins += [f"the {pin} pin of {short} on {driver}" if index == 0
                     else f"its {pin} pin on {driver}"
                     for index, (pin, driver) in enumerate(drives)]
        if len(pins) > 1:
            text += ", with " + ", ".join(pins[:-1]) + " and " + pins[-1]
        elif pins:
            text += ", with " + pins[0]
        sentences.append(text + ".")
    return " ".join(sentences)


def document(tables, record, corners):
    options = ", ".join(f"{key} {value:g}" for key, value in OPTIONS.items())
    rule = "   " + "-" * 75
    lines = ["..", rule, "   comparison.rst : central cells against sky130_fd_sc_hd", rule, "",
             "..", "   Generated by 'python -m cotune.compare' from the leakage tables in",
             "   build/leakage and the delay tables in build/delay. It must not be",
             "   edited by hand.", ""]
    lines += title("Comparison with sky130_fd_sc_hd", "=")
    lines += title("1. Method", "-")
    method = [
        "Every central cell is set against its nearest sky130_fd_sc_hd cell after "
        "extraction. The kit cells are cut from the kit's GDS into build/kit, "
        "extracted by 'signoff extract' through signoff/kit.toml, and measured by "
        "the same leakage study as the co12t cells, in one ngspice session per corner.",
        pairings(tables.cells), "A ratio below 1 favours co12t."]
    lines += textwrap.wrap(" ".join(part for part in method if part), WRAP,
                           break_long_words=False, break_on_hyphens=False)
    lines += [
        "",
        f"The delay of {SIZED} and its kit cell is measured on a transient bench",
        "of their own (section 5) until the characteriser exists. Switching",
        "energy, and the delay of the other cells, are compared once the",
        "characteriser exists.", ""]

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
        [DELAY_RUN, "commands", "make delay (python -m cotune.delay, then --check)"],
        ["", "sources", record["sources"]],
        ["", "date", record["date"]],
        ["", "simulator", f"{record['ngspice']}, one thread"],
        ["", "models", f"{record['kit']} libs.tech/combined"],
        ["", "corners", "as in " + RUN],
        ["", "solver", f"ngspice defaults, maximum step {delay.MAX_STEP * 1e12:g} ps"],
    ]), ""]

    lines += title("3. Leakage", "-")
    lines += ["Leakage is VDD times the current drawn from VPWR and VPB together, in pW,",
              "with the state that gives it. The following table gives the worst, least",
              "and mean state of both sides and their ratio.", ""]
    lines += [grid(["Cell", "Corner", "Entry", "co12t", "State", "Kit", "State", "Ratio",
                    "Run"], tables.leakage), ""]

    lines += title("4. Area", "-")
    lines += ["The following table gives the cell areas from the LEF SIZE of both sides,",
              "in um2.", ""]
    lines += [grid(["Cell", "Kit side", "co12t", "Kit", "Ratio", "Run"], tables.area), ""]

    low, high = (round(100 * level) for level in delay.TRANSITION_LEVELS)
    lines += title("5. Delay", "-")
    lines += [
        "Both cells of each corner share one ngspice session on their extracted",
        "netlists. The input is a straight ramp from rail to rail, and every edge",
        "is measured in the second input cycle from the DC state, with the",
        "third cycle held to it. The bench is given in the following table.", ""]
    lines += [grid(["Item", "Value"], [
        ["input ramp", f"{delay.RAMP * 1e12:g} ps from {low} % to {high} % "
                       f"({delay.FULL_RAMP * 1e12:.2f} ps rail to rail)"],
        ["load", f"{delay.LOAD * 1e15:g} fF on the output"],
        ["delay", f"input {round(100 * delay.DELAY_LEVEL)} % to output "
                  f"{round(100 * delay.DELAY_LEVEL)} %"],
        ["transition", f"output {low} % to {high} %"],
        ["wells", "VPB on VPWR, VNB on VGND"],
        ["edges", f"second cycle, third within {100 * delay.CYCLE_TOLERANCE:g} %"],
    ]), ""]
    lines += ["The following table gives the output rise and fall delays of both sides",
              "in ps, the slower of the two, and the ratio of the slower edges.", ""]
    lines += [grid(["Cell", "Corner", "co12t rise", "co12t fall", "co12t slower",
                    "Kit rise", "Kit fall", "Kit slower", "Ratio", "Run"],
                   tables.delay), ""]
    lines += ["The output transitions on the same bench are given in the following",
              "table, in ps.", ""]
    lines += [grid(["Cell", "Corner", "co12t rise", "co12t fall", "Kit rise", "Kit fall",
                    "Run"], tables.transition), ""]
    deck, ours, second, difference = tables.second
    lines += [
        f"The rise delay of {SIZED} at tt is held to a second deck, which is",
        f"written apart from the bench and kept as tests/cases/delay/{deck}. Its",
        "input is a pulse that rests high, its step is finer, and its 50 %",
        "crossings are interpolated in Python from the waveform that ngspice",
        "writes. The following table gives both figures in ps.", ""]
    lines += [grid(["Figure", "cotune.delay", "Second deck", "Difference", "Limit", "Run"], [
        [f"{SIZED} rise delay at tt", picoseconds(ours), picoseconds(second),
         f"{100 * difference:.2f} %", f"{100 * delay.SECOND_TOLERANCE:g} %", DELAY_RUN],
    ]), ""]

    lines += title(f"6. Sizing of {SIZED}", "-")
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


def comparison(tables=TABLES, lef=LEF, delays=DELAYS, second=None):
    cells = [cell for cell in load_cells().values() if cell.central]
    corners = load_corners()
    names = {name for cell in cells for name in (cell.name, *cell.kit)}
    found = {name: read_table(Path(tables) / f"{name}.csv") for name in sorted(names)}

    leakage_rows, area_rows, worst = [], [], {}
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
        mine = our_area(cell.name, lef)
        kit = sum(kit_area(name) for name in cell.kit)
        area_rows.append([cell.name, " + ".join(name.replace("sky130_fd_sc_hd__", "")
                                                for name in cell.kit),
                          f"{mine:.3f}", f"{kit:.3f}", shown_ratio(ratio(mine, kit)), RUN])

    sized = next((cell for cell in cells if cell.name == SIZED), None)
    if sized is None:
        raise CompareError(f"{SIZED} is not a central cell of the cell table")
    measured = delay_tables(sized, delays)
    delay_rows, transition_rows, edges = [], [], {}
    for corner in corners:
        pair = []
        for name in (sized.name, sized.kit[0]):
            if corner.name not in measured[name]:
                raise CompareError(f"{name}: no {corner.name} rows in its delay table")
            pair.append(measured[name][corner.name])
        edges[corner.name] = tuple(pair)
        ours, theirs = pair
        delay_rows.append([sized.name, corner.name,
                           *(picoseconds(ours[edge].delay) for edge in delay.EDGES),
                           picoseconds(slower(ours)[1]),
                           *(picoseconds(theirs[edge].delay) for edge in delay.EDGES),
                           picoseconds(slower(theirs)[1]),
                           shown_ratio(ratio(slower(ours)[1], slower(theirs)[1])), DELAY_RUN])
        transition_rows.append([sized.name, corner.name,
                                *(picoseconds(ours[edge].transition) for edge in delay.EDGES),
                                *(picoseconds(theirs[edge].transition)
                                  for edge in delay.EDGES), DELAY_RUN])

    return Tables(leakage_rows, area_rows, delay_rows, transition_rows,
                  read_second(second or Path(delays) / "second.csv"),
                  sizing_rows(load_sizes(SIZED), load_rules()), judge(worst, edges),
                  tuple(cells)), corners


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.compare",
        description="Leakage, area and delay of the central cells against the kit.")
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
    except (CompareError, DelayError, LeakageError, SpiceError, RuleError,
            kitcells.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"{shown(arguments.output)}: {len(tables.leakage)} leakage rows, "
          f"{len(tables.area)} area rows, {len(tables.delay)} delay rows, "
          f"{SIZED} within its {len(tables.verdicts)} sizing limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
