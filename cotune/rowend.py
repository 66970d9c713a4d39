# ------------------------------------------------------------------------------
# rowend.py : Magic latchup check of a generated row end
# ------------------------------------------------------------------------------

import argparse
import os
import re
import signal
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from cotune import ROOT, shown
from cotune.kit import kit_path, latchup_reach
from cotune.layout import Canvas, draw, row_template
from cotune.rules import RuleError, load_rules
from cotune.taps import dbu, microns, tap_sites

MAGIC      = "magic"
STYLE      = "drc(full)"
TOP        = "rowend"
INVERTER   = "co12t_inv_1"
RUNS       = ROOT / "build" / "rowend"
TIME_LIMIT = 300

GDS_NAME    = "rowend.gds"
SCRIPT_NAME = "rowend.tcl"
COUNTS_NAME = "counts.txt"
LOG_NAME    = "magic.log"


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Row plan
# ------------------------------------------------------------------------------

# tapcell places the first tap one distance in from the row start and the next
# ones two distances apart. The row is cut at four distances, after the second tap.

@dataclass
class Row:
    distance_sites: int
    placements: list = field(default_factory=list)

    @property
    def sites(self):
        return 4 * self.distance_sites

    @property
    def taps(self):
        return [self.distance_sites, 3 * self.distance_sites]


def plan_row(distance_sites, inverter_sites, tap_sites=1):
    if distance_sites < tap_sites:
        raise RuleError(f"a tap distance of {distance_sites} sites holds no tap")
    row = Row(distance_sites)
    start = 0
    for end in row.taps + [row.sites]:
        fill_segment(row, start, end, inverter_sites)
        if end < row.sites:
            row.placements.append(("tap", end, tap_sites))
        start = end + tap_sites
    return row


def fill_segment(row, start, end, inverter_sites):
    # The first inverter is placed at the segment start, and any remainder is
    # closed with a blank piece of row next to the tap. That keeps the row start,
    # which is the farthest point from a tap, under diffusion.
    site = start
    while end - site >= inverter_sites:
        row.placements.append(("inverter", site, inverter_sites))
        site += inverter_sites
    if end > site:
        row.placements.append(("filler", site, end - site))


# ------------------------------------------------------------------------------
# Row layout
# ------------------------------------------------------------------------------

def blank_row(sites, rules):
    canvas = Canvas(f"{TOP}_fill_{sites}", sites, rules)
    row_template(canvas)
    return canvas


def row_cells(rules):
    return {"inverter": draw(INVERTER, rules), "tap": draw(rules["taps"]["cell"], rules)}


def build_row(row, drawn, rules):
    # A gap between cells would cut the N-well, and Magic stops the N-tap reach
    # at the well edge, so every site of the row is covered by a cell.
    site = dbu(rules["row"]["site_width"])
    cells = {}
    top = gdstk.Cell(TOP)
    for kind, first, sites in row.placements:
        if (kind, sites) not in cells:
            canvas = blank_row(sites, rules) if kind == "filler" else drawn[kind]
            if canvas.sites != sites:
                raise RuleError(f"{canvas.name} is {canvas.sites} sites wide, "
                                f"the row plan has {sites}")
            cells[kind, sites] = canvas.gds_cell()
        top.add(gdstk.Reference(cells[kind, sites], (microns(first * site), 0)))

    # Cells of the row on their own hold diffusion without taps, and Magic would
    # flag them in their own context, so the row is handed over flat.
    top.flatten()
    return top


