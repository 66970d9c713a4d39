# ------------------------------------------------------------------------------
# delay.py : transient delay of single-input inverting cells
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from cotune import ROOT, shown, spice
from cotune.leakage import EXTRACTED, LeakageError, subject
from cotune.rules import SUPPLIES, RuleError
from cotune.spice import Figures, Job, SpiceError

OUTPUT = ROOT / "build" / "delay"
SECOND_DECK = ROOT / "tests" / "cases" / "delay" / "co12t_inv_1_rise_tt.sp"
SECOND = OUTPUT / "second.csv"

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

RAMP = 50e-12                   # input, 20 % to 80 %
FULL_RAMP = RAMP / 0.6          # input, 0 % to 100 %
LOAD = 5e-15
HALF_PERIOD = 1e-9
FIRST_EDGE = 0.1e-9
STEP = 0.1e-12
MAX_STEP = 0.5e-12
DELAY_LEVEL = 0.5
TRANSITION_LEVELS = (0.2, 0.8)

# The edges of the first input cycle are left out, and the second cycle is
# reported. The third cycle must agree with it, so no charge is still moving.
MEASURED_CYCLE = 2
REPEAT_CYCLE = 3
CYCLES = 3

CYCLE_TOLERANCE = 0.01
RAMP_TOLERANCE = 0.01
SECOND_TOLERANCE = 0.03

EDGES = ("rise", "fall")       # of the output


class DelayError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    ports: tuple
    input: str
    output: str
    netlist: Path


def bench(name, extracted=EXTRACTED):
    try:
        item = subject(name, extracted)
    except LeakageError as error:
        raise DelayError(str(error)) from None
    outputs = [port for port in item.ports
               if port not in SUPPLIES and port not in item.inputs]
    if len(item.inputs) != 1 or len(outputs) != 1:
        raise DelayError(f"{name}: inputs {' '.join(item.inputs) or 'none'} and outputs "
                         f"{' '.join(outputs) or 'none'}, expected one of each")
    missing = [port for port in SUPPLIES if port not in item.ports]
    if missing:
        raise DelayError(f"{name}: no {' '.join(missing)} port")
    return Bench(name, item.ports, item.inputs[0], outputs[0], item.netlist)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def edge_times():
    """Start of every input edge, rise first, over every cycle."""
    return [FIRST_EDGE + number * HALF_PERIOD for number in range(2 * CYCLES)]


def stop_time():
    return FIRST_EDGE + 2 * CYCLES * HALF_PERIOD


def picoseconds(value):
    return f"{value * 1e12:.4f}p"


def input_wave(vdd):
    """Straight ramps from 0 V, one full cycle after another."""
    points = [(0.0, 0.0)]
    level = 0.0
    for start in edge_times():
        points.append((start, level))
        level = vdd - level
        points.append((start + FULL_RAMP, level))
    return "pwl(" + " ".join(f"{picoseconds(when)} {value:g}" for when, value in points) + ")"


def node(index, name):
    return f"c{index}_{name}"


def nets(index, item):
    connected = {"VPWR": node(index, "vdd"), "VPB": node(index, "vdd"),
                 "VGND": "0", "VNB": "0",
                 item.input: node(index, "a"), item.output: node(index, "y")}
    return [connected[port] for port in item.ports]


def measures(index, corner, figures, item):
    vdd = corner.vdd
    a, y = f"v({node(index, 'a')})", f"v({node(index, 'y')})"
    middle = DELAY_LEVEL * vdd
    low, high = (level * vdd for level in TRANSITION_LEVELS)
    control = []

    # Measure results go to a file, because ngspice prints each one on a line
    # of its own, which the engine does not read.
    def add(figure, text):
        vector = f"m{index}_{len(control)}"
        control.append(f"meas tran {vector} {text} >> measures.txt")
        control.extend(figures.add(f"{item.name}.{figure}", vector))

    add("rest", f"find {y} at={picoseconds(FIRST_EDGE / 2)}")
    add("ramp", f"trig {a} val={low:g} rise={MEASURED_CYCLE} "
                    f"targ {a} val={high:g} rise={MEASURED_CYCLE}")
    for cycle in (MEASURED_CYCLE, REPEAT_CYCLE):
        add(f"rise.delay.c{cycle}", f"trig {a} val={middle:g} fall={cycle} "
                                        f"targ {y} val={middle:g} rise={cycle}")
        add(f"fall.delay.c{cycle}", f"trig {a} val={middle:g} rise={cycle} "
                                        f"targ {y} val={middle:g} fall={cycle}")
        add(f"rise.transition.c{cycle}", f"trig {y} val={low:g} rise={cycle} "
                                             f"targ {y} val={high:g} rise={cycle}")
        add(f"fall.transition.c{cycle}", f"trig {y} val={high:g} fall={cycle} "
                                             f"targ {y} val={low:g} fall={cycle}")
    return control


