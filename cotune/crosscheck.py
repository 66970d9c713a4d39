# ------------------------------------------------------------------------------
# crosscheck.py : bench figures against second simulations
# ------------------------------------------------------------------------------

# Sign-off runs the project's benches and judges their rows, but the figures
# are defined by the decks themselves, so a swapped pair of margins or a wrong
# sign in a deck would be signed off. Each bench row is therefore recomputed
# at one corner from a simulation written apart from its deck.

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from cotune import ROOT, shown, spice
from cotune.inputs import read_subcircuit
from cotune.rules import RuleError
from cotune.spice import Figures, Job, SpiceError

VALUES = ROOT / "build" / "signoff" / "cotune" / "spec" / "values.csv"
EXTRACTED = ROOT / "build" / "extracted"
TIE_DECK = ROOT / "benches" / "conb_1_dc.sp"
CORNER = "tt"
EXTRACTED_NETLIST = "layout"
TOLERANCE = 0.01
SWEEP_STEP = 0.002

SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
LOAD_LINE = re.compile(r"^\.param\s+load\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class CrossError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sign-off values
# ------------------------------------------------------------------------------

def read_values(path=VALUES):
    """{(row, corner): value} of the extracted layout, from sign-off's spec table."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise CrossError(f"{shown(path)}: file not found (run make signoff)") from None
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise CrossError(f"{shown(path)}: not a sign-off spec table")
    header = rows[0]
    if "netlist" not in header:
        raise CrossError(f"{shown(path)}: no netlist column")
    column = header.index("netlist")

    # A schematic row carries the name of its layout row, so it would
    # otherwise be compared with a simulation of the extracted netlist.
    values, lines = {}, {}
    for number, row in enumerate(rows[1:], 2):
        where = f"{shown(path)}:{number}"
        if len(row) != len(header):
            raise CrossError(f"{where}: {len(row)} fields, expected {len(header)}")
        name, corner = row[0], row[1]
        if row[column] != EXTRACTED_NETLIST:
            raise CrossError(f"{where}: row {name} at {corner} is from the "
                             f"'{row[column]}' netlist, not the extracted layout")
        if (name, corner) in lines:
            raise CrossError(f"{where}: row {name} at {corner} is given again (first "
                             f"on line {lines[name, corner]})")
        try:
            value = float(row[2])
        except ValueError:
            raise CrossError(f"{where}: value '{row[2]}' is not a number") from None
        if not math.isfinite(value):
            raise CrossError(f"{where}: value is {row[2]}")
        values[(name, corner)] = value
        lines[(name, corner)] = number
    return values


# ------------------------------------------------------------------------------
# DC transfer
# ------------------------------------------------------------------------------

def crossing(xs, ys, level, start=0, rising=None):
    """First x from index start where ys passes level, linearly interpolated."""
    for index in range(start, len(xs) - 1):
        low, high = ys[index] - level, ys[index + 1] - level
        if low == 0:
            return xs[index], index
        if (low < 0 < high and rising is not False) or (low > 0 > high and rising is not True):
            share = low / (low - high)
            return xs[index] + share * (xs[index + 1] - xs[index]), index
    raise CrossError(f"the curve never passes {level:g}")


def interpolate(xs, ys, x):
    for index in range(len(xs) - 1):
        if xs[index] <= x <= xs[index + 1]:
            share = (x - xs[index]) / (xs[index + 1] - xs[index])
            return ys[index] + share * (ys[index + 1] - ys[index])
    raise CrossError(f"{x:g} lies outside the sweep")


def transfer(inputs, outputs, supply):
    """Threshold, unity-gain margins and peak gain of one transfer curve."""
    if len(inputs) != len(outputs) or len(inputs) < 5:
        raise CrossError("a transfer curve needs at least five points")
    if any(second <= first for first, second in zip(inputs, inputs[1:])):
        raise CrossError("the input sweep does not rise")

    # gain at the midpoints of the sweep
    middles = [(first + second) / 2 for first, second in zip(inputs, inputs[1:])]
    gains = [(outputs[index + 1] - outputs[index]) / (inputs[index + 1] - inputs[index])
             for index in range(len(inputs) - 1)]

    threshold, _ = crossing(inputs, [out - vin for vin, out in zip(inputs, outputs)], 0.0)
    low_input, index = crossing(middles, gains, -1.0, rising=False)
    high_input, _ = crossing(middles, gains, -1.0, start=index + 1, rising=True)
    high_output = interpolate(inputs, outputs, low_input)
    low_output = interpolate(inputs, outputs, high_input)
    return {
        "vm_fraction":  threshold / supply,
        "nml_fraction": (low_input - low_output) / supply,
        "nmh_fraction": (high_output - high_input) / supply,
        "gain_peak":    -min(gains),
    }


def transfer_job(cell, netlist, corner, name):
    count = round(corner.vdd / SWEEP_STEP)
    lines = [f"* {cell} transfer, second simulation, {corner.name}"]
    lines += spice.model_lines(corner)
    lines += [f'.include "{netlist}"',
              f"vsupply supply 0 {corner.vdd:g}",
              "vin in 0 0",
              f"xcell in out supply 0 supply 0 {cell}"]
    figures = Figures()
    control = [f"dc vin 0 {count * SWEEP_STEP:g} {SWEEP_STEP:g}"]
    for index in range(count + 1):
        control += figures.add(f"in.{index}", f"v(in)[{index}]")
        control += figures.add(f"out.{index}", f"v(out)[{index}]")
    lines += [".control", *control, ".endc", ".end", ""]
    return Job(name, "\n".join(lines), figures.names)


def transfer_figures(values, corner):
    count = len([name for name in values if name.startswith("in.")])
    inputs = [values[f"in.{index}"] for index in range(count)]
    outputs = [values[f"out.{index}"] for index in range(count)]
    return transfer(inputs, outputs, corner.vdd)


# ------------------------------------------------------------------------------
# Tie levels
# ------------------------------------------------------------------------------

# Each output of the tie is held by one device whose gate sits at a rail
# while the other output is unloaded, so the device alone, at the same load,
# must give the same level. A figure is the move of the output in the
# direction that its load pushes it, so a load of the wrong sense reads
# negative.

TIE_CASES = {
    # figure       output  load into the output
    "hi_sink_mv":   ("HI", -1),
    "hi_source_mv": ("HI", +1),
    "lo_source_mv": ("LO", +1),
    "lo_sink_mv":   ("LO", -1),
}


def tie_devices(path, cell):
    try:
        ports, transistors, _ = read_subcircuit(path, cell)
    except RuleError as error:
        raise CrossError(str(error)) from None
    found = {}
    for output in ("HI", "LO"):
        drivers = [item for item in transistors if item.terminals[0] == output
                   or item.terminals[2] == output]
        if len(drivers) != 1:
            raise CrossError(f"{shown(path)}: {output} is driven by {len(drivers)} "
                             f"devices, expected one")
        found[output] = drivers[0]
    return found


def deck_load(path=TIE_DECK):
    """The load current that the tie bench applies, in A."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CrossError(f"{shown(path)}: file not found") from None
    found = LOAD_LINE.findall(text)
    if len(found) != 1:
        raise CrossError(f"{shown(path)}: expected one '.param load' line, found {len(found)}")
    match = re.fullmatch(r"([\d.]+(?:e[-+]?\d+)?)([munp]?)a?", found[0].lower())
    if not match:
        raise CrossError(f"{shown(path)}: load '{found[0]}' is not a current")
    try:
        value = float(match.group(1)) * SCALES[match.group(2)]
    except ValueError:
        raise CrossError(f"{shown(path)}: load '{found[0]}' is not a current") from None
    if value <= 0:
        raise CrossError(f"{shown(path)}: load '{found[0]}' is not positive")
    return value


def tie_job(cell, path, corner, name, load):
    devices = tie_devices(path, cell)
    lines = [f"* {cell} outputs, devices alone, {corner.name}"]
    lines += spice.model_lines(corner)
    lines += [f"vsupply supply 0 {corner.vdd:g}"]
    figures = Figures()
    control = ["op"]
    for figure, (output, sign) in TIE_CASES.items():
        device = devices[output]
        rail = "v(supply)" if output == "HI" else "0"
        tag = figure.split("_mv")[0]
        nodes = []
        for terminal, net in zip(("d", "g", "s", "b"), device.terminals):
            if net == output:
                nodes.append(f"{tag}_out")
            elif net in ("VPWR", "VPB", "HI"):
                nodes.append("supply")
            elif net in ("VGND", "VNB", "LO"):
                nodes.append("0")
            else:
                raise CrossError(f"{shown(path)}: {device.name} {terminal} is on "
                                 f"{net}, not a rail or an output")
        parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
        lines.append(f"x{tag} {' '.join(nodes)} {device.model} {parameters}")
        lines.append(f"i{tag} 0 {tag}_out {sign * load:g}")
        control += figures.add(figure, f"{1000 * sign:g} * (v({tag}_out) - {rail})")
    lines += [".control", *control, ".endc", ".end", ""]
    return Job(name, "\n".join(lines), figures.names)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    signoff: float
    second: float

    @property
    def error(self):
        if self.second == 0:
            return 0.0 if self.signoff == 0 else math.inf
        return abs(self.signoff - self.second) / abs(self.second)


def compare(rows, tolerance=TOLERANCE):
    return [f"{row.name}: sign-off {row.signoff:.5g} against {row.second:.5g} from the "
            f"second simulation, {100 * row.error:.2f} % apart (limit "
            f"{100 * tolerance:g} %)" for row in rows if row.error > tolerance]


def pair(values, figures, rows, corner):
    """Rows of the spec table beside the second simulation's figures."""
    found = []
    for name, figure in rows.items():
        if (name, corner) not in values:
            raise CrossError(f"row {name} has no value at {corner} in the sign-off "
                             f"spec table")
        if figure not in figures:
            raise CrossError(f"row {name}: the second simulation gave no {figure}")
        found.append(Row(name, figure, values[(name, corner)], figures[figure]))
    return found


# ------------------------------------------------------------------------------
# Benches checked
# ------------------------------------------------------------------------------

# cell, kind and the spec rows of its bench by the figure they bound
BENCHES = {
    "co12t_inv_1": ("transfer", {
        "inv_1_vm":   "vm_fraction",
        "inv_1_nml":  "nml_fraction",
        "inv_1_nmh":  "nmh_fraction",
        "inv_1_gain": "gain_peak",
    }),
    "co12t_conb_1": ("tie", {
        "conb_hi_sink":   "hi_sink_mv",
        "conb_hi_source": "hi_source_mv",
        "conb_lo_source": "lo_source_mv",
        "conb_lo_sink":   "lo_sink_mv",
    }),
}


def check(values_path=VALUES, extracted=EXTRACTED, runs=spice.RUNS, corner_name=CORNER):
    corner = spice.corner(corner_name)
    values = read_values(values_path)
    jobs = []
    for cell, (kind, _) in BENCHES.items():
        netlist = Path(extracted) / f"{cell}.spice"
        if not netlist.is_file():
            raise CrossError(f"{shown(netlist)}: extracted netlist not found")
        if kind == "transfer":
            jobs.append(transfer_job(cell, netlist, corner, f"crosscheck/{cell}"))
        else:
            jobs.append(tie_job(cell, netlist, corner, f"crosscheck/{cell}", deck_load()))
    outcomes = spice.run_all(jobs, runs)

    rows = []
    for (cell, (kind, bench_rows)), figures in zip(BENCHES.items(), outcomes):
        if kind == "transfer":
            figures = transfer_figures(figures, corner)
        rows += pair(values, figures, bench_rows, corner.name)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.crosscheck",
        description="Hold the bench rows of sign-off to second simulations.")
    parser.add_argument("--values", default=str(VALUES), help="sign-off spec table")
    arguments = parser.parse_args(argv)
    try:
        rows = check(arguments.values)
    except (CrossError, SpiceError, RuleError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"crosscheck: {row.name:16} {row.signoff:10.5g} {row.second:10.5g} "
              f"{100 * row.error:6.2f} %")
    found = compare(rows)
    for problem in found:
        print(f"crosscheck: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