def write_row(top, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(path)


def bounding_box(top):
    (x0, y0), (x1, y1) = top.bounding_box()
    return tuple(round(value, 3) for value in (x0, y0, x1, y1))


# ------------------------------------------------------------------------------
# Magic script
# ------------------------------------------------------------------------------

# A Tcl error in a script given on the command line leaves Magic running with
# exit status 0, so the body is caught and ended with an explicit exit status.
SCRIPT = """\
set out [open {counts} w]
if {{[catch {{
    # technology and style
    drc off
    drc style {style}
    puts $out "tech [tech name]"
    puts $out "style [drc list style]"

    # row
    gds read {gds}
    if {{[lsearch -exact [cellname list allcells] {top}] < 0}} {{
        error "{gds} holds no cell {top}"
    }}
    load {top}
    select top cell
    puts $out "scale [cif scale out]"
    puts $out "bbox [box values]"

    # check and errors per rule
    drc check
    drc catchup
    foreach {{why areas}} [drc listall why] {{
        puts $out "rule [llength $areas] $why"
        foreach area $areas {{
            puts $out "box $area"
        }}
    }}
    puts $out "tiles [drc list count total]"
    puts $out "end"
}} message]}} {{
    puts stderr "rowend: $message"
    close $out
    exit 1
}}
close $out
exit 0
"""


def write_script(path):
    Path(path).write_text(SCRIPT.format(counts=COUNTS_NAME, style=STYLE, gds=GDS_NAME,
                                        top=TOP))


# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------

def run_magic(folder, kit):
    magic = shutil.which(MAGIC)
    if not magic:
        raise CheckError(f"{MAGIC} is not on PATH")
    rcfile = kit / "libs.tech" / "magic" / f"{kit.name}.magicrc"
    if not rcfile.is_file():
        raise CheckError(f"{rcfile}: startup file not found")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), SCRIPT_NAME]
    log = folder / LOG_NAME

    # The magic command is a shell wrapper, so Magic gets a process group of its
    # own and the whole group is ended on a time-out.
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            process.wait(timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise CheckError(f"Magic did not finish in {TIME_LIMIT} s, "
                             f"see {shown(log)}") from None
    if process.returncode < 0:
        raise CheckError(f"Magic was ended by signal {-process.returncode}, "
                         f"see {shown(log)}")
    if process.returncode != 0:
        raise CheckError(f"Magic exited with status {process.returncode}, "
                         f"see {shown(log)}")


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

TAG = re.compile(r"\(([\w.]+)\)\s*$")
INTEGER = r"-?\d+"
LINES = {
    "tech":  re.compile(r"tech (\S+)"),
    "style": re.compile(r"style (\S+)"),
    "scale": re.compile(r"scale (\d+(?:\.\d+)?(?:[eE]-?\d+)?)"),
    "bbox":  re.compile(rf"bbox ({INTEGER}) ({INTEGER}) ({INTEGER}) ({INTEGER})"),
    "rule":  re.compile(r"rule (\d+) (\S.*)"),
    "box":   re.compile(rf"box ({INTEGER}) ({INTEGER}) ({INTEGER}) ({INTEGER})"),
    "tiles": re.compile(r"tiles (\d+)"),
    "end":   re.compile(r"end"),
}
ONCE = ("tech", "style", "scale", "bbox", "tiles", "end")


@dataclass
class Report:
    tech: str
    style: str
    scale: float
    bbox: tuple
    tiles: int
    rules: dict
    areas: dict
    folder: Path = None
    seconds: float = 0.0

    def count(self, tag):
        return self.rules.get(tag, 0)

    def latchup(self):
        return sum(count for tag, count in self.rules.items() if tag.startswith("LU."))


def rule_tag(message):
    match = TAG.search(message)
    return match.group(1) if match else message


def parse_counts(text, where=COUNTS_NAME):
    seen = {}
    rules, areas = {}, {}
    expected, tag = 0, None
    for number, line in enumerate(text.splitlines(), 1):
        if "end" in seen:
            raise CheckError(f"{where}:{number}: line after the end: {line!r}")
        kind = line.split(" ", 1)[0]
        match = LINES[kind].fullmatch(line) if kind in LINES else None
        if not match:
            raise CheckError(f"{where}:{number}: unreadable line: {line!r}")
        if kind != "box" and expected:
            raise CheckError(f"{where}:{number}: rule {tag} lists fewer areas "
                             "than its count")
        if kind in ONCE:
            if kind in seen:
                raise CheckError(f"{where}:{number}: second {kind} line")
            seen[kind] = match.groups()
        elif kind == "rule":
            expected, tag = int(match.group(1)), rule_tag(match.group(2))
            rules[tag] = rules.get(tag, 0) + expected
            areas.setdefault(tag, [])
            if expected == 0:
                raise CheckError(f"{where}:{number}: rule {tag} with no areas")
        else:
            if not expected:
                raise CheckError(f"{where}:{number}: area outside a rule")
            areas[tag].append(tuple(int(value) for value in match.groups()))
            expected -= 1
    missing = [kind for kind in ONCE if kind not in seen]
    if missing:
        raise CheckError(f"{where}: no {', '.join(missing)} line, the run was cut short")

    # Magic counts tiles of its error plane, where the areas of different rules
    # merge and split, so only an empty plane has to agree with the rule list.
    tiles = int(seen["tiles"][0])
    if (tiles == 0) != (not rules):
        raise CheckError(f"{where}: rules hold {sum(rules.values())} error areas, "
                         f"Magic counts {tiles} error tiles")
    return Report(tech=seen["tech"][0], style=seen["style"][0],
                  scale=float(seen["scale"][0]),
                  bbox=tuple(int(value) for value in seen["bbox"]), tiles=tiles,
                  rules=rules, areas=areas)


def to_microns(values, scale):
    return tuple(round(value * scale, 3) for value in values)


def check_report(report, tech, bbox, where=COUNTS_NAME):
    if report.tech != tech:
        raise CheckError(f"{where}: Magic loaded technology {report.tech}, not {tech}")
    if report.style != STYLE:
        raise CheckError(f"{where}: DRC style is {report.style}, not {STYLE}")
    if to_microns(report.bbox, report.scale) != tuple(bbox):
        raise CheckError(f"{where}: Magic sees the cell {TOP} at "
                         f"{to_microns(report.bbox, report.scale)}, the GDS holds {bbox}")


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(extra_sites=0, rules=None):
    rules = rules or load_rules()
    kit = kit_path()

    # row
    drawn = row_cells(rules)
    row = plan_row(tap_sites(latchup_reach(rules), rules) + extra_sites,
                   drawn["inverter"].sites, drawn["tap"].sites)
    top = build_row(row, drawn, rules)

    # run folder
    RUNS.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"sites{row.distance_sites}-", dir=RUNS))
    write_row(top, folder / GDS_NAME)
    write_script(folder / SCRIPT_NAME)

    # Magic
    start = time.monotonic()
    run_magic(folder, kit)
    seconds = time.monotonic() - start

    # counts
    counts = folder / COUNTS_NAME
    if not counts.is_file():
        raise CheckError(f"Magic wrote no {shown(counts)}")
    report = parse_counts(counts.read_text(), shown(counts))
    check_report(report, kit.name, bounding_box(top), shown(counts))
    report.folder, report.seconds = folder, seconds
    return row, report