def delay_job(items, corner, name):
    lines = [f"* cotune delay bench, {corner.name}"]
    lines += spice.model_lines(corner)
    for path in sorted({item.netlist for item in items}):
        lines.append(f'.include "{path}"')

    # The initial transient solution would be printed as a node table.
    lines.append(".option noinit")

    control = []
    figures = Figures()
    for index, item in enumerate(items):
        lines += ["", f"* {item.name}",
                  f"Xc{index} {' '.join(nets(index, item))} {item.name}",
                  f"vc{index}_vdd {node(index, 'vdd')} 0 {corner.vdd:g}",
                  f"vc{index}_a {node(index, 'a')} 0 {input_wave(corner.vdd)}",
                  f"cc{index}_y {node(index, 'y')} 0 {LOAD:g}"]
        control += measures(index, corner, figures, item)

    control.insert(0, f"tran {picoseconds(STEP)} {picoseconds(stop_time())} 0 "
                      f"{picoseconds(MAX_STEP)}")
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return Job(name, "\n".join(lines), figures.names)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    delay: float
    transition: float


def relative(measured, reference):
    if reference == 0:
        return 0.0 if measured == 0 else math.inf
    return abs(measured - reference) / abs(reference)


def collect(item, corner, figures):
    """Both output edges of one cell at one corner, with the bench's own checks."""
    where = f"{item.name} {corner.name}"

    def get(figure):
        value = figures[f"{item.name}.{figure}"]
        if not math.isfinite(value):
            raise DelayError(f"{where}: {figure} is {value}")
        return value

    if get("rest") < (1 - TRANSITION_LEVELS[0]) * corner.vdd:
        raise DelayError(f"{where}: output at {get('rest'):.3g} V with the input low, "
                         f"so the cell does not invert")
    if relative(get("ramp"), RAMP) > RAMP_TOLERANCE:
        raise DelayError(f"{where}: input ramp of {get('ramp') * 1e12:.2f} ps, "
                         f"expected {RAMP * 1e12:g} ps")

    edges = {}
    for edge in EDGES:
        values = {}
        for quantity in ("delay", "transition"):
            value = get(f"{edge}.{quantity}.c{MEASURED_CYCLE}")
            again = get(f"{edge}.{quantity}.c{REPEAT_CYCLE}")
            if not 0 < value < HALF_PERIOD / 2:
                raise DelayError(f"{where}: {edge} {quantity} of {value * 1e12:.2f} ps "
                                 f"lies outside its half period")
            if relative(again, value) > CYCLE_TOLERANCE:
                raise DelayError(f"{where}: {edge} {quantity} moves from "
                                 f"{value * 1e12:.2f} ps to {again * 1e12:.2f} ps "
                                 f"in the next cycle")
            values[quantity] = value
        edges[edge] = Edge(values["delay"], values["transition"])
    return edges


