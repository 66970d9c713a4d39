# ------------------------------------------------------------------------------
# leakage.py : leakage per held input state, with its cross-checks
# ------------------------------------------------------------------------------

import argparse
import csv
import itertools
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from cotune import ROOT, shown
from cotune import kitcells, spice, static
from cotune.inputs import read_subcircuit
from cotune.rules import SUPPLIES, RuleError, load_cells
from cotune.spice import Figures, Job, SpiceError

EXTRACTED = ROOT / "build" / "extracted"
OUTPUT = ROOT / "build" / "leakage"

# Solver settings far below the figures. ngspice's defaults (gmin 1e-12 S,
# abstol 1 pA) add or hide pA per junction against states of a few fA.
OPTIONS = {"gmin": 1e-18, "abstol": 1e-20, "vntol": 1e-15}
VARIANTS = {
    "nominal":  {},
    "gmin10":   {"gmin": 1e-17},
    "abstol10": {"abstol": 1e-19},
}

RAILS = ("VPWR", "VPB")
ACCOUNTING_TOLERANCE = 0.01
SOLVER_TOLERANCE = 0.01
DEVICE_TOLERANCE = 0.05
DEVICE_GATED = ("co12t_inv_1",)

# A state in which every device has drain, source and body at one level (a tie
# with open outputs) draws no modelled current. Its rail figure is rounding
# across the models' 50 ohm body resistors, where one bit of a 1.8 V node is
# 4.4e-18 A, and it was read at up to 4.2e-17 A of either sign. Such a state
# counts as zero within QUIET_BOUND, two decades under the least state of any
# other cell, and its cross-checks compare against that bound.
QUIET_BOUND = 1e-15

# BSIM4 operating-point currents, reported as for an nfet
DEVICE_PARAMETERS = ("id", "ibd", "ibs", "isub", "igidl", "igisl",
                     "igs", "igd", "igb", "igcs", "igcd", "vds")
TERMINALS = ("drain", "gate", "source", "body")


class LeakageError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Subject:
    name: str
    ports: tuple
    inputs: tuple
    netlist: Path
    transistors: tuple
    cell: object = None


def subject(name, extracted=EXTRACTED, cells=None, like=None):
    """Extracted netlist of a cell, with the ports and inputs of like if given."""
    cells = load_cells() if cells is None else cells
    if like is not None and like not in cells:
        raise LeakageError(f"{name}: {like} is not a co12t cell")
    if like is not None or name in cells:
        cell = cells[like or name]
        ports, inputs = cell.ports, cell.inputs
    else:
        try:
            found = kitcells.kit_ports(name)
        except kitcells.KitError as error:
            raise LeakageError(f"{name}: neither a co12t cell nor a kit cell ({error})") from None
        cell, ports, inputs = None, tuple(found.ports), tuple(found.inputs)

    # The deck includes the netlist from the run folder, so the path is absolute.
    path = Path(extracted).resolve() / f"{name}.spice"
    if not path.is_file():
        raise LeakageError(f"{shown(path)}: extracted netlist not found (run make extract)")
    try:
        found_ports, transistors, resistors = read_subcircuit(path, name)
    except RuleError as error:
        raise LeakageError(str(error)) from None
    if tuple(found_ports) != tuple(ports):
        raise LeakageError(f"{shown(path)}: ports {' '.join(found_ports)} differ from "
                           f"{' '.join(ports)}")
    if resistors:
        raise LeakageError(f"{shown(path)}: wire resistors are not expected in a "
                           f"capacitive extraction")
    return Subject(name, tuple(ports), tuple(inputs), path, tuple(transistors), cell)


def states(inputs):
    """Every input vector, the first input as the most significant bit."""
    return list(itertools.product((0, 1), repeat=len(inputs)))


def label(inputs, state):
    return " ".join(f"{port}={level}" for port, level in zip(inputs, state)) or "none"


def is_pfet(model):
    if "pfet" in model:
        return True
    if "nfet" in model:
        return False
    raise LeakageError(f"model {model} is neither a pfet nor an nfet")


def device_path(instance, transistor):
    return f"@m.{instance}.{transistor.name}.m{transistor.model}".lower()


def on_rails(transistor):
    return any(node in RAILS for node in transistor.terminals)


# ------------------------------------------------------------------------------
# Study deck
# ------------------------------------------------------------------------------