def print_report(row, report, rules):
    site = rules["row"]["site_width"]
    taps = " and ".join(f"{microns(dbu(site) * first):g}" for first in row.taps)
    print(f"row    {row.sites} sites, {microns(dbu(site) * row.sites):g} um, "
          f"taps at {taps} um")
    print(f"run    {shown(report.folder)}, Magic {report.seconds:.1f} s")
    print()

    # counts per rule, latchup rules first
    tags = list(rules["taps"]["rules"])
    tags += sorted(tag for tag in report.rules if tag not in tags)
    width = max(len(tag) for tag in tags + ["rule", "total"])
    print(f"{'rule':{width}}  error areas")
    for tag in tags:
        print(f"{tag:{width}}  {report.count(tag):11}")
        if not tag.startswith("LU."):
            continue
        for area in report.areas.get(tag, []):
            x0, y0, x1, y1 = to_microns(area, report.scale)
            print(f"{'':{width}}  {'':11}  x {x0:g} to {x1:g}, y {y0:g} to {y1:g} um")
    print(f"{'total':{width}}  {sum(report.rules.values()):11}")
    print()
    print(f"Magic counts {report.tiles} error tiles.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the latchup reach at a "
                                     "generated row end with Magic.")
    parser.add_argument("--extra-sites", type=int, default=0,
                        help="sites added to the tap distance")
    arguments = parser.parse_args(argv)
    try:
        rules = load_rules()
        row, report = check(arguments.extra_sites, rules)
    except (RuleError, CheckError, OSError) as error:
        print(f"rowend: {error}", file=sys.stderr)
        return 2
    print_report(row, report, rules)
    if report.latchup():
        print(f"rowend: {report.latchup()} latchup error areas", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
