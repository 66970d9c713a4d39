# ------------------------------------------------------------------------------
# evaluate.py : build, extract and measure candidate sizings
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import random
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from cotune import ROOT, arcs, candidate, leakage, shown, spice
from cotune.arcs import ArcError
from cotune.candidate import CandidateError, Refused
from cotune.leakage import LeakageError
from cotune.rules import RuleError, load_cells, load_rules
from cotune.spice import Figures, Job, SpiceError

REPRODUCE_TOLERANCE = 0.001

# A candidate whose edge does not fit its window is run alone with the window
# doubled, up to this count of doublings.
WINDOW_DOUBLINGS = 4
BENCH_CELL = "co12t_xor2_1"
BENCH_VARIATIONS = 8
BENCH_SEED = 15
BENCH_STEPS = 4                 # grid steps each size may move, either way
BENCH_DRAWS = 10                # draws of each variation, refused ones redrawn


class EvaluateError(Exception):
    pass


class Unsettled(EvaluateError):
    pass


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

@dataclass
class Candidate:
    name: str
    settings: dict = field(default_factory=dict)
    load: float = arcs.LOAD


@dataclass
class AtCorner:
    delay: float
    arc: str
    energy: float
    capacitance: float
    worst: float
    worst_state: str
    mean: float
    window: float = arcs.TIMING.half_period


@dataclass
class Outcome:
    name: str
    cell: str
    sizes: dict = field(default_factory=dict)
    width: int = None
    corners: dict = field(default_factory=dict)
    error: str = None
    refused: bool = False

    @property
    def measured(self):
        return self.error is None

    @property
    def status(self):
        return "measured" if self.measured else "refused" if self.refused else "failed"


@dataclass
class Member:
    outcome: Outcome
    subject: object
    bench: object


# ------------------------------------------------------------------------------
# Session of one corner
# ------------------------------------------------------------------------------

def session_job(members, corner, name, timing=arcs.TIMING):
    """Leakage states and arcs of every member in one ngspice session."""
    figures = Figures()
    lines = [f"* cotune candidates, {corner.name}"] + spice.model_lines(corner)
    for path in sorted({member.subject.netlist for member in members}):
        lines.append(f'.include "{path}"')
    lines.append(".option noinit")

    circuit, control = leakage.study_deck([member.subject for member in members],
                                          corner, figures)
    arc_circuit, arc_control, vectors = arcs.arcs_deck([member.bench for member in members],
                                                       corner, figures, timing)
    lines += circuit + arc_circuit
    control += arc_control
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return Job(name, "\n".join(lines), figures.names, vectors)


def corner_figures(member, corner, figures, timing=arcs.TIMING):
    """Figures of one member at one corner, or the error that stops them."""
    item = member.subject
    try:
        result = leakage.collect(item, corner, figures)
        found = leakage.problems(item, result)
        if found:
            raise LeakageError("; ".join(found))
        arc = arcs.collect(member.bench, corner, figures, timing)
    except KeyError as error:
        raise EvaluateError(f"{item.name} {corner.name}: no figure {error}") from None
    except arcs.Unsettled as error:
        raise Unsettled(str(error)) from None
    except (LeakageError, ArcError) as error:
        raise EvaluateError(str(error)) from None
    state, _, worst = result.rows[result.worst]
    return AtCorner(arc.worst.delay, arc.worst.name, arc.energy,
                    max(arc.capacitance.values()), worst, state, result.mean,
                    timing.half_period)


def session_figures(member, corner, job, outcome, timing=arcs.TIMING):
    """Figures of one member from a session's outcome, or the error that stops them.

    A session stopped by a delay or transition measure that found no crossing
    is unsettled, as is an edge that does not fit half its window.
    """
    if isinstance(outcome, SpiceError):
        error = arcs.explain(outcome, job.vectors)
        if arcs.unsettled_measure(outcome, job.vectors):
            raise Unsettled(error)
        raise EvaluateError(error)
    return corner_figures(member, corner, outcome, timing)