def node(index, port):
    return f"c{index}_{port.lower()}"


def source(index, port):
    return f"vc{index}_{port.lower()}"


def option_line(changes, card=False):
    values = dict(OPTIONS, **changes)
    keyword = ".option" if card else "option"
    return keyword + " " + " ".join(f"{key}={value:g}" for key, value in values.items())


def study_deck(subjects, corner, figures):
    """Circuit and control lines that hold every state of every cell."""
    lines = []

    # one instance per cell, every port on its own source but the outputs
    levels = {"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0}
    for index, item in enumerate(subjects):
        lines += ["", f"* {item.name}",
                  f"Xc{index} {' '.join(node(index, port) for port in item.ports)} {item.name}"]
        for port in item.ports:
            if port in SUPPLIES:
                lines.append(f"{source(index, port)} {node(index, port)} 0 {levels[port]:g}")
            elif port in item.inputs:
                lines.append(f"{source(index, port)} {node(index, port)} 0 0")

    control = []
    count = max(len(states(item.inputs)) for item in subjects)
    for variant, changes in VARIANTS.items():
        control.append(option_line(changes))
        for number in range(count):
            for index, item in enumerate(subjects):
                vectors = states(item.inputs)
                vector = vectors[min(number, len(vectors) - 1)]
                for port, level in zip(item.inputs, vector):
                    control.append(f"alter {source(index, port)} dc={level * corner.vdd:g}")
            control.append("op")
            for index, item in enumerate(subjects):
                if number >= len(states(item.inputs)):
                    continue
                prefix = f"{item.name}.{variant}.s{number}"
                for port in item.ports:
                    if port in SUPPLIES or port in item.inputs:
                        control += figures.add(f"{prefix}.{port}", f"-i({source(index, port)})")
                if variant != "nominal":
                    continue
                for transistor in item.transistors:
                    if not on_rails(transistor):
                        continue
                    where = device_path(f"xc{index}", transistor)
                    for parameter in DEVICE_PARAMETERS:
                        control += figures.add(f"{prefix}.{transistor.name}.{parameter}",
                                               f"{where}[{parameter}]")
    return lines, control


def study_job(subjects, corner, name):
    lines = [f"* cotune leakage study, {corner.name}"]
    lines += spice.model_lines(corner)
    for path in sorted({item.netlist for item in subjects}):
        lines.append(f'.include "{path}"')
    lines.append(option_line({}, card=True))
    figures = Figures()
    circuit, control = study_deck(subjects, corner, figures)
    lines += circuit + ["", ".control", *control, ".endc", ".end", ""]
    return Job(name, "\n".join(lines), figures.names)


# ------------------------------------------------------------------------------
# Worst, least and mean
# ------------------------------------------------------------------------------

def summary(values, silent=()):
    """Worst state, least state and mean of {state: leakage}.

    States in silent, where every device is quiet, may read down to
    -QUIET_BOUND.
    """
    if not values:
        raise LeakageError("no states to summarise")
    for state, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LeakageError(f"state {state}: leakage '{value}' is not a number")
        if not math.isfinite(value):
            raise LeakageError(f"state {state}: leakage is {value}")
        if value < 0 and not (state in silent and value >= -QUIET_BOUND):
            raise LeakageError(f"state {state}: leakage {value:g} W is negative")
    worst = max(values, key=lambda state: values[state])
    least = min(values, key=lambda state: values[state])
    return worst, least, sum(values.values()) / len(values)


# ------------------------------------------------------------------------------
# Device terminal currents
# ------------------------------------------------------------------------------

def terminal_currents(parameters, pfet):
    """Current into each terminal, from BSIM4 figures reported as for an nfet.

    The channel and impact-ionisation currents run from the device's working
    drain, which is the drawn source when vds is negative. GIDL, GISL and the
    junction currents keep the drawn terminals.
    """
    get = parameters.__getitem__
    gate = get("igs") + get("igd") + get("igb") + get("igcs") + get("igcd")
    body = get("ibd") + get("ibs") - get("isub") - get("igidl") - get("igisl") - get("igb")
    drain = get("igidl") - get("ibd") - get("igd") - get("igcd")
    source = get("igisl") - get("ibs") - get("igs") - get("igcs")
    if get("vds") >= 0:
        drain += get("id") + get("isub")
        source -= get("id")
    else:
        drain -= get("id")
        source += get("id") + get("isub")
    sign = -1 if pfet else 1
    return {"drain": sign * drain, "gate": sign * gate,
            "source": sign * source, "body": sign * body}


def rail_sum(transistors, figures, prefix):
    """Current drawn from VPWR and VPB, summed over device terminals."""
    total = 0.0
    for transistor in transistors:
        if not on_rails(transistor):
            continue
        parameters = {key: figures[f"{prefix}.{transistor.name}.{key}"]
                      for key in DEVICE_PARAMETERS}
        currents = terminal_currents(parameters, is_pfet(transistor.model))
        for terminal, net in zip(TERMINALS, transistor.terminals):
            if net in RAILS:
                total += currents[terminal]
    return total


def relative(measured, reference):
    if reference == 0:
        return 0.0 if measured == 0 else math.inf
    return abs(measured - reference) / abs(reference)


def moved(measured, reference, silent):
    """Relative difference, or none where a quiet state reads zero on both sides."""
    if silent and abs(measured) <= QUIET_BOUND and abs(reference) <= QUIET_BOUND:
        return 0.0
    return relative(measured, reference)


# ------------------------------------------------------------------------------
# One off device alone
# ------------------------------------------------------------------------------

def net_levels(item, vector):
    """Logic level of every net in one input state, at switch level."""
    net, switches = static.read_cell(item.netlist, item.cell, item.name)
    driven = {net["VPWR"]: {1}, net["VGND"]: {0}}
    for port, level in zip(item.inputs, vector):
        driven[net[port]] = {level}
    state = static.evaluate(sorted(set(net.values())), switches, driven)
    if not state.settled:
        raise LeakageError(f"{item.name}: state {label(item.inputs, vector)} does not settle")
    levels = dict(state.value)
    levels[net.get("VPB", "VPB")] = 1
    levels[net.get("VNB", "VNB")] = 0
    return net, switches, levels


def quiet(transistor, net, levels):
    """Drain, source and body at one level, so only gate tunnelling could flow.

    The kit's models leave gate tunnelling out (igcmod and igbmod are 0), and
    ngspice does not converge at abstol 1e-20 A on the rounding noise of such
    a device, so it is not simulated alone.
    """
    drain, _, source, body = (levels.get(net[node]) for node in transistor.terminals)
    return drain is not None and drain == source == body


def all_quiet(item, vector):
    """True when every device of a co12t cell is quiet in this state."""
    if item.cell is None or not item.transistors:
        return False
    net, _, levels = net_levels(item, vector)
    return all(quiet(transistor, net, levels) for transistor in item.transistors)


def device_job(items, corner, name):
    """Every device in every state, simulated alone at that state's levels."""
    lines = [f"* cotune devices alone, {corner.name}"]
    lines += spice.model_lines(corner)
    lines.append(option_line({}, card=True))
    figures = Figures()
    for index, item in enumerate(items):
        for number, vector in enumerate(states(item.inputs)):
            net, _, levels = net_levels(item, vector)
            for transistor in item.transistors:
                if quiet(transistor, net, levels):
                    continue
                tag = f"c{index}s{number}_{transistor.name}".lower()
                counted, nodes = [], []
                for terminal, node_name in zip(TERMINALS, transistor.terminals):
                    level = levels.get(net[node_name])
                    if level is None:
                        raise LeakageError(f"{item.name}: {transistor.name} {terminal} has "
                                           f"no level in state {label(item.inputs, vector)}")
                    here = f"{tag}_{terminal}"
                    nodes.append(here)
                    lines.append(f"v{here} {here} 0 {level * corner.vdd:g}")

                    # Nets held high reach VPWR through conducting devices.
                    if net[node_name] in RAILS or (level == 1
                                                   and net[node_name] not in item.inputs):
                        counted.append(f"i(v{here})")
                parameters = " ".join(f"{key}={value}" for key, value in
                                      transistor.parameters.items())
                lines.append(f"X{tag} {' '.join(nodes)} {transistor.model} {parameters}")
                figures.add(f"{item.name}.s{number}.{transistor.name}",
                            f"-({' + '.join(counted)})" if counted else "0")
    lines += ["", ".control", "op", *figures.lines, ".endc", ".end", ""]
    return Job(name, "\n".join(lines), figures.names)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Result:
    corner: object
    rows: list
    worst: int
    least: int
    mean: float
    accounting: float = None
    solver: float = None
    device: float = None
    device_state: int = None


def collect(item, corner, figures):
    vectors = states(item.inputs)
    shown_ports = [port for port in item.ports if port in SUPPLIES] + list(item.inputs)
    rows, leakage, silent = [], {}, set()
    for number, vector in enumerate(vectors):
        prefix = f"{item.name}.nominal.s{number}"
        currents = {port: figures[f"{prefix}.{port}"] for port in shown_ports}
        value = corner.vdd * sum(currents[port] for port in RAILS if port in currents)
        if all_quiet(item, vector):
            silent.add(number)
        if item.transistors and value <= 0 and not (number in silent
                                                    and -value <= QUIET_BOUND):
            bound = f", beyond the {QUIET_BOUND:g} W of a quiet state" if number in silent else ""
            raise LeakageError(f"{item.name} {corner.name} {label(item.inputs, vector)}: "
                               f"leakage {value:g} W is not positive{bound}")
        leakage[number] = value
        rows.append((label(item.inputs, vector), currents, leakage[number]))
    worst, least, mean = summary(leakage, silent)
    result = Result(corner, rows, worst, least, mean)

    # Accounting in every state, against the figure that is reported. A bench
    # that loses the VPB current moves the worst state elsewhere, so the worst
    # state alone would not show it.
    if item.transistors:
        result.accounting = max(
            moved(corner.vdd * rail_sum(item.transistors, figures,
                                        f"{item.name}.nominal.s{number}"),
                  rows[number][2], number in silent)
            for number in range(len(vectors)))

    # solver settings
    moves = []
    for variant in VARIANTS:
        if variant == "nominal":
            continue
        for number in range(len(vectors)):
            other = corner.vdd * sum(figures[f"{item.name}.{variant}.s{number}.{port}"]
                                     for port in RAILS if port in item.ports)
            moves.append(moved(other, leakage[number], number in silent))
    result.solver = max(moves) if moves else 0.0
    return result


def device_check(item, result, figures):
    """Largest difference of a state from the sum of its devices simulated alone.

    Returns the difference and the state that sets it, or None twice when
    every device of every state is quiet, so nothing was simulated.
    """
    largest, where = None, None
    for number, vector in enumerate(states(item.inputs)):
        net, _, levels = net_levels(item, vector)
        active = [transistor for transistor in item.transistors
                  if not quiet(transistor, net, levels)]
        if not active:
            continue

        alone = 0.0
        context = f"{item.name} {result.corner.name} {label(item.inputs, vector)}"
        for transistor in active:
            name = f"{item.name}.s{number}.{transistor.name}"
            if name not in figures:
                raise LeakageError(f"{context}: no figure of {transistor.name} alone")
            value = figures[name]
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value)):
                raise LeakageError(f"{context}: {transistor.name} alone reads '{value}', "
                                   f"not a number")
            alone += value

        difference = relative(result.corner.vdd * alone, result.rows[number][2])
        if largest is None or difference > largest:
            largest, where = difference, number
    return largest, where


