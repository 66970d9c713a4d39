# ------------------------------------------------------------------------------
# arcs.py : delay, transition, energy and pin capacitance of every arc
# ------------------------------------------------------------------------------

import argparse
import csv
import itertools
import math
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from cotune import ROOT, kitcells, logic, shown, spice
from cotune.leakage import EXTRACTED, LeakageError, option_line, subject
from cotune.rules import RuleError, load_cells
from cotune.spice import Figures, Job, SpiceError

OUTPUT = ROOT / "build" / "arcs"
SECONDS = ROOT / "tests" / "cases" / "arcs"
SECOND_CELLS = ("co12t_inv_1", "co12t_xor2_1")
SECOND_CORNER = "tt"

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

RAMP = 50e-12                   # input, 20 % to 80 %
FULL_RAMP = RAMP / 0.6          # input, 0 % to 100 %
LOAD = 5e-15
DELAY_LEVEL = 0.5
TRANSITION_LEVELS = (0.2, 0.8)

# Each input edge opens a window of one half period, which holds the edge's
# energy and charge. Cycle 1 is left out, cycle 2 is reported and cycle 3 must
# agree with it, so no charge from the DC state is still moving.
CYCLES = 3
MEASURED_CYCLE = 2
REPEAT_CYCLE = 3
EDGES = ("rise", "fall")

CYCLE_TOLERANCE = 0.01
RAMP_TOLERANCE = 0.01
SECOND_TOLERANCE = 0.01

# The energy of co12t_inv_1 is checked by hand with a load 100 fF larger. Its
# output then settles over a few ns, so that run has windows of its own.
CHECK_CELL = "co12t_inv_1"
CHECK_LOADS = (5e-15, 105e-15)
CHECK_TOLERANCE = 0.03


# The maximum step is the largest of the step study that holds delay and
# transition within 0.2 % and energy within 0.5 % of a 0.1 ps step.
@dataclass(frozen=True)
class Timing:
    half_period: float = 2e-9
    first_edge: float = 0.1e-9
    step: float = 0.1e-12
    max_step: float = 5e-12

    def start(self, cycle, edge):
        """Start of the input edge of a cycle, cycles counted from 1."""
        return self.first_edge + (2 * (cycle - 1) + EDGES.index(edge)) * self.half_period

    @property
    def stop(self):
        return self.first_edge + 2 * CYCLES * self.half_period

    def longer(self, doublings):
        return replace(self, half_period=self.half_period * 2 ** doublings)


TIMING = Timing()

# The output-fall edge of the load check nets to under 1 fJ, against 349 fJ on
# the rise, so its third cycle is held to 1 % of a small difference. At a 2 ps
# step the two cycles differed by 0.86 % at tt and 1.2 % at ss, at 0.5 ps by
# 0.16 % and 0.23 %.
CHECK_TIMING = Timing(half_period=6e-9, max_step=0.5e-12)


# The transient keeps ngspice's own tolerances. The held states before it are
# solved with the leakage study's, which are far tighter.
TRANSIENT_OPTIONS = "option gmin=1e-12 abstol=1e-12 vntol=1e-06"
HELD_LEVELS = (0, 1)


class ArcError(Exception):
    pass


class Unsettled(ArcError):
    """An edge whose delay or transition does not fit its window."""


# ------------------------------------------------------------------------------
# Arcs of a function
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stimulus:
    """One input switching under one side state, and the outputs that follow."""
    pin: str
    side: tuple                 # ((input, level), ...)
    outputs: tuple              # ((output, positive unate), ...)
    rest: tuple                 # ((output, level with the pin low), ...)

    @property
    def side_label(self):
        return " ".join(f"{port}={level}" for port, level in self.side) or "none"

    @property
    def key(self):
        return self.pin + "." + ("".join(f"{port}{level}" for port, level in self.side)
                                 or "none")


