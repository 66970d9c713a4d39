# ------------------------------------------------------------------------------
# devicemap.py : off-state leakage of every usable model bin
# ------------------------------------------------------------------------------

import argparse
import datetime
import re
import sys
import textwrap
import time
from dataclasses import dataclass, replace

from cotune import ROOT, layout, shown, spice
from cotune.kit import kit_bins, kit_path, usable_bins, widths
from cotune.leakage import OPTIONS, option_line
from cotune.rules import BINS_PATH, RuleError, load_bins, load_rules
from cotune.spice import Figures, Job, SpiceError

DOC_PATH = ROOT / "doc" / "leakage.rst"
BUILD = ROOT / "build" / "devicemap"
COMMAND = "python -m cotune.devicemap"

TERMINALS = ("drain", "gate", "source", "body")

STUDY_TEXT = """\
Every drawn cell, and every kit cell that a central cell is compared with, is
held in each input state in a DC operating point on the netlist that
``signoff extract`` writes, at every library corner. The inputs sit at the
rails, the outputs are left open, and each supply pin has its own source.
Leakage is VDD times the current drawn from VPWR and VPB together, because an
off hvt pfet leaks mostly by gate-induced drain leakage into its N-well, which
VPWR alone does not see. ``make leakage`` writes build/leakage/CELL.csv with
the current of each supply and input pin in each state, the leakage, and the
worst, least and mean state of each corner.

The solver settings are gmin 1e-18 S, abstol 1e-20 A and vntol 1e-15 V, with
reltol at its default, because ngspice's defaults add or hide pA at every
junction against states of a few fA. The cells of one corner share one ngspice
session, so the models are loaded once per corner. Where Newton fails from the
first guess, ngspice steps gmin down and solves once more at the set gmin. A
stepping that completes is accepted, and one that does not stops the study.

The study checks itself as given in the following table, and a miss stops
``make leakage``. The last column names the planted faults that each check was
seen to stop, either in the project's tests or in a study run of the
co12t_inv_1 test case at tt on a patched copy of the flow.

.. list-table:: Checks of the leakage study
   :header-rows: 1

   * - Check
     - Limit
     - Catches
   * - Terminal currents of every device on VPWR or VPB (channel, impact
       ionisation, GIDL, GISL, junctions and gate), summed, against the
       reported leakage, in every state
     - 1 %
     - the VPB current missing from a state's figure (test), GIDL left out
       of the terminal sum and a pfet's currents taken with the wrong sign
       (patched runs)
   * - Every state of co12t_inv_1 against the sum of its devices that are not
       quiet, each alone in a session of their own at the W, L, AD, AS, PD and
       PS of the extraction and the rail levels of that state
     - 5 % in every state at each corner
     - VPB dropped from the rails that the study sums (test on a patched
       copy), a 5.1 % difference either way in one state only (test)
   * - Every state of every cell again at gmin 1e-17 S and at abstol 1e-19 A
     - 1 % in every state
     - a 1.02 % move either way of one state in one variant only (test)

A state in which every device has drain, source and body at one level draws
no modelled current, because the kit's models leave gate tunnelling out. The
tie co12t_conb_1 with its outputs open is such a state. Its rail figure is
rounding across the models' 50 ohm body resistors, read at up to 4.2e-17 A of
either sign, so it is taken as zero within 1e-15 W and reported as read. The
terminal sum and the runs at tenfold gmin and abstol pass there when both of
their figures lie within that bound. A quiet state under -1e-15 W, and every
other state at or below zero, stops the study. Quiet devices are not simulated
alone, so such a state has no devices-alone figure.

The study prints the largest devices-alone difference of each cell and corner
with the state that sets it. For the other drawn cells it is printed but not
gated. A node that a pfet passes to 0 or an nfet passes to 1 sits between the
rails, and the devices alone at rail levels overstate its neighbours. In
co12t_xor2_1 with A = 1 and B = 1 the pull-up node p is passed to 0 through
two pfets, so the off pfets above it see more drain voltage alone than in the
cell.

Once Liberty exists, one state per cell is also held to the leakage that
sign-off simulates on its own. The comparison with sky130_fd_sc_hd is given in
the comparison document."""

