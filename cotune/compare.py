# ------------------------------------------------------------------------------
# compare.py : central cells against sky130_fd_sc_hd
# ------------------------------------------------------------------------------

import argparse
import datetime
import functools
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from cotune import ROOT, kitcells, shown, spice
from cotune.leakage import OPTIONS, LeakageError, read_table, summary
from cotune.rules import RuleError, load_cells
from cotune.spice import SpiceError, load_corners

TABLES = ROOT / "build" / "leakage"
LEF = ROOT / "lef"
OUTPUT = ROOT / "doc" / "comparison.rst"
RUN = "L1"

# Kit pins driven by another co12t input than their namesake. GT = A & !B is
# nor2b_1 (Y = !A & B_N) with its A on B and its B_N on A.
KIT_PINS = {
    ("co12t_cmp1_1", "sky130_fd_sc_hd__nor2b_1"): {"A": "B", "B_N": "A"},
}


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
            pins = KIT_PINS.get((cell.name, name), {})
            inputs = kit_inputs(name)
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
            "ngspice": spice.version()}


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


def document(leakage_rows, area_rows, record, corners):
    options = ", ".join(f"{key} {value:g}" for key, value in OPTIONS.items())
    rule = "   " + "-" * 75
    lines = ["..", rule, "   comparison.rst : central cells against sky130_fd_sc_hd", rule, "",
             "..", "   Generated by 'python -m cotune.compare' from the leakage tables in",
             "   build/leakage. It must not be edited by hand.", ""]
    lines += title("Comparison with sky130_fd_sc_hd", "=")
    lines += title("1. Method", "-")
    lines += [
        "Every central cell is set against its nearest sky130_fd_sc_hd cell after",
        "extraction. The kit cells are cut from the kit's GDS into build/kit,",
        "extracted by 'signoff extract' through signoff/kit.toml, and measured by",
        "the same leakage study as the co12t cells, in one ngspice session per",
        "corner. co12t_cmp1_1 is set against sky130_fd_sc_hd__xnor2_1 and",
        "sky130_fd_sc_hd__nor2b_1 together, summed state by state, with the A pin",
        "of nor2b_1 on B and its B_N pin on A. A ratio below 1 favours co12t.",
        "", "Delay and switching energy are compared once the characteriser exists.", ""]

    lines += title("2. Run", "-")
    lines += [f"Every figure below names run {RUN}, which is given in the following table.",
              ""]
    lines += [grid(["Run", "Item", "Value"], [
        [RUN, "commands", "make leakage, then python -m cotune.compare"],
        ["", "sources", record["sources"]],
        ["", "date", record["date"]],
        ["", "simulator", f"{record['ngspice']}, one thread"],
        ["", "models", "sky130A libs.tech/combined"],
        ["", "corners", ", ".join(f"{entry.name} ({entry.vdd:.2f} V, {entry.temp:g} C)"
                                  for entry in corners)],
        ["", "solver", options],
    ]), ""]

    lines += title("3. Leakage", "-")
    lines += ["Leakage is VDD times the current drawn from VPWR and VPB together, in pW,",
              "with the state that gives it. The following table gives the worst, least",
              "and mean state of both sides and their ratio.", ""]
    lines += [grid(["Cell", "Corner", "Entry", "co12t", "State", "Kit", "State", "Ratio",
                    "Run"], leakage_rows), ""]

    lines += title("4. Area", "-")
    lines += ["The following table gives the cell areas from the LEF SIZE of both sides,",
              "in um2.", ""]
    lines += [grid(["Cell", "Kit side", "co12t", "Kit", "Ratio", "Run"], area_rows), ""]
    return "\n".join(lines)


def comparison(tables=TABLES, lef=LEF):
    cells = [cell for cell in load_cells().values() if cell.central]
    corners = load_corners()
    names = {name for cell in cells for name in (cell.name, *cell.kit)}
    found = {name: read_table(Path(tables) / f"{name}.csv") for name in sorted(names)}

    leakage_rows, area_rows = [], []
    for cell in cells:
        for corner in corners:
            for name in (cell.name, *cell.kit):
                if corner.name not in found[name]:
                    raise CompareError(f"{name}: no {corner.name} rows in its table")
            ours = side(found[cell.name][corner.name]["state"])
            theirs = side(kit_states(cell, cell.kit, found, corner.name))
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
    return leakage_rows, area_rows, corners


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.compare",
        description="Leakage and area of the central cells against the kit.")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="file to write")
    arguments = parser.parse_args(argv)
    try:
        leakage_rows, area_rows, corners = comparison()
        text = document(leakage_rows, area_rows, run_record(), corners)
    except (CompareError, LeakageError, SpiceError, RuleError, kitcells.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"{shown(arguments.output)}: {len(leakage_rows)} leakage rows, "
          f"{len(area_rows)} area rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