def problems(item, result):
    found = []
    where = f"{item.name} {result.corner.name}"
    if result.accounting is not None and result.accounting > ACCOUNTING_TOLERANCE:
        found.append(f"{where}: device terminals differ from the rails by "
                     f"{100 * result.accounting:.2f} % in a state")
    if result.solver > SOLVER_TOLERANCE:
        found.append(f"{where}: a tenfold gmin or abstol moves a state by "
                     f"{100 * result.solver:.2f} %")
    if (item.name in DEVICE_GATED and result.device is not None
            and result.device > DEVICE_TOLERANCE):
        state = result.rows[result.device_state][0]
        found.append(f"{where}: state {state} differs from its devices alone by "
                     f"{100 * result.device:.2f} %")
    return found


def write_table(item, results, path):
    shown_ports = [port for port in item.ports if port in SUPPLIES] + list(item.inputs)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "entry", "state"]
                        + [f"i_{port}_A" for port in shown_ports] + ["leakage_W"])
        for result in results:
            name = result.corner.name
            for state, currents, value in result.rows:
                writer.writerow([name, "state", state]
                                + [f"{currents[port]:.6g}" for port in shown_ports]
                                + [f"{value:.6g}"])
            for entry, number in (("worst", result.worst), ("least", result.least)):
                state, _, value = result.rows[number]
                writer.writerow([name, entry, state] + [""] * len(shown_ports)
                                + [f"{value:.6g}"])
            writer.writerow([name, "mean", ""] + [""] * len(shown_ports)
                            + [f"{result.mean:.6g}"])