# A session marks its bin only when the first complaint of ngspice is a Fatal
# message of BSIM4's parameter check, read back from its log under the model
# that was checked. Any other failure is an error.
STOPPED = re.compile(r": (ngspice exited with -?\d+: Fatal|ngspice said: Fatal|"
                     r"line not understood: 'Fatal)")
MODEL_FATAL = re.compile(r"^Fatal: \w+ = \S+ is \w")


# The model's parameter check names the instance it stopped on, which is how
# a stop is traced to its bin when every bin of a corner shares one session.
CHECKED = re.compile(r"^Checking parameters for BSIM [\d.]+ model (x\w+):\S+$")
INSTANCE = re.compile(r"^xb(\d+)w\d+$")


# One bin at one corner
@dataclass
class Point:
    bin: object
    corner: object
    widths: tuple
    tag: str
    lines: list
    figures: list
    currents: dict = None
    stopped: str = None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def diffusion_length():
    """Drain or source diffusion from the gate edge, as the generator draws it."""
    return round(layout.LICON_GATE_SPACE + layout.LICON + layout.LICON_DIFF_SIDE, 3)


def biases(pfet, vdd):
    if pfet:
        return {"drain": 0.0, "gate": vdd, "source": vdd, "body": vdd}
    return {"drain": vdd, "gate": 0.0, "source": 0.0, "body": 0.0}


