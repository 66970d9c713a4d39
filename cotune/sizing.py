# ------------------------------------------------------------------------------
# sizing.py : sizing loop of the XOR-type cells
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import math
import queue
import random
import re
import shutil
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal
from io import StringIO
from pathlib import Path

from cotune import ROOT, candidate, corners, evaluate, lef, pareto, shown, spice
from cotune.candidate import CandidateError, Refused
from cotune.corners import CornerError
from cotune.evaluate import Candidate, EvaluateError
from cotune.netlist import NetlistError
from cotune.pareto import ParetoError, Point
from cotune.rules import RuleError, load_cells, load_rules
from cotune.spice import SpiceError

LOOPED     = ("co12t_xor2_1", "co12t_xnor2_1", "co12t_cmp1_1")
CELLS_DIR  = candidate.CELLS_DIR
FOLDER     = ROOT / "build" / "sizing"
DEFAULT    = "default.toml"
SIZES      = "sizes.toml"
RECORDS    = "sizing.csv"
CHOSEN_CONFIG = Path("signoff", "chosen.toml")

# The first round moves each name by this many steps of its range. A round
# that leaves the chosen point where it was halves the move, down to one step.
MOVE       = 4

# Candidates in one ngspice session
BATCH      = 8

# Draws of the seeded sample for each candidate it is to give, so that a
# range whose combinations are all skipped or seen still ends the sample
DRAWS      = 20

STATUSES   = ("measured", "failed", "refused", "skipped")
FIGURES    = ("delay", "energy", "capacitance", "leakage_worst", "leakage_mean",
              "worst_arc", "worst_state", "window")
UNITS      = {"delay": "s", "energy": "J", "capacitance": "F", "leakage_worst": "W",
              "leakage_mean": "W", "window": "s"}

RULE       = "# " + "-" * 78


class SizingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Size names, ranges and the default
# ------------------------------------------------------------------------------

@dataclass
class Space:
    cell: str
    names: list
    least: dict
    greatest: dict
    step: dict
    default: dict


def read_default(cell, cells=CELLS_DIR):
    """{size name: Decimal} of the hand-sized default in default.toml."""
    path = Path(cells) / cell / DEFAULT
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{cell}: {shown(path)} not found") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{cell}: {shown(path)} is garbled ({error})") from None
    sizes = table.get("size")
    if not isinstance(sizes, dict) or not sizes:
        raise SizingError(f"{cell}: {shown(path)} has no [size] table")
    return decimal_sizes(cell, path, sizes)


def decimal_sizes(cell, path, sizes):
    """{size name: Decimal} of a [size] table read from path."""
    found = {}
    for name, value in sizes.items():
        number = candidate.decimal(value)
        if number is None:
            raise SizingError(f"{cell}: {shown(path)}: {name} = {value!r} is not a number")
        found[name] = number
    return found


def space(cell, cells=CELLS_DIR):
    """Size names of a looped cell with their ranges and default."""
    path, committed, ranges = candidate.read_table(cell, cells)
    default = read_default(cell, cells)
    if set(default) != set(committed):
        raise SizingError(f"{cell}: {DEFAULT} names {' '.join(sorted(default))}, "
                          f"{SIZES} names {' '.join(sorted(committed))}")
    grid = Decimal(str(load_rules()["grid"]))
    names, least, greatest, step = [], {}, {}, {}
    for name in committed:
        if name not in ranges:
            raise SizingError(f"{cell}: {name} has no range in {shown(path)}")
        key = "nf" if name.startswith("nf") else None
        least[name], greatest[name], step[name] = candidate.size_range(
            cell, name, ranges[name], key, grid)
        if least[name] < greatest[name]:
            names.append(name)
        if not least[name] <= default[name] <= greatest[name]:
            raise SizingError(f"{cell}: the default {name} = {default[name]} lies outside "
                              f"its range {least[name]} to {greatest[name]}")
    if not names:
        raise SizingError(f"{cell}: no size name has a range to move in")
    return Space(cell, names, least, greatest, step, default)


