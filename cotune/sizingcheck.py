# ------------------------------------------------------------------------------
# sizingcheck.py : acceptance check of the chosen sizings
# ------------------------------------------------------------------------------

import argparse
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from cotune import ROOT, arcs, candidate, evaluate, leakage, lef, pareto, shown, sizing, spice
from cotune.arcs import ArcError
from cotune.candidate import CandidateError
from cotune.evaluate import Candidate, EvaluateError
from cotune.leakage import LeakageError
from cotune.lef import LefError
from cotune.rules import RuleError, load_rules
from cotune.sizing import SizingError
from cotune.spice import SpiceError

TOLERANCE = 0.02                # recorded figures against the ordinary flow
FOLDER    = ROOT / "build" / "sizing-check"
LEF_DIR   = ROOT / "build" / "lef"

# Figures at each corner, keyed as in sizing.csv, with the unit they print in
FIGURES = (("delay",         "worst-arc delay",     "ps", 1e-12),
           ("energy",        "switching energy",    "fJ", 1e-15),
           ("capacitance",   "input capacitance",   "fF", 1e-15),
           ("leakage_worst", "worst-state leakage", "pW", 1e-12),
           ("leakage_mean",  "mean leakage",        "pW", 1e-12))
NAMES = {key: name for key, name, _, _ in FIGURES}
SCALES = {key: (unit, scale) for key, _, unit, scale in FIGURES}

# Bounds against the default, as the greatest ratio of chosen to default
BOUNDS = (("leakage_worst", 1.0),
          ("delay",         pareto.DELAY))


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    width: int                  # sites
    corners: dict               # {corner: {figure key: value in SI units}}


@dataclass(frozen=True)
class Chosen:
    name: str
    sizes: dict                 # {size name: Decimal}
    figures: Figures


@dataclass(frozen=True)
class Paths:
    cells: Path = sizing.CELLS_DIR
    leakage: Path = leakage.OUTPUT
    arcs: Path = arcs.OUTPUT
    lef: Path = LEF_DIR


@dataclass(frozen=True)
class Compared:
    corner: str                 # empty for the width
    key: str                    # a key of FIGURES, or width
    recorded: float
    flow: float
    difference: float           # relative to the recorded value
    miss: str = None

    @property
    def figure(self):
        return NAMES.get(self.key, self.key)


@dataclass(frozen=True)
class Judged:
    corner: str
    key: str
    chosen: float
    default: float
    limit: float                # greatest ratio of chosen to default
    miss: str = None

    @property
    def figure(self):
        return NAMES[self.key]


@dataclass
class Verdict:
    cell: str
    compared: list = field(default_factory=list)
    judged: list = field(default_factory=list)
    misses: list = field(default_factory=list)


def shown_value(key, value):
    unit, scale = SCALES[key]
    return f"{value / scale:.6g} {unit}"


def sites_apart(count):
    return f"{count} site{'' if count == 1 else 's'}"


def value(figures, corner, key, what):
    try:
        return figures.corners[corner][key]
    except KeyError:
        raise CheckError(f"{what} gives no {corner} {NAMES[key]}") from None


# ------------------------------------------------------------------------------
# Chosen point of sizing.csv
# ------------------------------------------------------------------------------

def column(key, corner):
    return f"{key}_{corner}_{sizing.UNITS[key]}"


def whole_sites(text, where):
    count = candidate.decimal(text)
    if count is None or count != count.to_integral_value() or count < 1:
        raise CheckError(f"{where}: width {text!r} is not a whole number of sites")
    return int(count)