def measure(members, corners, runs, count=None):
    """Figures of every member, each corner in one session, failures run alone."""
    jobs = [session_job(members, corner, corner.name) for corner in corners]
    outcomes = spice.run_each(jobs, runs, count=count)

    # (member, corner, doublings of the window) still to be measured. A
    # shared session that stops may have been stopped by another member, so
    # each member first runs alone in the same window.
    shared = len(members) > 1
    alone = []
    for corner, job, outcome in zip(corners, jobs, outcomes):
        stopped = shared and isinstance(outcome, SpiceError)
        for member in members:
            try:
                member.outcome.corners[corner.name] = session_figures(member, corner, job,
                                                                      outcome)
            except Unsettled:
                alone.append((member, corner, 0 if stopped else 1))
            except EvaluateError as error:
                if shared:
                    alone.append((member, corner, 0))
                else:
                    fail(member.outcome, f"{corner.name}: {error}")

    # Only what fails alone is recorded. An edge that does not fit its window
    # is run again with the window doubled.
    for _ in range(WINDOW_DOUBLINGS + 1):
        if not alone:
            break
        timings = [arcs.TIMING.longer(doublings) for _, _, doublings in alone]
        jobs = [session_job([member], corner,
                            f"{corner.name}-{member.outcome.name}-w{doublings}", timing)
                for (member, corner, doublings), timing in zip(alone, timings)]
        again = []
        for (member, corner, doublings), timing, job, outcome in zip(
                alone, timings, jobs, spice.run_each(jobs, runs, count=count)):
            try:
                member.outcome.corners[corner.name] = session_figures(member, corner, job,
                                                                      outcome, timing)
            except Unsettled as error:
                if doublings == WINDOW_DOUBLINGS:
                    fail(member.outcome, f"{corner.name}: {error} (window "
                                         f"{timing.half_period * 1e9:g} ns, the longest)")
                else:
                    again.append((member, corner, doublings + 1))
            except EvaluateError as error:
                fail(member.outcome, f"{corner.name}: {error}")
        alone = again


def fail(outcome, message):
    outcome.error = message if outcome.error is None else f"{outcome.error}; {message}"


# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------

@dataclass
class Times:
    layout: float = 0.0
    extraction: float = 0.0
    simulation: float = 0.0


def evaluate(cell, candidates, folder, corners=None, signoff="signoff", count=None):
    """Outcome of every candidate, built, extracted and measured under folder."""
    folder = candidate.checked_folder(folder)
    corners = corners or spice.load_corners()
    cells = load_cells()
    if cell not in cells:
        raise EvaluateError(f"{cell}: not in the cell table")
    names = [item.name for item in candidates]
    if len(set(names)) != len(names):
        raise EvaluateError(f"{cell}: two candidates share a name")
    times = Times()

    start = time.monotonic()
    outcomes = []
    for item in candidates:
        outcome = Outcome(item.name, cell)
        outcomes.append(outcome)
        try:
            outcome.sizes = candidate.candidate_sizes(cell, item.settings)
            outcome.width = candidate.write_views(cell, item.name, outcome.sizes, folder)
        except Refused as error:
            outcome.refused = True
            fail(outcome, str(error))
        except (CandidateError, RuleError) as error:
            fail(outcome, str(error))
    times.layout = time.monotonic() - start

    start = time.monotonic()
    built = [outcome.name for outcome in outcomes if outcome.measured]
    extracted = {}
    if built:
        candidate.write_config(folder, built)
        extracted = candidate.extract(folder, built, signoff)
    times.extraction = time.monotonic() - start

    start = time.monotonic()
    members = []
    for item, outcome in zip(candidates, outcomes):
        if not outcome.measured:
            continue
        result = extracted.get(outcome.name)
        if not isinstance(result, Path):
            fail(outcome, str(result or "not extracted"))
            continue
        try:
            subject = leakage.subject(outcome.name, result.parent, cells, like=cell)
            bench = arcs.bench(outcome.name, result.parent, like=cell, load=item.load,
                               cells=cells)
        except (LeakageError, ArcError) as error:
            fail(outcome, str(error))
            continue
        members.append(Member(outcome, subject, bench))
    if members:
        measure(members, corners, folder / "runs", count)
    times.simulation = time.monotonic() - start

    write_figures(outcomes, corners, folder / "figures.csv")
    return outcomes, times


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def columns(corners):
    header = ["candidate", "cell", "status", "width_sites"]
    for corner in corners:
        name = corner.name
        header += [f"delay_{name}_s", f"energy_{name}_J", f"capacitance_{name}_F",
                   f"leakage_worst_{name}_W", f"leakage_mean_{name}_W",
                   f"worst_arc_{name}", f"worst_state_{name}", f"window_{name}_s"]
    return header + ["sizes", "error"]


def row(outcome, corners):
    fields = [outcome.name, outcome.cell, outcome.status,
              "" if outcome.width is None else str(outcome.width)]
    for corner in corners:
        found = outcome.corners.get(corner.name) if outcome.measured else None
        if found is None:
            fields += [""] * 8
            continue
        fields += [f"{found.delay:.6g}", f"{found.energy:.6g}", f"{found.capacitance:.6g}",
                   f"{found.worst:.6g}", f"{found.mean:.6g}", found.arc, found.worst_state,
                   f"{found.window:.6g}"]
    sizes = " ".join(f"{key}={value}" for key, value in outcome.sizes.items())
    return fields + [sizes, outcome.error or ""]