def stimuli(inputs, functions):
    """Every input under every side state in which some output toggles."""
    found = []
    for pin in inputs:
        others = [port for port in inputs if port != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            low = {output: logic.evaluate(tree, dict(side, **{pin: 0}))
                   for output, tree in functions.items()}
            high = {output: logic.evaluate(tree, dict(side, **{pin: 1}))
                    for output, tree in functions.items()}
            toggled = tuple((output, high[output] == 1) for output in functions
                            if low[output] != high[output])
            if toggled:
                found.append(Stimulus(pin, side, toggled, tuple(low.items())))
    return found


def output_edge(edge, positive):
    return edge if positive else EDGES[1 - EDGES.index(edge)]


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    tag: str
    cell: str
    ports: tuple
    inputs: tuple
    functions: tuple            # ((output, tree), ...)
    netlist: Path
    load: float = LOAD

    @property
    def stimuli(self):
        return stimuli(self.inputs, dict(self.functions))


def cell_functions(name, cells=None):
    cells = load_cells() if cells is None else cells
    try:
        if name in cells:
            return logic.functions(cells[name].function)
        return {output: logic.parse(text)
                for output, text in kitcells.kit_functions(name).items()}
    except (logic.LogicError, kitcells.KitError) as error:
        raise ArcError(f"{name}: {error}") from None


def bench(name, extracted=EXTRACTED, like=None, load=LOAD, tag=None, cells=None):
    """Bench of a cell's extracted netlist, with the function and ports of like."""
    cells = load_cells() if cells is None else cells
    try:
        item = subject(name, extracted, cells, like)
    except LeakageError as error:
        raise ArcError(str(error)) from None
    functions = cell_functions(like or name, cells)
    outputs = [port for port in item.ports if port in functions]
    if sorted(outputs) != sorted(functions):
        raise ArcError(f"{name}: outputs {' '.join(sorted(functions))} of the function "
                       f"are not all ports")
    for output, tree in functions.items():
        unknown = logic.names(tree) - set(item.inputs)
        if unknown:
            raise ArcError(f"{name}: {output} depends on {' '.join(sorted(unknown))}, "
                           f"which are not inputs")
    if not item.inputs:
        raise ArcError(f"{name}: no inputs, so no arcs")
    return Bench(tag or name, name, item.ports, item.inputs,
                 tuple((output, functions[output]) for output in outputs),
                 item.netlist, load)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def seconds(value):
    return f"{value * 1e12:.4f}p"


def input_wave(vdd, timing):
    """Straight ramps from 0 V, one full cycle after another."""
    points = [(0.0, 0.0)]
    level = 0.0
    for number in range(2 * CYCLES):
        start = timing.first_edge + number * timing.half_period
        points.append((start, level))
        level = vdd - level
        points.append((start + FULL_RAMP, level))
    return "pwl(" + " ".join(f"{seconds(when)} {value:g}" for when, value in points) + ")"


class Measures:
    """Measure lines whose results are printed as named figures."""

    def __init__(self, figures, prefix):
        self.figures = figures
        self.prefix = prefix
        self.lines = []
        self.vectors = {}

    def add(self, figure, text):
        vector = f"{self.prefix}_{len(self.vectors)}"
        self.vectors[vector] = figure

        # ngspice prints each measure on a line of its own, which the engine
        # does not read, so the results go to a file.
        self.lines.append(f"meas tran {vector} {text} >> measures.txt")
        self.lines += self.figures.add(figure, vector)


def stimulus_lines(bench, index, number, stimulus, corner, timing):
    here = f"a{index}s{number}"
    nets = {"VGND": "0", "VNB": "0"}
    lines = [f"* {bench.tag} {stimulus.pin} under {stimulus.side_label}"]
    for port in bench.ports:
        if port in nets:
            continue
        nets[port] = f"{here}_{port.lower()}"
        if port in ("VPWR", "VPB"):
            lines.append(f"v{here}_{port.lower()} {nets[port]} 0 {corner.vdd:g}")
        elif port == stimulus.pin:
            # The ramp sits on a held level, which is 0 V but for the
            # operating points of the held states.
            lines.append(f"v{here}_{port.lower()} {nets[port]} {nets[port]}_held "
                         f"{input_wave(corner.vdd, timing)}")
            lines.append(f"v{here}_{port.lower()}_held {nets[port]}_held 0 0")
        elif port in dict(stimulus.side):
            lines.append(f"v{here}_{port.lower()} {nets[port]} 0 "
                         f"{dict(stimulus.side)[port] * corner.vdd:g}")
        else:
            lines.append(f"c{here}_{port.lower()} {nets[port]} 0 {bench.load:g}")
    lines.insert(1, f"X{here} {' '.join(nets[port] for port in bench.ports)} {bench.cell}")
    return here, lines


def stimulus_measures(measures, bench, here, stimulus, corner, timing):
    vdd = corner.vdd
    middle = DELAY_LEVEL * vdd
    low, high = (level * vdd for level in TRANSITION_LEVELS)
    name = f"{bench.tag}.{stimulus.key}"
    pin = f"v({here}_{stimulus.pin.lower()})"
    sources = {rail: f"i(v{here}_{rail})" for rail in ("vpwr", "vpb")}
    sources["pin"] = f"i(v{here}_{stimulus.pin.lower()})"

    for output, _ in stimulus.rest:
        measures.add(f"{name}.rest.{output}",
                     f"find v({here}_{output.lower()}) at={seconds(timing.first_edge / 2)}")
    start = seconds(timing.start(MEASURED_CYCLE, "rise"))
    measures.add(f"{name}.ramp", f"trig {pin} val={low:g} td={start} rise=1 "
                                 f"targ {pin} val={high:g} td={start} rise=1")

    for cycle in (MEASURED_CYCLE, REPEAT_CYCLE):
        for edge in EDGES:
            begin = timing.start(cycle, edge)
            end = begin + timing.half_period
            window = f"from={seconds(begin)} to={seconds(end)}"
            base = f"{name}.c{cycle}.{edge}"
            for output, positive in stimulus.outputs:
                node = f"v({here}_{output.lower()})"
                moving = output_edge(edge, positive)
                first, last = (low, high) if moving == "rise" else (high, low)
                td = f"td={seconds(begin)}"
                measures.add(f"{base}.delay.{output}",
                             f"trig {pin} val={middle:g} {td} {edge}=1 "
                             f"targ {node} val={middle:g} {td} {moving}=1")
                measures.add(f"{base}.transition.{output}",
                             f"trig {node} val={first:g} {td} {moving}=1 "
                             f"targ {node} val={last:g} {td} {moving}=1")
            for source, current in sources.items():
                measures.add(f"{base}.charge.{source}", f"integ {current} {window}")


def held_lines(places, corner, figures):
    """Operating points of both input levels of every stimulus, drawn from VPWR and VPB.

    places holds (bench, stimulus, instance prefix) of every stimulus.
    """
    control = [option_line({})]
    for level in HELD_LEVELS:
        for bench, stimulus, here in places:
            control.append(f"alter v{here}_{stimulus.pin.lower()}_held "
                           f"dc={level * corner.vdd:g}")
        control.append("op")
        for bench, stimulus, here in places:
            for rail in ("vpwr", "vpb"):
                control += figures.add(f"{bench.tag}.{stimulus.key}.held{level}.{rail}",
                                       f"-i(v{here}_{rail})")
    for bench, stimulus, here in places:
        control.append(f"alter v{here}_{stimulus.pin.lower()}_held dc=0")
    return control + [TRANSIENT_OPTIONS]


def arcs_deck(benches, corner, figures, timing=TIMING):
    """Circuit and control lines of every stimulus of every bench."""
    lines, measured, vectors, places = [], [], {}, []
    for index, bench in enumerate(benches):
        measures = Measures(figures, f"m{index}")
        for number, stimulus in enumerate(bench.stimuli):
            here, circuit = stimulus_lines(bench, index, number, stimulus, corner, timing)
            lines += [""] + circuit
            places.append((bench, stimulus, here))
            stimulus_measures(measures, bench, here, stimulus, corner, timing)
        measured += measures.lines
        vectors.update(measures.vectors)
    control = held_lines(places, corner, figures)
    control.append(f"tran {seconds(timing.step)} {seconds(timing.stop)} 0 "
                   f"{seconds(timing.max_step)}")
    return lines, control + measured, vectors


def arcs_job(benches, corner, name, timing=TIMING):
    figures = Figures()
    lines = [f"* cotune arcs, {corner.name}"] + spice.model_lines(corner)
    for path in sorted({bench.netlist for bench in benches}):
        lines.append(f'.include "{path}"')

    # The initial transient solution would be printed as a node table.
    lines.append(".option noinit")

    circuit, control, vectors = arcs_deck(benches, corner, figures, timing)
    lines += circuit + ["", ".control", *control, ".endc", ".end", ""]
    return Job(name, "\n".join(lines), figures.names, vectors)


def named_vectors(error, vectors):
    """Measure vectors of the job that an engine error names, each once."""
    return [vector for vector in dict.fromkeys(re.findall(r"\bm\d+_\d+\b", str(error)))
            if vector in vectors]


def explain(error, vectors):
    """An engine error with each measure vector it names given as its figure."""
    named = [f"{vector} is {vectors[vector]}" for vector in named_vectors(error, vectors)]
    return str(error) + (f" ({'; '.join(named)})" if named else "")


def unsettled_measure(error, vectors):
    """True when an engine error names a delay or transition measure of the job."""
    return any(".delay." in vectors[vector] or ".transition." in vectors[vector]
               for vector in named_vectors(error, vectors))


def run_jobs(jobs, runs=spice.RUNS):
    outcomes = spice.run_each(jobs, runs)
    failures = [explain(outcome, job.vectors)
                for job, outcome in zip(jobs, outcomes) if isinstance(outcome, SpiceError)]
    if failures:
        raise ArcError("\n".join(failures))
    return outcomes


# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------

def pick(values, what):
    """Key of the greatest value. Equal values go to the first key in sorted order."""
    if not isinstance(values, dict) or not values:
        raise ArcError(f"no {what} to pick from")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ArcError(f"{what} of {key}: '{value}' is not a number")
        if not math.isfinite(value):
            raise ArcError(f"{what} of {key} is {value}")
        if value < 0:
            raise ArcError(f"{what} of {key} is negative ({value:g})")
    best = None
    for key in sorted(values):
        if best is None or values[key] > values[best]:
            best = key
    return best


def relative(measured, reference):
    if reference == 0:
        return 0.0 if measured == 0 else math.inf
    return abs(measured - reference) / abs(reference)


def repeats(name, measured, again, tolerance=CYCLE_TOLERANCE):
    """Fails when the third cycle's figure is more than tolerance from the second's."""
    for value in (measured, again):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ArcError(f"{name}: '{value}' is not a finite number")
    difference = relative(again, measured)
    if difference > tolerance:
        raise ArcError(f"{name}: {measured:.6g} in cycle {MEASURED_CYCLE} but {again:.6g} "
                       f"in cycle {REPEAT_CYCLE}, {100 * difference:.2f} % apart "
                       f"(limit {100 * tolerance:g} %)")
    return difference


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    edge: str                   # of the input
    side: str
    output_edge: str
    delay: float
    transition: float
    energy: float               # of the input edge, whole cell
    capacitance: float          # of the switching pin on this edge

    @property
    def key(self):
        return (self.output, self.pin, self.edge, self.side)

    @property
    def name(self):
        return f"{self.pin} {self.edge} under {self.side} to {self.output} {self.output_edge}"


@dataclass
class Result:
    corner: str
    arcs: list
    worst: Arc
    energy: float
    capacitance: dict


def edge_energy(get, base, vdd, timing, before, after):
    """Supply energy of one window, less the DC leakage of the held states.

    before and after are the leakage powers of the states held before and
    after the edge, which change over when the input crosses mid-supply.
    """
    drawn = -(get(f"{base}.charge.vpwr") + get(f"{base}.charge.vpb"))
    crossing = FULL_RAMP * DELAY_LEVEL
    return vdd * drawn - before * crossing - after * (timing.half_period - crossing)


def switching_energy(rise, fall, load, vdd, outputs):
    """Energy of one output rise and one fall, less the load's C V^2 of each output."""
    return rise + fall - outputs * load * vdd ** 2


def collect(bench, corner, figures, timing=TIMING):
    vdd = corner.vdd
    middle = DELAY_LEVEL * vdd
    low, high = (level * vdd for level in TRANSITION_LEVELS)

    def get(figure):
        name = f"{bench.tag}.{figure}"
        if name not in figures:
            raise ArcError(f"{bench.tag} {corner.name}: no figure {figure}")
        value = figures[name]
        if not math.isfinite(value):
            raise ArcError(f"{bench.tag} {corner.name}: {figure} is {value}")
        return value

    arcs, energies = [], {}
    for stimulus in bench.stimuli:
        key = stimulus.key
        where = f"{bench.tag} {corner.name} {stimulus.pin} under {stimulus.side_label}"
        for output, level in stimulus.rest:
            value = get(f"{key}.rest.{output}")
            if abs(value - level * vdd) > low:
                raise ArcError(f"{where}: {output} rests at {value:.3g} V, expected "
                               f"{level * vdd:g} V")
        ramp = get(f"{key}.ramp")
        if relative(ramp, RAMP) > RAMP_TOLERANCE:
            raise ArcError(f"{where}: input ramp of {ramp * 1e12:.2f} ps, expected "
                           f"{RAMP * 1e12:g} ps")

        held = [-vdd * (get(f"{key}.held{level}.vpwr") + get(f"{key}.held{level}.vpb"))
                for level in HELD_LEVELS]
        energy = {}
        for edge in EDGES:
            before, after = held if edge == "rise" else held[::-1]
            figures_of = {}
            for cycle in (MEASURED_CYCLE, REPEAT_CYCLE):
                base = f"{key}.c{cycle}.{edge}"
                figures_of[cycle] = {
                    "energy": edge_energy(get, base, vdd, timing, before, after),
                    "charge": -get(f"{base}.charge.pin"),
                    **{f"delay.{output}": get(f"{base}.delay.{output}")
                       for output, _ in stimulus.outputs},
                    **{f"transition.{output}": get(f"{base}.transition.{output}")
                       for output, _ in stimulus.outputs},
                }
            measured, again = figures_of[MEASURED_CYCLE], figures_of[REPEAT_CYCLE]
            repeats(f"{where}, input {edge}, energy", measured["energy"], again["energy"])
            energy[edge] = measured["energy"]

            sign = 1 if edge == "rise" else -1
            capacitance = sign * measured["charge"] / vdd
            if not capacitance > 0:
                raise ArcError(f"{where}, input {edge}: pin charge "
                               f"{measured['charge']:.4g} C has the wrong sign")
            for output, positive in stimulus.outputs:
                arc = f"{where}, input {edge}, {output} {output_edge(edge, positive)}"
                delay = measured[f"delay.{output}"]
                transition = measured[f"transition.{output}"]
                repeats(f"{arc}, delay", delay, again[f"delay.{output}"])
                for quantity, value in (("delay", delay), ("transition", transition)):
                    if not 0 < value < timing.half_period / 2:
                        kind = Unsettled if value > 0 else ArcError
                        raise kind(f"{arc}: {quantity} of {value * 1e12:.2f} ps lies "
                                   f"outside its half window")
                arcs.append(Arc(output, stimulus.pin, edge, stimulus.side_label,
                                output_edge(edge, positive), delay, transition,
                                measured["energy"], capacitance))

        for output, _ in stimulus.outputs:
            energies[(output, stimulus.pin, stimulus.side_label)] = switching_energy(
                energy["rise"], energy["fall"], bench.load, vdd, len(stimulus.outputs))

    worst_key = pick({arc.key: arc.delay for arc in arcs}, "delay")
    worst = next(arc for arc in arcs if arc.key == worst_key)
    pick(energies, "switching energy")
    capacitance = {}
    for pin in bench.inputs:
        edges = {arc.key: arc.capacitance for arc in arcs if arc.pin == pin}
        if edges:
            capacitance[pin] = edges[pick(edges, f"capacitance of {pin}")]
    return Result(corner.name, arcs, worst, sum(energies.values()) / len(energies),
                  capacitance)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

HEADER = ["corner", "entry", "output", "pin", "edge", "side", "output_edge",
          "delay_s", "transition_s", "energy_J", "capacitance_F"]


def figure(value):
    return "" if value is None else f"{value:.6g}"


def write_table(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for result in results:
            for arc in result.arcs:
                writer.writerow([result.corner, "arc", arc.output, arc.pin, arc.edge,
                                 arc.side, arc.output_edge, figure(arc.delay),
                                 figure(arc.transition), figure(arc.energy),
                                 figure(arc.capacitance)])
            worst = result.worst
            writer.writerow([result.corner, "worst", worst.output, worst.pin, worst.edge,
                             worst.side, worst.output_edge, figure(worst.delay),
                             "", "", ""])
            writer.writerow([result.corner, "energy"] + [""] * 7
                            + [figure(result.energy), ""])
            for pin, value in result.capacitance.items():
                writer.writerow([result.corner, "capacitance", "", pin] + [""] * 6
                                + [figure(value)])
    partial.replace(path)


def number(text, path, line, what):
    try:
        value = float(text)
    except ValueError:
        raise ArcError(f"{shown(path)}:{line}: {what} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ArcError(f"{shown(path)}:{line}: {what} {text} is not a positive figure")
    return value


def read_table(path):
    """{corner: Result} of a written arc table."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise ArcError(f"{shown(path)}: file not found (run make arcs)") from None
    if not rows or rows[0] != HEADER:
        raise ArcError(f"{shown(path)}: not an arc table")
    found = {}
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(HEADER):
            raise ArcError(f"{shown(path)}:{line}: {len(row)} fields, expected {len(HEADER)}")
        entry = dict(zip(HEADER, row))
        table = found.setdefault(entry["corner"], {"arcs": [], "capacitance": {}})
        kind = entry["entry"]
        if kind in ("arc", "worst"):
            if entry["edge"] not in EDGES or entry["output_edge"] not in EDGES:
                raise ArcError(f"{shown(path)}:{line}: unknown edge")
            delay = number(entry["delay_s"], path, line, "delay")
            if kind == "worst":
                if "worst" in table:
                    raise ArcError(f"{shown(path)}:{line}: a second worst row")
                table["worst"] = (entry["output"], entry["pin"], entry["edge"],
                                  entry["side"], entry["output_edge"], delay)
                continue
            try:
                energy = float(entry["energy_J"])
            except ValueError:
                energy = math.nan
            if not math.isfinite(energy):
                raise ArcError(f"{shown(path)}:{line}: energy '{entry['energy_J']}' is "
                               f"not a number")
            table["arcs"].append(Arc(
                entry["output"], entry["pin"], entry["edge"], entry["side"],
                entry["output_edge"], delay,
                number(entry["transition_s"], path, line, "transition"), energy,
                number(entry["capacitance_F"], path, line, "capacitance")))
        elif kind == "energy":
            if "energy" in table:
                raise ArcError(f"{shown(path)}:{line}: a second energy row")
            table["energy"] = number(entry["energy_J"], path, line, "energy")
        elif kind == "capacitance":
            if entry["pin"] in table["capacitance"]:
                raise ArcError(f"{shown(path)}:{line}: capacitance of {entry['pin']} "
                               f"is given twice")
            table["capacitance"][entry["pin"]] = number(entry["capacitance_F"], path,
                                                        line, "capacitance")
        else:
            raise ArcError(f"{shown(path)}:{line}: unknown entry '{kind}'")
    if not found:
        raise ArcError(f"{shown(path)}: no rows")

    results = {}
    for corner, table in found.items():
        for part in ("worst", "energy"):
            if part not in table:
                raise ArcError(f"{shown(path)}: corner {corner} has no {part} row")
        if not table["arcs"] or not table["capacitance"]:
            raise ArcError(f"{shown(path)}: corner {corner} has no arcs or no "
                           f"capacitance rows")
        *key, output_edge, delay = table["worst"]
        matches = [arc for arc in table["arcs"] if arc.key == tuple(key)]
        if len(matches) != 1 or matches[0].delay != delay \
                or matches[0].output_edge != output_edge:
            raise ArcError(f"{shown(path)}: corner {corner}: the worst row is not one of "
                           f"its arcs")
        results[corner] = Result(corner, table["arcs"], matches[0], table["energy"],
                                 table["capacitance"])
    return results


# ------------------------------------------------------------------------------
# Energy by hand
# ------------------------------------------------------------------------------

def load_benches(extracted=EXTRACTED, cells=None):
    return [bench(CHECK_CELL, extracted, load=load, cells=cells,
                  tag=f"{CHECK_CELL}.load{round(load * 1e15)}f")
            for load in CHECK_LOADS]


def load_check(results, corner, tolerance=CHECK_TOLERANCE):
    """Growth of the rise-plus-fall supply energy against the added load's C V^2.

    results holds the Result of each load of CHECK_LOADS, in that order.
    """
    totals = []
    for result in results:
        edges = {arc.edge: arc.energy for arc in result.arcs}
        if sorted(edges) != sorted(EDGES):
            raise ArcError(f"{CHECK_CELL} {corner.name}: the load check needs one rise "
                           f"and one fall")
        totals.append(edges["rise"] + edges["fall"])
    expected = (CHECK_LOADS[1] - CHECK_LOADS[0]) * corner.vdd ** 2
    grown = totals[1] - totals[0]
    difference = relative(grown, expected)
    if difference > tolerance:
        raise ArcError(f"{CHECK_CELL} {corner.name}: rise-plus-fall energy grows by "
                       f"{grown * 1e15:.2f} fJ with "
                       f"{(CHECK_LOADS[1] - CHECK_LOADS[0]) * 1e15:g} fF more load, "
                       f"expected {expected * 1e15:.2f} fJ, {100 * difference:.2f} % apart "
                       f"(limit {100 * tolerance:g} %)")
    return grown, expected, difference


# ------------------------------------------------------------------------------
# Second deck
# ------------------------------------------------------------------------------

# The committed decks type their own corner, supply, ramp, load and step, and
# print every arc through meas alone. Only the model library and the netlist
# are filled in, because their paths differ from one machine to the next.

MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s.*)?$")


def second_deck(cell, seconds_folder=SECONDS):
    return Path(seconds_folder) / f"{cell}_{SECOND_CORNER}.sp"


def second_job(cell, extracted=EXTRACTED, seconds_folder=SECONDS):
    deck = second_deck(cell, seconds_folder)
    try:
        text = deck.read_text()
    except FileNotFoundError:
        raise ArcError(f"{shown(deck)}: file not found") from None
    netlist = Path(extracted).resolve() / f"{cell}.spice"
    if not netlist.is_file():
        raise ArcError(f"{shown(netlist)}: extracted netlist not found (run make extract)")
    for token in ("@LIBRARY@", "@NETLIST@"):
        if token not in text:
            raise ArcError(f"{shown(deck)}: no {token} to fill in")
    try:
        library = spice.model_library()
    except SpiceError as error:
        raise ArcError(str(error)) from None
    text = text.replace("@LIBRARY@", str(library)).replace("@NETLIST@", str(netlist))
    return Job(f"arcs/second-{cell}", text, [])


def read_measures(text, deck):
    """{name: value} of the meas lines of a second deck's output."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if line.endswith("failed!"):
            raise ArcError(f"{shown(deck)}: {line}")
        match = MEASURE.match(line)
        if match:
            name, value = match.group(1).lower(), match.group(2)
            try:
                value = float(value)
            except ValueError:
                raise ArcError(f"{shown(deck)}: measure {name} is not a number: "
                               f"'{value}'") from None
            if not math.isfinite(value):
                raise ArcError(f"{shown(deck)}: measure {name} is {value}")
            if name in values:
                raise ArcError(f"{shown(deck)}: measure {name} is printed twice")
            values[name] = value
            continue
        if not any(pattern.match(line) for pattern in spice.CHATTER) \
                and not line.startswith("meas"):
            raise ArcError(f"{shown(deck)}: line not understood: '{line}'")
    return values


def second_name(arc):
    """Measure name of an arc in a second deck, for example a_rise_b1."""
    side = "".join(part.replace("=", "") for part in arc.side.split()) or "none"
    return f"{arc.pin}_{arc.edge}_{side}".lower()


def second_compare(cell, arc, measures, tolerance=SECOND_TOLERANCE):
    """Differences of the bench's worst arc from the second deck, delay then transition."""
    name = second_name(arc)
    differences = []
    for quantity, ours, suffix in (("delay", arc.delay, "delay"),
                                   ("transition", arc.transition, "trans")):
        if f"{name}_{suffix}" not in measures:
            raise ArcError(f"{cell}: the second deck has no {name}_{suffix}")
        theirs = measures[f"{name}_{suffix}"]
        if not theirs > 0:
            raise ArcError(f"{cell}: second deck {name}_{suffix} is {theirs:g}, not "
                           f"a positive figure")
        difference = relative(ours, theirs)
        if difference > tolerance:
            raise ArcError(f"{cell} {SECOND_CORNER} worst arc ({arc.name}): {quantity} "
                           f"{ours * 1e12:.3f} ps against {theirs * 1e12:.3f} ps from the "
                           f"second deck, {100 * difference:.2f} % apart "
                           f"(limit {100 * tolerance:g} %)")
        differences.append((quantity, ours, theirs, difference))
    return differences


def second_check(cells=SECOND_CELLS, tables=OUTPUT, extracted=EXTRACTED,
                 seconds_folder=SECONDS, runs=spice.RUNS):
    jobs = [second_job(cell, extracted, seconds_folder) for cell in cells]
    worst = {}
    for cell in cells:
        results = read_table(Path(tables) / f"{cell}.csv")
        if SECOND_CORNER not in results:
            raise ArcError(f"{shown(Path(tables) / f'{cell}.csv')}: no {SECOND_CORNER} rows")
        worst[cell] = results[SECOND_CORNER].worst

    outcomes = spice.run_each(jobs, runs, lambda job, place: spice.execute(job, place))
    rows = []
    for cell, job, outcome in zip(cells, jobs, outcomes):
        if isinstance(outcome, SpiceError):
            raise ArcError(str(outcome))
        text, errors, deck = outcome
        try:
            spice.check_errors(errors, deck)
        except SpiceError as error:
            raise ArcError(str(error)) from None
        measures = read_measures(text, deck)
        for quantity, ours, theirs, difference in second_compare(cell, worst[cell],
                                                                 measures):
            rows.append([second_deck(cell, seconds_folder).name, cell, SECOND_CORNER,
                         worst[cell].name, quantity, f"{ours:.6g}", f"{theirs:.6g}",
                         f"{difference:.6g}"])
    write_rows(Path(tables) / "second.csv",
               ["deck", "cell", "corner", "arc", "figure", "bench_s", "second_s",
                "difference"], rows)
    return rows


def write_rows(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(names, corners=None, extracted=EXTRACTED, output=OUTPUT, runs=spice.RUNS):
    """Arcs of every cell at every corner, and the load check of CHECK_CELL."""
    corners = corners or spice.load_corners()
    cells = load_cells()
    benches = [bench(name, extracted, cells=cells) for name in names]
    checks = load_benches(extracted, cells)
    jobs = [arcs_job(benches, corner, f"arcs/{corner.name}") for corner in corners]
    jobs += [arcs_job(checks, corner, f"arcs/{corner.name}-load", CHECK_TIMING)
             for corner in corners]
    outcomes = run_jobs(jobs, runs)

    results = {bench.tag: [] for bench in benches}
    for corner, figures in zip(corners, outcomes):
        for item in benches:
            results[item.tag].append(collect(item, corner, figures))
    for item in benches:
        write_table(results[item.tag], Path(output) / f"{item.tag}.csv")

    rows = []
    for corner, figures in zip(corners, outcomes[len(corners):]):
        found = [collect(item, corner, figures, CHECK_TIMING) for item in checks]
        grown, expected, difference = load_check(found, corner)
        rows.append([CHECK_CELL, corner.name, f"{grown:.6g}", f"{expected:.6g}",
                     f"{difference:.6g}"])
    write_rows(Path(output) / "load.csv",
               ["cell", "corner", "grown_J", "expected_J", "difference"], rows)
    return results, rows


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def report(results):
    lines = [f"{'cell':30} {'corner':6} {'arcs':>4} {'worst ps':>9} {'energy fJ':>9} "
             f"{'Cin fF':>7}  worst arc"]
    for name, entries in results.items():
        for result in entries:
            lines.append(f"{name:30} {result.corner:6} {len(result.arcs):4} "
                         f"{result.worst.delay * 1e12:9.2f} {result.energy * 1e15:9.3f} "
                         f"{max(result.capacitance.values()) * 1e15:7.3f}  "
                         f"{result.worst.name}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.arcs",
        description="Delay, transition, switching energy and pin capacitance of every "
                    "arc on the extracted netlists.")
    parser.add_argument("cells", nargs="*", help="cell names")
    parser.add_argument("--kit", action="store_true",
                        help="add the kit cells that the central cells are compared with")
    parser.add_argument("--check", action="store_true",
                        help="hold the worst arcs at tt to the second decks")
    arguments = parser.parse_args(argv)
    if bool(arguments.cells) == arguments.check:
        parser.error("give cell names, or --check alone")
    start = time.monotonic()
    try:
        if arguments.check:
            for row in second_check():
                print(f"{row[1]} {row[2]} worst arc ({row[3]}) {row[4]}: "
                      f"{float(row[5]) * 1e12:.3f} ps, second deck "
                      f"{float(row[6]) * 1e12:.3f} ps, {100 * float(row[7]):.3f} % apart "
                      f"(limit {100 * SECOND_TOLERANCE:g} %)")
            return 0
        names = list(arguments.cells)
        if arguments.kit:
            names += [name for name in kitcells.kit_cells()
                      if name not in names and kitcells.kit_ports(name).inputs]
        results, rows = measure(names)
    except (ArcError, SpiceError, RuleError, kitcells.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(results))
    for row in rows:
        print(f"{row[0]} {row[1]}: energy grows by {float(row[2]) * 1e15:.2f} fJ with "
              f"100 fF more load, C V^2 is {float(row[3]) * 1e15:.2f} fJ, "
              f"{100 * float(row[4]):.2f} % apart (limit {100 * CHECK_TOLERANCE:g} %)")
    print(f"{len(results)} cells, {time.monotonic() - start:.1f} s, tables in "
          f"{shown(OUTPUT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