def chosen_point(cell, path):
    """Name, sizes and recorded figures of the one chosen row of a sizing.csv."""
    where = shown(path)
    try:
        records = sizing.read_records(path)
        row = sizing.chosen_row(records, where)
    except SizingError as error:
        raise CheckError(f"{cell}: {error}") from None

    # The reader counts only rows marked yes, so a garbled flag would hide a row.
    for entry in records.rows:
        for flag in ("default", "chosen"):
            if entry[flag] not in ("yes", "no"):
                raise CheckError(f"{cell}: {where}: {entry['candidate']}: {flag} = "
                                 f"{entry[flag]!r}, yes or no expected")

    name = row["candidate"]
    at = f"{cell}: {where}: chosen row {name}"
    if row["status"] != "measured":
        raise CheckError(f"{at} has status {row['status']}")
    sizes = {}
    for size in records.names:
        number = candidate.decimal(row[size])
        if number is None:
            raise CheckError(f"{at}: {size} = {row[size]!r} is not a number")
        sizes[size] = number

    corners = {}
    try:
        for corner in records.corners:
            corners[corner] = {key: sizing.number(row, column(key, corner), at)
                               for key in NAMES}
    except SizingError as error:
        raise CheckError(str(error)) from None
    return Chosen(name, sizes, Figures(whole_sites(row["width_sites"], at), corners))


def committed_sizes(cell, cells):
    """{size name: Decimal} of the [size] table of a cell's sizes.toml."""
    try:
        path, table, _ = candidate.read_table(cell, cells)
        return sizing.decimal_sizes(cell, path, table)
    except (CandidateError, SizingError) as error:
        raise CheckError(str(error)) from None


def held_sizes(cell, chosen, committed):
    """Misses of the committed sizes against the chosen point's, compared as Decimals."""
    lead = f"{cell}: {sizing.SIZES} does not hold the chosen point {chosen.name}"
    if set(committed) != set(chosen.sizes):
        return [f"{lead}: it names {' '.join(sorted(committed))}, sizing.csv "
                f"{' '.join(sorted(chosen.sizes))}"]
    differ = [f"{size} = {committed[size]} against {chosen.sizes[size]}"
              for size in chosen.sizes if committed[size] != chosen.sizes[size]]
    return [f"{lead}: {', '.join(differ)}"] if differ else []


# ------------------------------------------------------------------------------
# Figures of the ordinary flow
# ------------------------------------------------------------------------------

def sites(cell, width, site_width):
    count = Decimal(str(width)) / Decimal(str(site_width))
    if count != count.to_integral_value() or count < 1:
        raise CheckError(f"{cell}: the LEF width {width:g} um is not a whole number of "
                         f"{site_width:g} um sites")
    return int(count)


def flow_figures(cell, stored, timed, macro, site_width, corners):
    """Figures from the leakage table, the arc table and the LEF as read."""
    if macro.name != cell:
        raise CheckError(f"{cell}: the LEF holds MACRO {macro.name}")
    found = {}
    for corner in corners:
        if corner not in stored:
            raise CheckError(f"{cell}: the leakage table has no {corner} rows")
        if corner not in timed:
            raise CheckError(f"{cell}: the arc table has no {corner} rows")
        result = timed[corner]
        found[corner] = {"delay":         result.worst.delay,
                         "energy":        result.energy,
                         "capacitance":   max(result.capacitance.values()),
                         "leakage_worst": stored[corner]["worst"][1],
                         "leakage_mean":  stored[corner]["mean"][1]}
    return Figures(sites(cell, macro.width, site_width), found)


def read_flow(cell, paths, corners):
    try:
        stored = leakage.read_table(Path(paths.leakage) / f"{cell}.csv")
        timed = arcs.read_table(Path(paths.arcs) / f"{cell}.csv")
        macro = lef.read_macro(Path(paths.lef) / f"{cell}.lef")
        site_width = load_rules()["row"]["site_width"]
    except (LeakageError, ArcError, LefError, RuleError) as error:
        raise CheckError(f"{cell}: {error}") from None
    return flow_figures(cell, stored, timed, macro, site_width, corners)


# ------------------------------------------------------------------------------
# Comparing and judging
# ------------------------------------------------------------------------------