def sizing_key(space, sizing):
    return tuple(sizing[name] for name in space.default)


def settings(sizing):
    return {name: f"{value.normalize():f}" for name, value in sizing.items()}


def draw(space, generator):
    """One sizing of the seeded sample, each moved name on a step of its range."""
    sizing = dict(space.default)
    for name in space.names:
        count = int((space.greatest[name] - space.least[name]) / space.step[name])
        sizing[name] = space.least[name] + generator.randint(0, count) * space.step[name]
    return sizing


def neighbours(space, sizing, move, generator):
    """Sizings one name away from a point, moved by move steps either way."""
    moves = [(name, sign) for name in space.names for sign in (1, -1)]
    generator.shuffle(moves)
    found = []
    for name, sign in moves:
        value = sizing[name] + sign * move * space.step[name]
        if space.least[name] <= value <= space.greatest[name]:
            found.append(dict(sizing, **{name: value}))
    return found


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@dataclass
class Record:
    number: int
    name: str
    sizing: dict
    origin: str
    status: str = None
    outcome: object = None
    error: str = ""
    pareto: bool = False
    eligible: bool = None
    default: bool = False
    chosen: bool = False

    @property
    def measured(self):
        return self.status == "measured"


def point(record):
    """The Pareto module's view of a record."""
    if not record.measured:
        return Point(record.name, {}, {}, {}, 1, record.error or record.status)
    figures = record.outcome.corners
    return Point(record.name,
                 {corner: found.delay for corner, found in figures.items()},
                 {corner: found.energy for corner, found in figures.items()},
                 {corner: found.worst for corner, found in figures.items()},
                 record.outcome.width)


def excess(found, default):
    """Largest ratio of a point's figures to the bounds of eligibility."""
    ratios = []
    for corner in pareto.BOUNDS:
        ratios.append(found.delay[corner] / (pareto.DELAY / pareto.MARGIN *
                                             default.delay[corner]))
        ratios.append(found.leakage[corner] / (default.leakage[corner] / pareto.MARGIN))
    return max(ratios)


def ranked(front, default):
    """Pareto points, eligible ones by leakage, then the rest nearest the bounds first."""
    def order(found):
        if pareto.eligible(found, default):
            return (0, found.leakage[pareto.CORNER])
        return (1, excess(found, default))
    return sorted(front, key=order)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

@dataclass
class Counts:
    seed: int
    sample: int
    count: int
    round: int