def write_figures(outcomes, corners, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns(corners))
        for outcome in outcomes:
            writer.writerow(row(outcome, corners))


def printed(outcome, corners):
    if not outcome.measured:
        return f"{outcome.name}: {outcome.status}: {outcome.error}"
    parts = [f"{outcome.name}: {outcome.width} sites"]
    for corner in corners:
        found = outcome.corners[corner.name]
        parts.append(f"{corner.name} delay {found.delay * 1e12:.2f} ps, energy "
                     f"{found.energy * 1e15:.3f} fJ, leakage worst {found.worst * 1e12:.4g} pW "
                     f"mean {found.mean * 1e12:.4g} pW, window {found.window * 1e9:g} ns")
    return "; ".join(parts)


# ------------------------------------------------------------------------------
# Against make leakage and make arcs
# ------------------------------------------------------------------------------

def reproduce(outcome, corners, leakage_tables=leakage.OUTPUT, arc_tables=arcs.OUTPUT,
              tolerance=REPRODUCE_TOLERANCE):
    """Largest difference of a default candidate from the committed sizing's runs."""
    cell = outcome.cell
    if not outcome.measured:
        raise EvaluateError(f"{outcome.name}: failed, so nothing to compare: {outcome.error}")
    try:
        stored = leakage.read_table(Path(leakage_tables) / f"{cell}.csv")
        timed = arcs.read_table(Path(arc_tables) / f"{cell}.csv")
    except (LeakageError, ArcError) as error:
        raise EvaluateError(str(error)) from None

    rows = []
    for corner in corners:
        name = corner.name
        if name not in stored or name not in timed:
            raise EvaluateError(f"{cell}: no {name} rows in the stored tables")
        found = outcome.corners[name]
        pairs = [("worst-state leakage", found.worst, stored[name]["worst"][1]),
                 ("mean leakage", found.mean, stored[name]["mean"][1]),
                 ("worst-arc delay", found.delay, timed[name].worst.delay),
                 ("switching energy", found.energy, timed[name].energy),
                 ("input capacitance", found.capacitance,
                  max(timed[name].capacitance.values()))]
        for figure, ours, theirs in pairs:
            difference = arcs.relative(ours, theirs)
            rows.append((name, figure, ours, theirs, difference))
            if not difference <= tolerance:
                raise EvaluateError(f"{outcome.name} {name}: {figure} {ours:.6g} against "
                                    f"{theirs:.6g} from the stored run of {cell}, "
                                    f"{100 * difference:.3f} % apart "
                                    f"(limit {100 * tolerance:g} %)")
        if found.arc != timed[name].worst.name:
            raise EvaluateError(f"{outcome.name} {name}: worst arc {found.arc}, the stored "
                                f"run has {timed[name].worst.name}")
    return rows


# ------------------------------------------------------------------------------
# Benchmark
# ------------------------------------------------------------------------------

def variations(cell, count=BENCH_VARIATIONS, seed=BENCH_SEED, steps=BENCH_STEPS,
               draws=BENCH_DRAWS):
    """Seeded sizings near the default that the candidate check accepts."""
    if isinstance(draws, bool) or not isinstance(draws, int) or draws < 1:
        raise EvaluateError(f"{cell}: draws = {draws!r} is not a count from 1")
    generator = random.Random(seed)
    grid = Decimal(str(load_rules()["grid"]))
    _, sizes, ranges = candidate.read_table(cell, candidate.CELLS_DIR)
    found = []
    for number in range(count):
        # A draw inside every range can still hold a refused finger (a
        # misnamed pull-down width, say), so it is drawn again.
        for _ in range(draws):
            settings = {}
            for name, value in sizes.items():
                if name not in ranges:
                    continue
                low, high = (Decimal(str(end)) for end in ranges[name][:2])
                moved = Decimal(str(value)) + generator.randint(-steps, steps) * grid
                settings[name] = str(min(max(moved, low), high))
            try:
                candidate.candidate_sizes(cell, settings)
            except CandidateError as error:
                refused = error
                continue
            found.append(settings)
            break
        else:
            raise EvaluateError(f"{cell}: variation {number + 1} was refused in each of "
                                f"{draws} draw{'s' if draws != 1 else ''}, last: {refused}")
    return found