def write_table(results, path):
    """results: {corner name: {edge: Edge}}"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "edge", "delay_s", "transition_s"])
        for corner, edges in results.items():
            for edge in EDGES:
                writer.writerow([corner, edge, f"{edges[edge].delay:.6g}",
                                 f"{edges[edge].transition:.6g}"])


def number(text, path, line, what):
    try:
        value = float(text)
    except ValueError:
        raise DelayError(f"{shown(path)}:{line}: {what} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise DelayError(f"{shown(path)}:{line}: {what} {text} is not a positive figure")
    return value


def csv_rows(path):
    try:
        with open(path, newline="") as handle:
            return list(csv.reader(handle))
    except FileNotFoundError:
        raise DelayError(f"{shown(path)}: file not found (run make delay)") from None


def read_table(path):
    """{corner: {edge: Edge}} of a written delay table."""
    path = Path(path)
    rows = csv_rows(path)
    header = ["corner", "edge", "delay_s", "transition_s"]
    if not rows or rows[0] != header:
        raise DelayError(f"{shown(path)}: not a delay table")
    table = {}
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise DelayError(f"{shown(path)}:{line}: {len(row)} fields, expected "
                             f"{len(header)}")
        corner, edge = row[0], row[1]
        if edge not in EDGES:
            raise DelayError(f"{shown(path)}:{line}: unknown edge '{edge}'")
        entries = table.setdefault(corner, {})
        if edge in entries:
            raise DelayError(f"{shown(path)}:{line}: {corner} {edge} is given twice")
        entries[edge] = Edge(number(row[2], path, line, "delay"),
                             number(row[3], path, line, "transition"))
    if not table:
        raise DelayError(f"{shown(path)}: no rows")
    for corner, entries in table.items():
        for edge in EDGES:
            if edge not in entries:
                raise DelayError(f"{shown(path)}: corner {corner} has no {edge} row")
    return table


def measure(names, corners=None, extracted=EXTRACTED, output=OUTPUT, runs=spice.RUNS):
    corners = corners or spice.load_corners()
    items = [bench(name, extracted) for name in names]
    jobs = [delay_job(items, corner, f"delay/{corner.name}") for corner in corners]
    figures = spice.run_all(jobs, runs)

    results = {}
    for corner, found in zip(corners, figures):
        for item in items:
            results.setdefault(item.name, {})[corner.name] = collect(item, corner, found)
    for item in items:
        write_table(results[item.name], Path(output) / f"{item.name}.csv")
    return results


# ------------------------------------------------------------------------------
# Second deck
# ------------------------------------------------------------------------------

# The committed deck types its own corner, supply, ramp, load and step. Only
# the model library and the netlist are filled in, because their paths differ
# from one machine to the next.

def model_library():
    try:
        return spice.model_library()
    except SpiceError as error:
        raise DelayError(str(error)) from None


def second_job(deck=SECOND_DECK, extracted=EXTRACTED, name="delay/second"):
    deck = Path(deck)
    try:
        text = deck.read_text()
    except FileNotFoundError:
        raise DelayError(f"{shown(deck)}: file not found") from None
    netlist = Path(extracted) / "co12t_inv_1.spice"
    if not netlist.is_file():
        raise DelayError(f"{shown(netlist)}: extracted netlist not found (run make extract)")
    for token in ("@LIBRARY@", "@NETLIST@"):
        if token not in text:
            raise DelayError(f"{shown(deck)}: no {token} to fill in")
    text = text.replace("@LIBRARY@", str(model_library())).replace("@NETLIST@", str(netlist))
    return Job(name, text, [])


def read_wave(path):
    """Time, input and output columns of an ngspice wrdata file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DelayError(f"{shown(path)}: file not found") from None
    times, inputs, outputs = [], [], []
    for line, text in enumerate(lines, 1):
        words = text.split()
        if not words:
            continue
        if len(words) != 4:
            raise DelayError(f"{shown(path)}:{line}: {len(words)} columns, expected 4")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DelayError(f"{shown(path)}:{line}: not a row of numbers") from None
        if values[0] != values[2]:
            raise DelayError(f"{shown(path)}:{line}: the two time columns differ")
        if times and values[0] <= times[-1]:
            raise DelayError(f"{shown(path)}:{line}: time does not increase")
        times.append(values[0])
        inputs.append(values[1])
        outputs.append(values[3])
    if len(times) < 2:
        raise DelayError(f"{shown(path)}: no waveform")
    return times, inputs, outputs


def crossing(times, values, level, rising, count):
    """Time of the count-th crossing of level in one direction, interpolated."""
    seen = 0
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            seen += 1
            if seen == count:
                share = (level - before) / (after - before)
                return times[index - 1] + share * (times[index] - times[index - 1])
    raise DelayError(f"no {'rising' if rising else 'falling'} crossing {count} "
                     f"of {level:g} V")