def compare(cell, recorded, flow, corners, tolerance=TOLERANCE):
    """Each recorded figure of the chosen point against the ordinary flow's."""
    extra = sorted(set(recorded.corners) - set(corners))
    if extra:
        raise CheckError(f"{cell}: sizing.csv records {' '.join(extra)}, a corner the check "
                         f"does not run")
    rows = []
    for corner in corners:
        for key, name, _, _ in FIGURES:
            ours = value(recorded, corner, key, f"{cell}: sizing.csv")
            theirs = value(flow, corner, key, f"{cell}: the ordinary flow")
            difference = arcs.relative(theirs, ours)
            miss = None
            if not difference <= tolerance:
                miss = (f"{cell} {corner}: {name} {shown_value(key, theirs)} in the ordinary "
                        f"flow against {shown_value(key, ours)} recorded in sizing.csv, "
                        f"{100 * difference:.3f} % apart (limit {100 * tolerance:g} %)")
            rows.append(Compared(corner, key, ours, theirs, difference, miss))

    miss = None
    if flow.width != recorded.width:
        miss = (f"{cell}: width {flow.width} sites in the LEF against {recorded.width} "
                f"recorded in sizing.csv, {sites_apart(abs(flow.width - recorded.width))} "
                f"apart")
    rows.append(Compared("", "width", recorded.width, flow.width,
                         arcs.relative(flow.width, recorded.width), miss))
    return rows


def judge(cell, chosen, default, corners=pareto.BOUNDS, bounds=BOUNDS):
    """The chosen point's figures in the ordinary flow against the default's bounds."""
    rows = []
    for corner in corners:
        for key, limit in bounds:
            ours = value(chosen, corner, key, f"{cell}: the ordinary flow")
            theirs = value(default, corner, key, f"{cell}: the default")
            miss = None
            if not ours <= limit * theirs:
                times = "" if limit == 1 else f"{limit:g} times "
                miss = (f"{cell} {corner}: {NAMES[key]} {shown_value(key, ours)} of the "
                        f"chosen point is above {times}the default's "
                        f"{shown_value(key, theirs)}")
            rows.append(Judged(corner, key, ours, theirs, limit, miss))
    return rows


def outcome_figures(outcome):
    """Figures of an evaluator outcome."""
    return Figures(outcome.width, {
        corner: {"delay":         found.delay,
                 "energy":        found.energy,
                 "capacitance":   found.capacitance,
                 "leakage_worst": found.worst,
                 "leakage_mean":  found.mean}
        for corner, found in outcome.corners.items()})


def check_cell(cell, paths, corners, default):
    """Verdict of one cell. default holds the figures of its default, or its CheckError."""
    verdict = Verdict(cell)
    flow = chosen = None
    try:
        flow = read_flow(cell, paths, corners)
    except CheckError as error:
        verdict.misses.append(str(error))
    try:
        chosen = chosen_point(cell, Path(paths.cells) / cell / sizing.RECORDS)
        verdict.misses += held_sizes(cell, chosen, committed_sizes(cell, paths.cells))
    except CheckError as error:
        verdict.misses.append(str(error))

    if flow is not None and chosen is not None:
        try:
            verdict.compared = compare(cell, chosen.figures, flow, corners)
        except CheckError as error:
            verdict.misses.append(str(error))
    if isinstance(default, CheckError):
        verdict.misses.append(str(default))
    elif flow is not None:
        try:
            verdict.judged = judge(cell, flow, default)
        except CheckError as error:
            verdict.misses.append(str(error))
    verdict.misses += [row.miss for row in verdict.compared + verdict.judged if row.miss]
    return verdict


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

def compared_line(cell, row, pad=0):
    if row.corner:
        recorded, flow = shown_value(row.key, row.recorded), shown_value(row.key, row.flow)
        apart = f"{100 * row.difference:.3f} %"
    else:
        recorded, flow = f"{row.recorded} sites", f"{row.flow} sites"
        apart = sites_apart(abs(row.flow - row.recorded))
    return (f"{cell:<{pad}}  {row.corner or '-':<3} {row.figure:<20} recorded "
            f"{recorded:>14}  flow {flow:>14}  {apart:>9}  {'miss' if row.miss else 'pass'}")