def batch_count(pool, corners, candidates):
    """Folders of the benchmark, one for each pair of corner sessions the pool holds."""
    return max(1, min(candidates, pool // corners))


def benchmark(cell=BENCH_CELL, folder=ROOT / "build" / "bench-evaluate", signoff="signoff"):
    pool = spice.workers()
    corners = spice.load_corners()
    settings = [{}] + variations(cell)
    batches = batch_count(pool, len(corners), len(settings))
    plans = [[] for _ in range(batches)]
    for number, values in enumerate(settings):
        plans[number % batches].append(Candidate(candidate.candidate_name(cell, number),
                                                 values))

    start = time.monotonic()
    lock = threading.Lock()
    outcomes, totals = [], Times()

    def work(index):
        found, times = evaluate(cell, plans[index], Path(folder) / f"w{index}", corners,
                                signoff, count=len(corners))
        with lock:
            outcomes.extend(found)
            for part in ("layout", "extraction", "simulation"):
                setattr(totals, part, getattr(totals, part) + getattr(times, part))

    with ThreadPoolExecutor(max_workers=batches) as threads:
        for future in [threads.submit(work, index) for index in range(batches)]:
            future.result()
    wall = time.monotonic() - start
    return sorted(outcomes, key=lambda item: item.name), totals, wall, pool, batches


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def settings_of(pairs):
    found = {}
    for pair in pairs:
        name, equals, value = pair.partition("=")
        if not equals or not name or not value:
            raise EvaluateError(f"--set {pair}: expected NAME=VALUE")
        if name in found:
            raise EvaluateError(f"--set {name} is given twice")
        found[name] = value
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.evaluate",
        description="Build, extract and measure one candidate sizing in its own folder.")
    parser.add_argument("cell", nargs="?", help="cell name")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="size in um, over the committed sizing")
    parser.add_argument("--folder", type=Path, help="folder that holds every output")
    parser.add_argument("--number", type=int, default=0, help="candidate number")
    parser.add_argument("--reproduce", action="store_true",
                        help="hold the default sizing to make leakage and make arcs")
    parser.add_argument("--bench", action="store_true",
                        help=f"time {BENCH_VARIATIONS + 1} candidates of {BENCH_CELL}")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench:
            if arguments.cell or arguments.set or arguments.reproduce:
                parser.error("--bench takes no cell, sizes or --reproduce")
            return run_benchmark(arguments.folder)
        if not arguments.cell or not arguments.folder:
            parser.error("give a cell and --folder")
        if arguments.reproduce and arguments.set:
            parser.error("--reproduce measures the committed sizing, so it takes no --set")
        return run_one(arguments)
    except (EvaluateError, CandidateError, SpiceError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def run_one(arguments):
    folder = arguments.folder
    corners = spice.load_corners()
    name = candidate.candidate_name(arguments.cell, arguments.number)
    item = Candidate(name, settings_of(arguments.set))
    outcomes, times = evaluate(arguments.cell, [item], folder, corners)
    outcome = outcomes[0]
    print(printed(outcome, corners))
    print(f"layout {times.layout:.1f} s, extraction {times.extraction:.1f} s, "
          f"simulation {times.simulation:.1f} s, figures in "
          f"{shown(folder / 'figures.csv')}")
    if not outcome.measured:
        return 1
    if arguments.reproduce:
        rows = reproduce(outcome, corners)
        largest = max(rows, key=lambda entry: entry[4])
        print(f"{len(rows)} figures within {100 * REPRODUCE_TOLERANCE:g} % of make leakage "
              f"and make arcs, the largest {100 * largest[4]:.4f} % ({largest[1]} at "
              f"{largest[0]})")
    return 0


def run_benchmark(folder):
    folder = folder or ROOT / "build" / "bench-evaluate"
    outcomes, times, wall, pool, batches = benchmark(BENCH_CELL, folder)
    corners = spice.load_corners()
    for outcome in outcomes:
        print(printed(outcome, corners))
    measured = sum(outcome.measured for outcome in outcomes)
    spent = times.layout + times.extraction + times.simulation
    print(f"{measured} of {len(outcomes)} candidates measured in {wall:.1f} s on {pool} "
          f"cores in {batches} folder{'s' if batches != 1 else ''}: "
          f"{measured / (wall / 60 * pool):.2f} candidates "
          f"per core-minute")
    if spent > 0:
        print("time in each folder: " + ", ".join(
            f"{part} {getattr(times, part):.1f} s ({100 * getattr(times, part) / spent:.0f} %)"
            for part in ("layout", "extraction", "simulation")))
    return 0 if measured == len(outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