def read_table(path):
    """{corner: {entry: (state, value)}} and the state rows of a written table."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise LeakageError(f"{shown(path)}: file not found") from None
    if not rows or rows[0][:3] != ["corner", "entry", "state"] or rows[0][-1] != "leakage_W":
        raise LeakageError(f"{shown(path)}: not a leakage table")
    table = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(rows[0]):
            raise LeakageError(f"{shown(path)}:{number}: {len(row)} fields, expected "
                               f"{len(rows[0])}")
        try:
            value = float(row[-1])
        except ValueError:
            raise LeakageError(f"{shown(path)}:{number}: leakage '{row[-1]}' is not a "
                               f"number") from None
        entries = table.setdefault(row[0], {"state": {}})
        if row[1] == "state":
            entries["state"][row[2]] = value
        elif row[1] in ("worst", "least", "mean"):
            entries[row[1]] = (row[2], value)
        else:
            raise LeakageError(f"{shown(path)}:{number}: unknown entry '{row[1]}'")
    for name, entries in table.items():
        for entry in ("worst", "least", "mean"):
            if entry not in entries:
                raise LeakageError(f"{shown(path)}: corner {name} has no {entry} row")
    return table


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def study(names, corners=None, extracted=EXTRACTED, output=OUTPUT, runs=spice.RUNS):
    corners = corners or spice.load_corners()
    subjects = [subject(name, extracted) for name in names]
    checked = [item for item in subjects if item.cell is not None and item.transistors]

    # A deck of quiet devices alone would print nothing, so it is left out.
    # device_check then finds no figure for any device that is not quiet.
    jobs = [study_job(subjects, corner, f"leakage/{corner.name}") for corner in corners]
    if checked:
        jobs += [job for job in (device_job(checked, corner, f"leakage/{corner.name}-alone")
                                 for corner in corners) if job.figures]
    figures = dict(zip((job.name for job in jobs), spice.run_all(jobs, runs)))

    results, found = {}, []
    for corner in corners:
        for item in subjects:
            result = collect(item, corner, figures[f"leakage/{corner.name}"])
            if item in checked:
                result.device, result.device_state = device_check(
                    item, result, figures.get(f"leakage/{corner.name}-alone", {}))
            results.setdefault(item.name, []).append(result)

    for item in subjects:
        write_table(item, results[item.name], Path(output) / f"{item.name}.csv")
        for result in results[item.name]:
            found += problems(item, result)
    return results, found


def share(value, mark=""):
    return "-" if value is None else f"{100 * value:.2f}%{mark}"


def report(results):
    lines = [f"{'cell':34} {'corner':6} {'worst W':>10} {'least W':>10} {'mean W':>10} "
             f"{'terminals':>9} {'solver':>7} {'alone':>8}  in state"]
    printed = False
    for name, entries in results.items():
        mark = "" if name in DEVICE_GATED else "*"
        for result in entries:
            printed |= bool(mark) and result.device is not None
            state = "-" if result.device_state is None else result.rows[result.device_state][0]
            lines.append(f"{name:34} {result.corner.name:6} "
                         f"{result.rows[result.worst][2]:10.4g} "
                         f"{result.rows[result.least][2]:10.4g} {result.mean:10.4g} "
                         f"{share(result.accounting):>9} {share(result.solver):>7} "
                         f"{share(result.device, mark):>8}  {state}")
    if printed:
        lines.append("* printed, not gated: the devices alone sit at rail levels, and a "
                     "node passed by a pfet to 0 or an nfet to 1 does not")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.leakage",
        description="Leakage per held input state on the extracted netlists.")
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--kit", action="store_true",
                        help="add the kit cells that the central cells are compared with")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        names = list(arguments.cells)
        if arguments.kit:
            names += [name for name in kitcells.kit_cells() if name not in names]
        results, found = study(names)
    except (LeakageError, SpiceError, RuleError, kitcells.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(results))
    print(f"{len(names)} cells, {len(spice.load_corners())} corners, "
          f"{time.monotonic() - start:.1f} s, tables in {shown(OUTPUT)}")
    for problem in found:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