def judged_line(cell, row, pad=0):
    ratio = row.chosen / row.default if row.default else math.inf
    chosen, default = shown_value(row.key, row.chosen), shown_value(row.key, row.default)
    return (f"{cell:<{pad}}  {row.corner:<3} {row.figure:<20} chosen   {chosen:>14}  "
            f"default {default:>11}  ratio {ratio:.4f}, at most {row.limit:g}  "
            f"{'miss' if row.miss else 'pass'}")


def last_line(verdict):
    text = f"{verdict.cell}: {len(verdict.compared)} figures compared"
    if verdict.compared:
        largest = max(verdict.compared, key=lambda row: row.difference)
        where = f" at {largest.corner}" if largest.corner else ""
        text += (f", the largest difference {100 * largest.difference:.3f} % "
                 f"({largest.figure}{where})")
    text += f", {len(verdict.judged)} bounds against the default"
    return text + (f", {len(verdict.misses)} misses" if verdict.misses else ", passed")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def pool_size():
    """Threads of the default runs, each holding two corner sessions."""
    return max(1, spice.workers() // 2)


def measure_default(cell, folder, corners, signoff="signoff", cells=sizing.CELLS_DIR):
    """Figures of the default of default.toml, rebuilt by the evaluator."""
    try:
        sizes = sizing.read_default(cell, cells)
        item = Candidate(candidate.candidate_name(cell, 0), sizing.settings(sizes))
        place = candidate.checked_folder(Path(folder) / cell)
        if place.exists():
            shutil.rmtree(place)
        outcomes, _ = evaluate.evaluate(cell, [item], place, corners, signoff,
                                        count=len(corners))
    except (SizingError, CandidateError, EvaluateError, SpiceError, RuleError) as error:
        raise CheckError(f"{cell}: the default failed to measure: {error}") from None
    outcome = outcomes[0]
    if not outcome.measured:
        raise CheckError(f"{cell}: the default of {sizing.DEFAULT} failed to measure: "
                         f"{outcome.error}")
    return outcome_figures(outcome)


def measure_all(cells, measure, workers):
    """{cell: Figures or CheckError} of every default, run on a thread pool."""
    def work(cell):
        try:
            return measure(cell)
        except CheckError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as threads:
        return dict(zip(cells, threads.map(work, cells)))


def run(cells, paths, corners, measure, workers=1):
    """Exit status of the check, with every line printed."""
    defaults = measure_all(cells, measure, workers)
    verdicts = [check_cell(cell, paths, corners, defaults[cell]) for cell in cells]
    pad = max(len(cell) for cell in cells)
    for verdict in verdicts:
        for row in verdict.compared:
            print(compared_line(verdict.cell, row, pad))
        for row in verdict.judged:
            print(judged_line(verdict.cell, row, pad))
        print(last_line(verdict))

    misses = [miss for verdict in verdicts for miss in verdict.misses]
    for miss in misses:
        print(f"sizing-check: {miss}", file=sys.stderr)
    failed = sum(bool(verdict.misses) for verdict in verdicts)
    if failed:
        print(f"sizing-check: {failed} of {len(cells)} cells failed", file=sys.stderr)
        return 1
    print(f"sizing-check: {len(cells)} cells passed")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.sizingcheck",
        description="Hold each committed sizing to its sizing record and to its default.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--folder", type=Path, default=FOLDER,
                        help="folder of the rebuilt defaults, one folder a cell")
    arguments = parser.parse_args(argv)
    for cell in arguments.cells:
        if cell not in sizing.LOOPED:
            parser.error(f"{cell} is not a looped cell ({' '.join(sizing.LOOPED)})")
    if len(set(arguments.cells)) != len(arguments.cells):
        parser.error("a cell is named twice")
    try:
        corners = spice.load_corners()
        folder = candidate.checked_folder(arguments.folder)
        workers = pool_size()
    except (SpiceError, CandidateError) as error:
        print(f"sizing-check: {error}", file=sys.stderr)
        return 1
    names = [corner.name for corner in corners]
    return run(arguments.cells, Paths(), names,
               lambda cell: measure_default(cell, folder, corners), workers)


if __name__ == "__main__":
    sys.exit(main())