def point(entry, corner, rules, index=0):
    """Deck lines of one bin at one corner, its devices tagged by the bin's index."""
    pfet = entry.model == rules["devices"]["pull_up"]
    levels = biases(pfet, corner.vdd)
    across = widths(entry, rules)
    length = entry.l_min
    tag = f"b{index}"

    lines, figures = [f"* {tag} {entry.box}"], []
    diffusion = diffusion_length()
    for column, width in enumerate(across):
        area = number(width * diffusion)
        perimeter = number(2 * (width + diffusion))
        device = f"{tag}w{column}"
        for terminal in TERMINALS:
            lines.append(f"v{terminal[0]}{device} {terminal[0]}{device} 0 "
                         f"{levels[terminal]:g}")
            figures.append((f"{tag}.w{column}.{terminal}", f"-i(v{terminal[0]}{device})"))
        lines.append(f"X{device} {' '.join(f'{terminal[0]}{device}' for terminal in TERMINALS)} "
                     f"{entry.model} W={number(width)} L={number(length)} nf=1 "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    return Point(entry, corner, across, tag, lines, figures)


def corner_job(points, corner, name):
    """One ngspice session holding the given bins at one corner."""
    lines = [f"* cotune device leakage map, {corner.name}"]
    lines += spice.model_lines(corner)
    lines.append(option_line({}, card=True))
    figures = Figures()
    for item in points:
        lines += [""] + item.lines
        for figure, expression in item.figures:
            figures.add(figure, expression)
    lines += ["", ".control", "op", *figures.lines, ".endc", ".end", ""]
    return Job(name, "\n".join(lines), figures.names)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def stop_reason(error, job, runs):
    """The model's Fatal message and the instance it names, or None twice.

    Only a Fatal of BSIM4's parameter check, as ngspice's first complaint and
    under the model instance that was checked, counts as a stop.
    """
    if not STOPPED.search(str(error)):
        return None, None
    log = spice.folder(job, runs) / "ngspice.err"
    if not log.is_file():
        return None, None

    instance = None
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        checked = CHECKED.match(line)
        if checked:
            instance = checked.group(1)
        elif line.startswith("Fatal:"):
            if instance is None or not MODEL_FATAL.match(line):
                return None, None
            return line, instance
    return None, None


def survey(bins, rules=None, corners=None, runs=spice.RUNS, run=spice.run, count=None):
    """Every bin at every corner, in bin order and then corner order.

    The bins of a corner share one session. A session that the model stops
    marks the bin it names and runs again without it, so a corner takes at
    most one run more than it has stopping bins.
    """
    rules = rules or load_rules()
    corners = corners or spice.load_corners()
    points = [point(entry, corner, rules, index)
                for index, entry in enumerate(bins) for corner in corners]
    waiting = {corner.name: [item for item in points if item.corner == corner]
               for corner in corners}

    # A run either finishes its corner or drops one bin from it, so no corner
    # needs more runs than there are bins. One that still waits then holds a
    # stop that does not clear.
    corner_of = {corner.name: corner for corner in corners}
    attempt = 0
    while any(waiting.values()):
        if attempt == len(bins):
            stuck = ", ".join(name for name, items in waiting.items() if items)
            raise SpiceError(f"devicemap: {stuck} still stopped after {attempt} runs, "
                             f"one for each bin")
        attempt += 1
        names = [name for name, items in waiting.items() if items]
        jobs = [corner_job(waiting[name], corner_of[name],
                           f"devicemap/{name}/run{attempt}") for name in names]
        outcomes = spice.run_each(jobs, runs, run, count)

        failures = []
        for name, job, figures in zip(names, jobs, outcomes):
            items = waiting[name]
            if not isinstance(figures, SpiceError):
                for item in items:
                    item.currents = {width: {terminal: figures[f"{item.tag}.w{column}.{terminal}"]
                                             for terminal in TERMINALS}
                                     for column, width in enumerate(item.widths)}
                waiting[name] = []
                continue
            message, instance = stop_reason(figures, job, runs)
            named = INSTANCE.match(instance or "")
            stopped = [item for item in items if named and item.tag == f"b{named.group(1)}"]
            if message is None or not stopped:
                failures.append(str(figures))
                continue
            stopped[0].stopped = message
            waiting[name] = [item for item in items if item is not stopped[0]]
        if failures:
            raise SpiceError("\n".join(failures))
    return points


def marked(bins, points):
    """The bins with the corners at which the model stopped ngspice."""
    stops = {}
    for item in points:
        if item.stopped is not None:
            stops.setdefault(item.bin, []).append(item.corner.name)
    return [replace(entry, stops=tuple(stops.get(entry, ()))) for entry in bins]


# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------

def run_record(kit_name):
    return {"date": datetime.date.today().isoformat(), "sources": spice.sources(),
            "ngspice": spice.version(), "kit": kit_name}


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

BANNER = "   " + "-" * 75


def picoamps(value):
    """A current in pA to three significant figures."""
    text = f"{value * 1e12:.2e}"
    mantissa, exponent = text.split("e")
    exponent = int(exponent)
    if float(mantissa) == 0:
        return "0"
    if -3 <= exponent <= 4:
        return f"{float(text):.{max(0, 2 - exponent)}f}"
    return f"{mantissa}e{exponent}"


def table(title, header, rows):
    """A simple table under a table directive, its columns aligned."""
    sizes = [max(len(row[column]) for row in [header] + rows)
             for column in range(len(header))]
    rule = "   " + "  ".join("=" * size for size in sizes)

    def line(row):
        return ("   " + "  ".join(cell.ljust(size) for cell, size in zip(row, sizes))).rstrip()

    return ([f".. table:: {title}", "", rule, line(header), rule]
            + [line(row) for row in rows] + [rule, ""])


def paragraph(text):
    return textwrap.wrap(text, 78) + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def map_rows(points, model):
    rows = []
    for item in points:
        if item.bin.model != model:
            continue
        box = [f"{number(item.bin.w_min)}-{number(item.bin.w_max)}",
               f"{number(item.bin.l_min)}-{number(item.bin.l_max)}"]
        length = number(item.bin.l_min)
        if item.stopped is not None:
            shown_widths = ", ".join(number(width) for width in item.widths)
            rows.append(box + [shown_widths, length, item.corner.name,
                               "stops ngspice", "", "", ""])
            continue
        for width in item.widths:
            currents = item.currents[width]
            rows.append(box + [number(width), length, item.corner.name]
                        + [picoamps(currents[terminal]) for terminal in TERMINALS])
    return rows


def render_doc(points, command, run):
    corners = list(dict.fromkeys(item.corner for item in points))
    models = list(dict.fromkeys(item.bin.model for item in points))
    stopped = [item for item in points if item.stopped is not None]
    options = ", ".join(f"{key} {value:g}" for key, value in OPTIONS.items())
    diffusion = number(diffusion_length())

    lines = ["..", BANNER, "   leakage.rst : off-state leakage of the co12t devices",
             BANNER, ""]
    lines += ["=" * 20, "co12t device leakage", "=" * 20, ""]
    lines += [f":Generated: by ``{command}``, do not edit",
              f":Run: {run['date']}, sources at {run['sources']}",
              f":Simulator: {run['ngspice']}, kit {run['kit']}", ""]

    # study
    lines += heading("1. Leakage study", "=")
    lines += [STUDY_TEXT, ""]

    # map
    lines += heading("2. Device leakage map", "=")
    lines += paragraph(
        "Every model bin that the row can draw is simulated with its device held "
        "off at each library corner. An nfet has its drain at VDD and its gate, "
        "source and body at 0 V. A pfet has its drain at 0 V and its gate, source "
        "and body at VDD. Each terminal is driven by its own source. A bin is "
        "simulated at its lower L and at up to three finger widths, which are the "
        "narrowest that the row can draw in the bin, the widest below the upper W "
        "of the bin and one between them. Every device is a single finger with "
        f"drain and source diffusions {diffusion} um long, which is how far the "
        "layout generator draws an end diffusion past the gate (the contact's "
        "space to the gate, the contact and the diffusion's enclosure of it). AD "
        f"and AS are therefore {diffusion} W, and PD and PS are 2 (W + {diffusion}). "
        f"The solver settings are {options}.")
    lines += paragraph(
        "Every bin of one corner shares one ngspice session, so the models are "
        "loaded once per corner. A session whose first complaint from ngspice is a "
        "Fatal message of BSIM4's parameter check marks the bin of the device "
        "instance that the check names as stopping at that corner, and the session "
        "runs again without that bin. The netlister refuses every device in a "
        "stopping bin, and such a bin shows 'stops ngspice' in place of its "
        "currents. Any other failure of a session, whatever the exit status of "
        "ngspice, is an error that stops the map before a file is written.")
    lines += paragraph(
        "``make devicemap`` runs the map again into build/devicemap and fails when "
        "the stop marks or the boxes of a bin differ from tech/bins.toml.")
    lines += paragraph("The library corners are given in the following table.")
    lines += table("Library corners",
                        ["Corner", "Process", "VDD (V)", "Temperature (C)"],
                        [[corner.name, corner.process, f"{corner.vdd:.2f}",
                          f"{corner.temp:g}"] for corner in corners])
    lines += paragraph("Currents are in pA and flow into the device terminal, so a "
                       "negative current leaves the device there. The source currents "
                       "of the pfets in the L 0.5-1 um bins at tt, a few 1e-6 pA, are "
                       "mostly whole multiples of 8.67e-7 pA and change sign between "
                       "widths. They show the solver's rounding rather than a device "
                       "current, and are given as read.")

    header = ["W bin (um)", "L bin (um)", "W (um)", "L (um)", "Corner",
              "Drain (pA)", "Gate (pA)", "Source (pA)", "Body (pA)"]
    for index, model in enumerate(models, 1):
        lines += heading(f"2.{index} {model}", "-")
        lines += [f"The off currents of {model} are given in the following table.", ""]
        lines += table(f"Off currents of {model}", header, map_rows(points, model))

    # stopping bins
    lines += heading("3. Bins that stop ngspice", "=")
    if not stopped:
        lines += ["No bin stops ngspice at any library corner.", ""]
    else:
        lines += paragraph("The following bins stop ngspice, each with the message "
                           "that stopped it.")
        lines += table("Bins that stop ngspice",
                            ["Model", "W bin (um)", "L bin (um)", "Corner", "Message"],
                            [[item.bin.model,
                              f"{number(item.bin.w_min)}-{number(item.bin.w_max)}",
                              f"{number(item.bin.l_min)}-{number(item.bin.l_max)}",
                              item.corner.name, f"``{item.stopped}``"]
                             for item in stopped])
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Bins file
# ------------------------------------------------------------------------------

RULE = "# " + "-" * 78


def render_bins(bins, kit_name, command=COMMAND):
    values = [f"{value:.3f}" for entry in bins
              for value in (entry.w_min, entry.w_max, entry.l_min, entry.l_max)]
    width = max(len(value) for value in values)
    lines = [RULE, "# bins.toml : model bins of the co12t devices", RULE, "",
             f"# Generated by '{command}' from the model files of {kit_name}",
             "# and from ngspice runs of the device map. This file must not be edited",
             "# by hand.", "",
             "# Bounds are in um. A bin holds min <= value < max. Only the bins that the",
             "# row can draw are listed. Devices in a bin whose stops list names a corner",
             "# are refused, because the model stops ngspice at that corner."]
    for entry in bins:
        stops = ", ".join(f'"{name}"' for name in entry.stops)
        lines += ["", "[[bin]]", f'model = "{entry.model}"']
        for key in ("w_min", "w_max", "l_min", "l_max"):
            lines.append(f"{key} = {getattr(entry, key):{width}.3f}")
        lines.append(f"stops = [{stops}]")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Check against the committed table
# ------------------------------------------------------------------------------

def box_key(entry):
    return (entry.model, *(round(value, 3) for value in
                           (entry.w_min, entry.w_max, entry.l_min, entry.l_max)))


def stop_list(stops):
    return ", ".join(stops) or "none"


def differences(committed, fresh):
    """Lines naming every bin whose box or stop marks differ between two tables."""
    lines = []
    table = {}
    for entry in committed:
        if box_key(entry) in table:
            lines.append(f"{entry.box}: listed twice in the table")
        table[box_key(entry)] = entry
    mapped = {box_key(entry): entry for entry in fresh}

    for entry in fresh:
        listed = table.get(box_key(entry))
        if listed is None:
            lines.append(f"{entry.box}: in the map, not in the table")
        elif sorted(listed.stops) != sorted(entry.stops):
            lines.append(f"{entry.box}: stops {stop_list(listed.stops)} in the table, "
                         f"{stop_list(entry.stops)} in the map")
    for entry in committed:
        if box_key(entry) not in mapped:
            lines.append(f"{entry.box}: in the table, not in the map")
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="Map the off-state leakage of every model bin that "
        "the row can draw, and write tech/bins.toml and doc/leakage.rst.")
    parser.add_argument("--check", action="store_true",
                        help="write the map into build/devicemap instead and fail "
                             "when tech/bins.toml differs from it")
    arguments = parser.parse_args(argv)
    command = f"{COMMAND} --check" if arguments.check else COMMAND
    bins_path, doc_path = BINS_PATH, DOC_PATH
    if arguments.check:
        bins_path, doc_path = BUILD / "bins.toml", BUILD / "leakage.rst"

    # The committed table is read first, so a broken one fails before the runs.
    start = time.monotonic()
    try:
        committed = load_bins(BINS_PATH) if arguments.check else None
        kit = kit_path()
        rules = load_rules()
        bins = usable_bins(kit_bins(kit, rules), rules)
        points = survey(bins, rules)
        marks = marked(bins, points)
        table = render_bins(marks, kit.name, command)
        doc = render_doc(points, command, run_record(kit.name))
    except (RuleError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    bins_path.parent.mkdir(parents=True, exist_ok=True)
    bins_path.write_text(table)
    doc_path.write_text(doc)

    stopping = [entry for entry in marks if entry.stops]
    print(f"{shown(bins_path)}: {len(marks)} bins, {len(stopping)} stop ngspice")
    for entry in stopping:
        print(f"  {entry.box} stops ngspice at {', '.join(entry.stops)}")
    print(f"{shown(doc_path)}: {len(points)} bins and corners, "
          f"{time.monotonic() - start:.1f} s")
    if not arguments.check:
        return 0

    found = differences(committed, marks)
    if found:
        print(f"{shown(BINS_PATH)} differs from the map in {shown(bins_path)}:",
              file=sys.stderr)
        for line in found:
            print(f"  {line}", file=sys.stderr)
        return 1
    print(f"{shown(BINS_PATH)}: every box and stop mark agrees with the map")
    return 0


if __name__ == "__main__":
    sys.exit(main())
