# ------------------------------------------------------------------------------
# access.py : pin access of every row cell on a placed row
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from cotune import ROOT, lef, shown, spice
from cotune.kit import kit_path
from cotune.pins import LEAST_POINTS
from cotune.rules import RuleError, load_cells, load_rules

LEF = ROOT / "build" / "lef"
FOLDER = ROOT / "build" / "access"
OUTPUT = ROOT / "build" / "doc" / "access.rst"
SCRIPTS = Path(__file__).resolve().parent / "openroad"
RUN_SCRIPT = SCRIPTS / "access.tcl"
READ_SCRIPT = SCRIPTS / "points.py"
TECH_LEF = Path("libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
OPENROAD = "openroad"

ORIENTATIONS = ("N", "FS")
COLUMNS = ("instance", "master", "orientation", "pin", "on_track", "total")
DATABASE = "access.odb"
COUNTS = "counts.csv"

# OpenROAD runs on one thread, as every ngspice run does.
THREADS = 1


class AccessError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cell sizes
# ------------------------------------------------------------------------------

def macro_size(path, name):
    """SIZE of the macro name in the LEF at path, in um."""
    try:
        macro = lef.read_macro(path)
    except lef.LefError as error:
        raise AccessError(str(error)) from None
    if macro.name != name:
        raise AccessError(f"{shown(path)}: no macro {name}")
    return macro.width, macro.height


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    site: str
    site_width: int
    height: int


def units(value):
    return round(value * 1000)


def row_of(rules):
    row = rules["row"]
    return Row(row["site"], units(row["site_width"]), units(row["height"]))


def row_def(cells, sizes, tap, row, orientation, pins, least_width=0):
    """DEF text of one row of cells between taps, in orientation N or FS.

    The die is two rows high (ROW_0 N at 0, ROW_1 FS above it), and the cells
    sit on the row of their orientation, as they would in a block. Both rows
    and the die run on past the last tap with empty sites up to least_width.
    """
    if orientation not in ORIENTATIONS:
        raise AccessError(f"orientation {orientation} is not one of "
                          f"{', '.join(ORIENTATIONS)}")
    names = [name for name in cells if name != tap]
    if len(set(names)) != len(names):
        raise AccessError("a cell is named twice")
    if not names:
        raise AccessError("no row cell to place")

    order = [tap]
    for name in names:
        order += [name, tap]
    components, x, taps = [], 0, 0
    y = 0 if orientation == "N" else row.height
    for name in order:
        width, height = (units(value) for value in sizes[name])
        if height != row.height:
            raise AccessError(f"{name}: height {height / 1000:.3f} um is not the row's")
        if width <= 0 or width % row.site_width:
            raise AccessError(f"{name}: width {width / 1000:.3f} um is not a whole "
                              "number of sites")
        if name == tap:
            instance, taps = f"tap_{taps}", taps + 1
        else:
            instance = name
        components.append(f"  - {instance} {name} + PLACED ( {x} {y} ) {orientation} ;")
        x += width

    nets = [f"  - {name}_{pin} ( {name} {pin} ) ;" for name in names for pin in pins[name]]
    sites = max(x, least_width) // row.site_width
    sites += max(x, least_width) % row.site_width > 0
    width = sites * row.site_width
    lines = ["VERSION 5.8 ;",
             'DIVIDERCHAR "/" ;',
             'BUSBITCHARS "[]" ;',
             f"DESIGN access_{orientation} ;",
             "UNITS DISTANCE MICRONS 1000 ;",
             f"DIEAREA ( 0 0 ) ( {width} {2 * row.height} ) ;",
             f"ROW ROW_0 {row.site} 0 0 N DO {sites} BY 1 STEP {row.site_width} 0 ;",
             f"ROW ROW_1 {row.site} 0 {row.height} FS DO {sites} BY 1 STEP "
             f"{row.site_width} 0 ;",
             f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS",
             f"NETS {len(nets)} ;", *nets, "END NETS",
             "END DESIGN"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# OpenROAD runs
# ------------------------------------------------------------------------------

# A point is on a track crossing when its x lies on an li1 vertical track and
# its y on a met1 horizontal one, where an mcon from met1 lands on the pin.
CROSSING = ("li1", "met1")


# Warnings that every run gives. The detailed router skips the kit's
# LEF58_ENCLOSURE rules of the cut layers (DRT-0349), so an mcon's enclosure is
# not held to them, and the reader runs without the .openroad file (ORD-0039).
# Any other warning fails the run.
ACCEPTED_WARNINGS = ("DRT-0349", "ORD-0039")


def tech_lef():
    return kit_path() / TECH_LEF


def track_words(tracks):
    words = []
    for layer, entry in tracks.items():
        words += [layer, *(str(entry[key]) for key in
                           ("x_offset", "x_pitch", "y_offset", "y_pitch"))]
    return " ".join(words)


def run_tool(arguments, folder, log, what, environment=None):
    """Run OpenROAD in folder with its output in log, and fail on any error."""
    try:
        with open(folder / log, "w") as handle:
            done = subprocess.run(arguments, cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        raise AccessError(f"{arguments[0]} is not installed") from None
    text = (folder / log).read_text(errors="replace")
    errors = []
    for line in text.splitlines():
        warning = re.match(r"\[WARNING (\S+)\]", line)
        if warning and warning.group(1) not in ACCEPTED_WARNINGS:
            errors.append(line)
        elif line.startswith(("[ERROR", "Error:", "points:", "Traceback", "Signal ")):
            errors.append(line)
        elif line.lstrip().startswith("what():"):
            errors.append(line.strip())
    if done.returncode != 0 or errors:
        shown_errors = "; ".join(errors[-3:]) or "no message"
        status = (f"exit {done.returncode}" if done.returncode >= 0
                  else f"signal {-done.returncode}")
        raise AccessError(f"{what} failed ({status}): {shown_errors}, "
                          f"see {shown(folder / log)}")


def pin_access(folder, text, lefs, tracks, technology, openroad=OPENROAD):
    """Write text as row.def in folder and run OpenROAD's pin access on it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (DATABASE, COUNTS, "points.csv"):
        (folder / name).unlink(missing_ok=True)
    (folder / "row.def").write_text(text)
    environment = dict(os.environ,
                       ACCESS_TECH_LEF=str(technology),
                       ACCESS_LEFS=" ".join("{" + str(Path(path).resolve()) + "}"
                                            for path in lefs),
                       ACCESS_DEF="row.def",
                       ACCESS_TRACKS=track_words(tracks),
                       ACCESS_ODB=DATABASE)
    run_tool([openroad, "-exit", "-no_init", "-no_splash", "-threads", str(THREADS),
              str(RUN_SCRIPT)], folder, "openroad.log", f"pin access in {shown(folder)}",
             environment)


def count_points(folder, openroad=OPENROAD):
    """Run the reader on the database in folder, which writes counts.csv."""
    folder = Path(folder)
    (folder / COUNTS).unlink(missing_ok=True)
    run_tool([openroad, "-python", "-exit", "-no_splash", str(READ_SCRIPT), DATABASE,
              COUNTS, "points.csv", *CROSSING], folder, "points.log",
             f"point count in {shown(folder)}")
    return folder / COUNTS


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def read_counts(path, orientation):
    """{(cell, pin): (on track, all)} of one count file of the given orientation."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise AccessError(f"{shown(path)}: file not found") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise AccessError(f"{shown(path)}: {error}") from None
    if not lines:
        raise AccessError(f"{shown(path)}: empty file")
    if tuple(lines[0]) != COLUMNS:
        raise AccessError(f"{shown(path)}: header is not {','.join(COLUMNS)}")

    counts = {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{shown(path)}:{number}"
        if len(line) != len(COLUMNS):
            raise AccessError(f"{where}: {len(line)} columns, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, line))
        if row["orientation"] != orientation:
            raise AccessError(f"{where}: orientation {row['orientation']!r}, not "
                              f"{orientation}")
        values = []
        for column in ("on_track", "total"):
            if not re.fullmatch(r"\d+", row[column]):
                raise AccessError(f"{where}: {column} {row[column]!r} is not a count")
            values.append(int(row[column]))
        if values[0] > values[1]:
            raise AccessError(f"{where}: more points on a track crossing than in all")
        key = (row["master"], row["pin"])
        if not row["master"] or not row["pin"]:
            raise AccessError(f"{where}: no master or no pin")
        if key in counts:
            raise AccessError(f"{where}: {row['master']} pin {row['pin']} is counted twice")
        counts[key] = tuple(values)
    if not counts:
        raise AccessError(f"{shown(path)}: no counts")
    return counts


@dataclass(frozen=True)
class Count:
    cell: str
    pin: str
    points: dict

    @property
    def misses(self):
        return [orientation for orientation, (on_track, _) in self.points.items()
                if on_track < LEAST_POINTS]


def judge(found, pins):
    """Counts of every signal pin in every orientation, from found[orientation].

    pins gives the signal pins of each placed cell. A pin without a count, or
    a count of a pin that is not listed, fails.
    """
    counts = []
    for orientation in ORIENTATIONS:
        if orientation not in found:
            raise AccessError(f"no counts of the {orientation} row")
        table = found[orientation]
        for cell, pin in table:
            if pin not in pins.get(cell, ()):
                raise AccessError(f"{cell} {orientation}: pin {pin} is counted but is "
                                  "not a signal pin of a placed cell")
        for cell, names in pins.items():
            if names and not any(key[0] == cell for key in table):
                raise AccessError(f"{cell} {orientation}: no counts")
            for pin in names:
                if (cell, pin) not in table:
                    raise AccessError(f"{cell} {orientation}: no count of pin {pin}")
    for cell, names in pins.items():
        for pin in names:
            counts.append(Count(cell, pin, {orientation: found[orientation][(cell, pin)]
                                            for orientation in ORIENTATIONS}))
    return counts


def misses(counts):
    problems = []
    for count in counts:
        for orientation in count.misses:
            on_track, total = count.points[orientation]
            problems.append(f"{count.cell} {orientation} pin {count.pin}: {on_track} of "
                            f"{total} access points on a track crossing, below "
                            f"{LEAST_POINTS}")
    return problems


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def lef_files(cells, lef, site, tap):
    names = [tap] + [name for name in cells if name != tap]
    return [Path(lef) / f"{site}_site.lef"] + [Path(lef) / f"{name}.lef" for name in names]


def measure(cells, pins, folder=FOLDER, lef=LEF, rules=None, tap=None, tracks=None,
            technology=None, openroad=OPENROAD):
    """Counts of every signal pin of cells in rows of each orientation."""
    rules = rules or load_rules()
    tap = tap or rules["taps"]["cell"]
    tracks = tracks or rules["tracks"]
    technology = technology or tech_lef()
    row = row_of(rules)
    lefs = lef_files(cells, lef, row.site, tap)
    for path in lefs:
        if not path.is_file():
            raise AccessError(f"{shown(path)}: file not found")
    sizes = {name: macro_size(Path(lef) / f"{name}.lef", name) for name in [tap, *cells]}

    # OpenROAD skips, with a warning, the tracks of a layer whose first track
    # lies outside the die, so a short row is given a wider die.
    least_width = max(units(entry["x_offset"] + entry["x_pitch"]) for entry in tracks.values())

    found = {}
    for orientation in ORIENTATIONS:
        place = Path(folder) / orientation
        text = row_def(cells, sizes, tap, row, orientation, pins, least_width)
        pin_access(place, text, lefs, tracks, technology, openroad)
        found[orientation] = read_counts(count_points(place, openroad), orientation)
    return judge(found, {name: tuple(pins[name]) for name in cells if name != tap})


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def openroad_version(openroad=OPENROAD):
    try:
        done = subprocess.run([openroad, "-version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise AccessError(f"{openroad} is not installed") from None
    words = done.stdout.split()
    if done.returncode != 0 or len(words) != 1:
        raise AccessError(f"{openroad} -version gave no version")
    return words[0]


def simple_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(items):
        return "  ".join(str(item).ljust(width) for item, width in zip(items, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule]


def document(counts, run):
    rows = []
    for count in counts:
        cells = [count.cell, count.pin]
        for orientation in ORIENTATIONS:
            cells += list(count.points[orientation])
        rows.append(cells + ["miss" if count.misses else "pass"])
    missed = sum(1 for count in counts if count.misses)
    outcome = ("Every signal pin has enough points on a track crossing in both "
               "orientations." if not missed else
               f"{missed} of {len(counts)} signal pins have too few points on a track "
               "crossing in at least one orientation.")
    lines = [
        "..",
        "   ---------------------------------------------------------------------------",
        "   access.rst : pin access of the row cells",
        "   ---------------------------------------------------------------------------",
        "",
        "==========",
        "Pin access",
        "==========",
        "",
        ":Generated: by ``make access`` (cotune.access), do not edit",
        f":Run: {run['date']}, sources at {run['sources']}, OpenROAD {run['openroad']}",
        "",
        "1. Method",
        "=========",
        "",
        "Every row cell is placed once between tap cells on a row of orientation N,",
        "and again on a row of orientation FS, which lies above an empty N row as it",
        "would in a block. Every signal pin is given a net of its own, and the supply",
        "pins are left unconnected. OpenROAD reads the kit's technology LEF and the",
        "cell LEFs, makes the tracks of the rule table, and runs its pin access with",
        "met1 to met4 as signal layers. An li1 pin is reached through an mcon from",
        "met1, so an access point counts when it is usable and lies where an li1",
        "vertical track crosses a met1 horizontal track. The tracks are read back from",
        "the database.",
        "",
        f"A signal pin passes when it has at least {LEAST_POINTS} such points in each "
        "orientation.",
        "",
        "2. Counts",
        "=========",
        "",
        *textwrap.wrap("The following table gives the points of each signal pin on a "
                       "track crossing and in all, in each orientation. " + outcome, 78),
        "",
        *simple_table(["Cell", "Pin", "N on track", "N all", "FS on track", "FS all",
                       "Verdict"], rows),
        "",
    ]
    return "\n".join(lines)


def run_record(openroad=OPENROAD):
    try:
        sources = spice.sources()
    except spice.SpiceError as error:
        raise AccessError(str(error)) from None
    return {"date": datetime.date.today().isoformat(), "sources": sources,
            "openroad": openroad_version(openroad)}


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.access",
        description="Pin access of every row cell on placed rows of orientation N and FS.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef", type=Path, default=LEF, help="folder of the built LEFs")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folder")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="table to write")
    arguments = parser.parse_args(argv)
    try:
        table = load_cells()
        for name in arguments.cells:
            if name not in table:
                raise AccessError(f"{name}: not in the cell table")
        pins = {name: table[name].signals for name in arguments.cells}
        run = run_record()
        counts = measure(arguments.cells, pins, arguments.folder, arguments.lef)
    except (AccessError, RuleError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(document(counts, run))
    for count in counts:
        shown_points = ", ".join(f"{orientation} {on}/{total}"
                                 for orientation, (on, total) in count.points.items())
        print(f"{count.cell:16} {count.pin:4} {shown_points}")
    problems = misses(counts)
    for problem in problems:
        print(f"access: {problem}", file=sys.stderr)
    print(f"{shown(arguments.output)}: {len(counts)} signal pins in "
          f"{len(ORIENTATIONS)} orientations, {len(problems)} below {LEAST_POINTS} "
          "points on a track crossing")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