def second_delay(path):
    """Output rise delay after one full cycle, on the 50 % level of the input swing."""
    times, inputs, outputs = read_wave(path)
    middle = (max(inputs) + min(inputs)) / 2
    start = crossing(times, inputs, middle, rising=False, count=2)
    end = crossing(times, outputs, middle, rising=True, count=2)
    if end <= start:
        raise DelayError(f"{shown(path)}: the output rises before the input falls")
    return end - start


def agreement(ours, second, tolerance=SECOND_TOLERANCE):
    """Relative difference of the module's figure from the second deck's."""
    for name, value in (("module", ours), ("second deck", second)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DelayError(f"{name} figure '{value}' is not a number")
        if not math.isfinite(value) or value <= 0:
            raise DelayError(f"{name} figure {value} is not a positive delay")
    difference = relative(ours, second)
    if difference > tolerance:
        raise DelayError(f"rise delay of co12t_inv_1 at tt: {ours * 1e12:.3f} ps against "
                         f"{second * 1e12:.3f} ps from the second deck, "
                         f"{100 * difference:.2f} % apart (limit {100 * tolerance:g} %)")
    return difference


def check(deck=SECOND_DECK, tables=OUTPUT, extracted=EXTRACTED, runs=spice.RUNS,
          output=SECOND):
    ours = read_table(Path(tables) / "co12t_inv_1.csv")
    if "tt" not in ours:
        raise DelayError(f"{shown(Path(tables) / 'co12t_inv_1.csv')}: no tt rows")
    job = second_job(deck, extracted)
    spice.run_all([job], runs)
    second = second_delay(spice.folder(job, runs) / "wave.txt")
    difference = agreement(ours["tt"]["rise"].delay, second)

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["deck", "cell", "corner", "edge", "module_s", "second_s",
                         "difference"])
        writer.writerow([Path(deck).name, "co12t_inv_1", "tt", "rise",
                         f"{ours['tt']['rise'].delay:.6g}", f"{second:.6g}",
                         f"{difference:.6g}"])
    return ours["tt"]["rise"].delay, second, difference


def read_second(path=SECOND):
    """Module figure, second deck figure and their difference, as written by check."""
    path = Path(path)
    rows = csv_rows(path)
    header = ["deck", "cell", "corner", "edge", "module_s", "second_s", "difference"]
    if len(rows) != 2 or rows[0] != header or len(rows[1]) != len(header):
        raise DelayError(f"{shown(path)}: not a second-deck record")
    row = rows[1]
    try:
        ours, second, difference = (float(value) for value in row[4:])
    except ValueError:
        raise DelayError(f"{shown(path)}:2: not a row of numbers") from None
    return row[0], ours, second, difference


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def report(results):
    lines = [f"{'cell':28} {'corner':6} {'rise ps':>8} {'fall ps':>8} "
             f"{'rise tr ps':>10} {'fall tr ps':>10}"]
    for name, corners in results.items():
        for corner, edges in corners.items():
            lines.append(f"{name:28} {corner:6} {edges['rise'].delay * 1e12:8.2f} "
                         f"{edges['fall'].delay * 1e12:8.2f} "
                         f"{edges['rise'].transition * 1e12:10.2f} "
                         f"{edges['fall'].transition * 1e12:10.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.delay",
        description="Delay and output transition of single-input inverting cells on "
                    "their extracted netlists.")
    parser.add_argument("cells", nargs="*", help="cell names")
    parser.add_argument("--check", action="store_true",
                        help="hold the rise delay of co12t_inv_1 at tt to the second deck")
    arguments = parser.parse_args(argv)
    if bool(arguments.cells) == arguments.check:
        parser.error("give cell names, or --check alone")
    start = time.monotonic()
    try:
        if arguments.check:
            ours, second, difference = check()
            print(f"co12t_inv_1 tt rise delay: {ours * 1e12:.3f} ps, second deck "
                  f"{second * 1e12:.3f} ps, {100 * difference:.2f} % apart "
                  f"(limit {100 * SECOND_TOLERANCE:g} %)")
            return 0
        results = measure(arguments.cells)
    except (DelayError, SpiceError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(results))
    print(f"{len(results)} cells, {time.monotonic() - start:.1f} s, tables in "
          f"{shown(OUTPUT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