class Loop:
    def __init__(self, cell, counts, folder, corners=None, signoff="signoff",
                 cells=CELLS_DIR, jobs=None, echo=None):
        self.cell = cell
        self.counts = counts
        self.folder = candidate.checked_folder(folder)
        self.corners = corners or spice.load_corners()
        self.signoff = signoff
        self.cells = cells
        self.space = space(cell, cells)
        self.generator = random.Random(counts.seed)
        self.records = []
        self.seen = set()
        self.rounds = 0
        self.move = MOVE
        self.ended = ""
        pool = jobs or spice.workers()
        self.workers = evaluate.batch_count(pool, len(self.corners), pool)
        self.echo = echo or (lambda text: print(text, flush=True))
        self.lock = threading.Lock()

    # counts
    def tried(self):
        return sum(record.status in ("measured", "failed", "refused")
                   for record in self.records if not record.default)

    def tally(self, status):
        return sum(record.status == status for record in self.records)

    # proposals
    def propose(self, sizing, origin):
        """A new record of a sizing, skipped at once when its bins stop, or None if seen."""
        key = sizing_key(self.space, sizing)
        if key in self.seen:
            return None
        self.seen.add(key)
        number = len(self.records)
        record = Record(number, candidate.candidate_name(self.cell, number), sizing, origin)
        self.records.append(record)
        try:
            candidate.candidate_sizes(self.cell, settings(sizing), cells=self.cells)
        except Refused as error:
            record.status, record.error = "skipped", str(error)
        return record

    # evaluation
    def evaluate(self, records):
        """Build, extract and measure records in batches, one folder a worker."""
        if not records:
            return
        size = min(BATCH, math.ceil(len(records) / self.workers))
        batches = [records[start:start + size] for start in range(0, len(records), size)]
        folders = queue.Queue()
        for index in range(self.workers):
            folders.put(self.folder / f"w{index}")

        def work(batch):
            place = folders.get()
            try:
                items = [Candidate(record.name, settings(record.sizing)) for record in batch]
                outcomes, _ = evaluate.evaluate(self.cell, items, place, self.corners,
                                                self.signoff, count=len(self.corners))
            except (EvaluateError, CandidateError, SpiceError, RuleError) as error:
                outcomes = None
                message = str(error)
            finally:
                folders.put(place)
            with self.lock:
                for index, record in enumerate(batch):
                    if outcomes is None:
                        record.status, record.error = "failed", message
                        continue
                    outcome = outcomes[index]
                    record.outcome = outcome
                    record.status = outcome.status
                    record.error = outcome.error or ""
                    if record.measured:
                        try:
                            pareto.checked(point(record))
                        except ParetoError as error:
                            record.status, record.error = "failed", str(error)
                    if not record.measured:
                        first = (record.error or "no error given").splitlines()[0]
                        self.echo(f"{record.name}: {record.status}: {first[:300]}")
                self.progress()

        with ThreadPoolExecutor(max_workers=self.workers) as threads:
            for future in [threads.submit(work, batch) for batch in batches]:
                future.result()

    def points(self):
        return [point(record) for record in self.records if record.measured]

    def reference(self):
        return point(self.records[0])

    def best(self):
        measured = self.points()
        return pareto.choose(measured, self.reference())

    def progress(self):
        planned = self.counts.count
        failed = self.tally("failed") + self.tally("refused")
        text = (f"{self.cell}: {self.tried()} of {planned} candidates, {failed} failed, "
                f"{self.tally('skipped')} skipped")
        if self.records and self.records[0].measured:
            choice = self.best()
            found = choice.point
            text += (f", best {found.name} (tt leakage {found.leakage['tt'] * 1e12:.4g} pW, "
                     f"delay {found.delay['tt'] * 1e12:.2f} ps"
                     f"{', the default' if choice.fallback else ''})")
        self.echo(text)

    # stages
    def measure_default(self):
        record = self.propose(dict(self.space.default), "default")
        record.default = True
        if record.status == "skipped":
            raise SizingError(f"{self.cell}: the default of {DEFAULT} is refused: "
                              f"{record.error}")
        self.evaluate([record])
        if not record.measured:
            raise SizingError(f"{self.cell}: the default of {DEFAULT} failed to measure, so "
                              f"nothing can be judged: {record.error}")

    def sampled(self):
        """Records of the seeded sample still to be evaluated."""
        wanted = min(self.counts.sample, self.counts.count)
        pending = []
        for _ in range(DRAWS * wanted):
            if len(pending) >= wanted:
                break
            record = self.propose(draw(self.space, self.generator), "sample")
            if record is not None and record.status != "skipped":
                pending.append(record)
        return pending

    def moved(self):
        """Records of the next round still to be evaluated, at the largest move that gives any."""
        wanted = min(self.counts.round, self.counts.count - self.tried())
        if wanted <= 0:
            return []
        default = self.reference()
        while True:
            front = ranked(pareto.front(self.points()), default)
            pending = []
            for found in front:
                if len(pending) >= wanted:
                    break
                record = next(item for item in self.records if item.name == found.name)
                for sizing in neighbours(self.space, record.sizing, self.move,
                                         self.generator):
                    if len(pending) >= wanted:
                        break
                    made = self.propose(sizing, f"round {self.rounds + 1}")
                    if made is not None and made.status != "skipped":
                        pending.append(made)
            if pending or self.move == 1:
                return pending
            self.move //= 2

    def round(self):
        """One round of moves around the Pareto points, or False when none is left."""
        pending = self.moved()
        if not pending:
            if self.tried() < self.counts.count:
                self.ended = "no untried neighbour of a Pareto point was left"
            return False
        self.rounds += 1
        before = self.best().point.name
        self.evaluate(pending)
        if self.best().point.name == before:
            self.move = max(1, self.move // 2)
        return True

    def run(self):
        self.measure_default()
        self.evaluate(self.sampled())
        while self.counts.round and self.tried() < self.counts.count:
            if not self.round():
                break
        if not self.ended:
            self.ended = ("the sample was the whole run" if not self.counts.round else
                          f"the count of {self.counts.count} candidates was reached")
        self.mark()

    def mark(self):
        measured = self.points()
        default = self.reference()
        members = {found.name for found in pareto.front(measured)}
        for record in self.records:
            record.pareto = record.name in members
            record.eligible = pareto.eligible(point(record), default) if record.measured \
                else None

    # choice
    def choose(self, rules):
        """The chosen record, after its drc and lvs pass; failures go to the next."""
        for _ in range(len(self.records)):
            self.mark()
            choice = pareto.choose(self.points(), self.reference())
            record = next(item for item in self.records if item.name == choice.point.name)
            try:
                signed(self.cell, record, self.folder / "chosen" / record.name, rules,
                       self.signoff)
            except (CornerError, CandidateError, NetlistError, RuleError,
                    lef.LefError) as error:
                self.echo(f"{self.cell}: {record.name} failed drc or lvs, the next point "
                          f"is taken")
                record.status, record.error = "failed", f"signoff drc,lvs: {error}"
                if record.default:
                    raise SizingError(f"{self.cell}: the default failed drc or lvs: "
                                      f"{error}") from None
                continue
            record.chosen = True
            self.mark()
            return record, choice
        raise SizingError(f"{self.cell}: no point passed drc and lvs")


def signed(cell, record, folder, rules, signoff="signoff"):
    """Pass a sizing through signoff run --only drc,lvs in a folder of its own."""
    folder = candidate.checked_folder(folder)
    if folder.exists():
        shutil.rmtree(folder)
    table = load_cells()
    sizes = candidate.candidate_sizes(cell, settings(record.sizing))
    candidate.write_views(cell, record.name, sizes, folder)
    lef.write_site(rules, folder / "lef" / "site.lef")
    tap = corners.write_tap(folder, rules, table)
    ports = {record.name: " ".join(table[cell].ports), tap: " ".join(table[tap].ports)}
    path = folder / CHOSEN_CONFIG
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(corners.config_text([record.name], ports, tap,
                                        title=f"{CHOSEN_CONFIG.name} : chosen sizing of "
                                              f"{cell}, generated by cotune.sizing"))
    return corners.run_signoff(folder, signoff, CHOSEN_CONFIG)


# ------------------------------------------------------------------------------
# sizing.csv
# ------------------------------------------------------------------------------

def header(corner_names, names):
    columns = ["candidate", "origin", "status", "default", "chosen", "pareto", "eligible",
               "width_sites"]
    for corner in corner_names:
        columns += [f"{figure}_{corner}" + (f"_{UNITS[figure]}" if figure in UNITS else "")
                    for figure in FIGURES]
    return columns + list(names) + ["error"]


def flag(value):
    return "" if value is None else "yes" if value else "no"


def record_row(record, corner_names, names):
    outcome = record.outcome if record.measured else None
    fields = [record.name, record.origin, record.status, flag(record.default),
              flag(record.chosen), flag(record.pareto), flag(record.eligible),
              "" if outcome is None or outcome.width is None else str(outcome.width)]
    for corner in corner_names:
        found = outcome.corners.get(corner) if outcome else None
        if found is None:
            fields += [""] * len(FIGURES)
            continue
        fields += [f"{found.delay:.7g}", f"{found.energy:.7g}", f"{found.capacitance:.7g}",
                   f"{found.worst:.7g}", f"{found.mean:.7g}", found.arc, found.worst_state,
                   f"{found.window:.7g}"]
    fields += [f"{record.sizing[name].normalize():f}" for name in names]
    return fields + [record.error.replace("\n", " ")]


def records_text(loop, run):
    names = list(loop.space.default)
    corner_names = [corner.name for corner in loop.corners]
    counts = loop.counts
    lines = [f"# {RECORDS} : sizing run of {loop.cell}, generated by cotune.sizing",
             f"# run: {run}",
             f"# seed: {counts.seed}",
             f"# sample: {counts.sample}",
             f"# count: {counts.count}",
             f"# round: {counts.round}",
             f"# move: {MOVE}",
             f"# rounds: {loop.rounds}",
             f"# ended: {loop.ended}",
             f"# tried: {loop.tried()}"]
    lines += [f"# {status}: {loop.tally(status)}" for status in STATUSES]
    table = [header(corner_names, names)]
    table += [record_row(record, corner_names, names) for record in loop.records]
    buffer = StringIO()
    csv.writer(buffer, lineterminator="\n").writerows(table)
    return "\n".join(lines) + "\n" + buffer.getvalue()


@dataclass
class Records:
    meta: dict
    rows: list
    names: list
    corners: list


def read_records(path):
    """Meta lines and rows of a sizing.csv, refused when garbled."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{shown(path)} not found") from None
    except OSError as error:
        raise SizingError(f"{shown(path)} cannot be read ({error})") from None
    lines = text.splitlines()
    meta, start = {}, 0
    while start < len(lines) and lines[start].startswith("#"):
        key, colon, value = lines[start][1:].partition(":")
        if colon and start:
            meta[key.strip()] = value.strip()
        start += 1
    rows = list(csv.reader(lines[start:]))
    if not rows:
        raise SizingError(f"{shown(path)} has no header")
    columns = rows[0]
    fixed = header([], [])
    if columns[:len(fixed) - 1] != fixed[:-1] or columns[-1] != "error":
        raise SizingError(f"{shown(path)}: its header is not that of a sizing record")
    corner_names = []
    for column in columns:
        match = re.fullmatch(r"delay_(\w+)_s", column)
        if match:
            corner_names.append(match.group(1))
    names = columns[len(header(corner_names, [])) - 1:-1]
    if columns != header(corner_names, names) or not corner_names or not names:
        raise SizingError(f"{shown(path)}: its header is not that of a sizing record")
    found = []
    for number, values in enumerate(rows[1:], start=start + 2):
        if len(values) != len(columns):
            raise SizingError(f"{shown(path)}:{number}: {len(values)} fields, "
                              f"{len(columns)} expected")
        row = dict(zip(columns, values))
        if row["status"] not in STATUSES:
            raise SizingError(f"{shown(path)}:{number}: status {row['status']!r}")
        found.append(row)
    for key in ("run", "seed", "count"):
        if key not in meta:
            raise SizingError(f"{shown(path)} names no {key}")
    return Records(meta, found, names, corner_names)


def number(row, column, where):
    try:
        value = float(row[column])
    except (KeyError, ValueError):
        raise SizingError(f"{where}: {column} = {row.get(column)!r} is not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"{where}: {column} = {row[column]} is not finite")
    return value


def chosen_row(records, where):
    rows = [row for row in records.rows if row["chosen"] == "yes"]
    if len(rows) != 1:
        raise SizingError(f"{where}: {len(rows)} rows are marked chosen, one expected")
    return rows[0]


# ------------------------------------------------------------------------------
# sizes.toml
# ------------------------------------------------------------------------------

def sizes_text(text, sizing, comment, where):
    """The text of a sizes.toml with its [size] table set to a sizing."""
    match = re.search(r"^\[size\]\n((?:[^\n\[]*\n)*?)\n", text, re.MULTILINE)
    if match is None:
        raise SizingError(f"{where}: no [size] table followed by a blank line")
    entries = {}
    for line in match.group(1).splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name = line.split("=")[0].strip()
        entries[name] = line
    if set(entries) != set(sizing):
        raise SizingError(f"{where}: [size] names {' '.join(entries)}, the sizing "
                          f"{' '.join(sizing)}")
    width = max(len(name) for name in sizing)
    block = ["[size]"] + [f"# {line}" for line in comment]
    block += [f"{name.ljust(width)} = {sizing[name].normalize():f}" for name in entries]
    return text[:match.start()] + "\n".join(block) + "\n\n" + text[match.end():]


def write_sizes(path, sizing, comment, source=None):
    """Write a sizing into a sizes.toml, never into the default."""
    path = Path(path)
    if path.name != SIZES:
        raise SizingError(f"{shown(path)}: the loop writes only {SIZES}, never "
                          f"{path.name}")
    text = Path(source or path).read_text()
    path.parent.mkdir(parents=True, exist_ok=True)
    candidate.write_text(path, sizes_text(text, sizing, comment, shown(path)))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run_cell(cell, counts, folder, records, rules, run, jobs=None, signoff="signoff"):
    work = Path(folder) / cell
    if work.exists():
        shutil.rmtree(work)
    pool = jobs or spice.workers()
    loop = Loop(cell, counts, work, jobs=pool, signoff=signoff)
    start = datetime.datetime.now()
    loop.run()
    minutes = (datetime.datetime.now() - start).total_seconds() / 60
    record, choice = loop.choose(rules)

    target = Path(records) / cell
    target.mkdir(parents=True, exist_ok=True)
    candidate.write_text(target / RECORDS, records_text(loop, run))
    comment = [f"Written by make sizing (cotune.sizing): point {record.name} of",
               f"{RECORDS}, from the run at {run}. The hand-sized default is in",
               f"{DEFAULT}."]
    write_sizes(target / SIZES, record.sizing, comment, source=CELLS_DIR / cell / SIZES)
    print(f"{cell}: chosen {record.name}. {choice.reason}")
    print(f"{cell}: {loop.tried()} candidates tried in {loop.rounds} rounds, "
          f"{loop.tally('measured') - 1} measured, {loop.tally('failed')} failed, "
          f"{loop.tally('refused')} refused, {loop.tally('skipped')} skipped; "
          f"{loop.ended}; records in {shown(target / RECORDS)}")
    print(f"{cell}: {loop.tried() + 1} candidates, the default included, in "
          f"{minutes:.1f} min on {pool} cores: {(loop.tried() + 1) / (minutes * pool):.2f} "
          f"candidates per core-minute")
    return loop, record


def count_argument(text):
    if not text.isdigit():
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.sizing",
        description="Size the XOR-type cells against their hand-sized defaults.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--seed", type=count_argument, required=True)
    parser.add_argument("--sample", type=count_argument, required=True,
                        help="candidates of the seeded sample")
    parser.add_argument("--count", type=count_argument, required=True,
                        help="candidates per cell in all, the default not counted")
    parser.add_argument("--round", type=count_argument, required=True,
                        help="candidates per round, 0 for no rounds")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--records", type=Path, default=CELLS_DIR,
                        help="folder of each cell's sizing.csv and sizes.toml")
    arguments = parser.parse_args(argv)
    for cell in arguments.cells:
        if cell not in LOOPED:
            parser.error(f"{cell} is not a looped cell ({' '.join(LOOPED)})")
    if arguments.count < 1:
        parser.error("--count must be 1 or more")
    counts = Counts(arguments.seed, arguments.sample, arguments.count, arguments.round)
    start = datetime.datetime.now()
    try:
        run = spice.sources()
        rules = load_rules()
        for cell in arguments.cells:
            run_cell(cell, counts, arguments.folder, arguments.records, rules, run)
    except (SizingError, ParetoError, CandidateError, EvaluateError, SpiceError,
            RuleError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    minutes = (datetime.datetime.now() - start).total_seconds() / 60
    print(f"sizing: {len(arguments.cells)} cells in {minutes:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
