# ------------------------------------------------------------------------------
# spice.py : ngspice runs in private folders, in a pool
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cotune import ROOT, kit_name, shown

LIMITS_PATH = ROOT / "signoff" / "cotune.limits.toml"
MODEL_LIBRARY = Path("libs.tech", "combined", "sky130.lib.spice")

# The tests give each of their workers a run folder of its own through
# COTUNE_RUNS. It is read once, on the first import, so every default run
# folder of the package follows it.
RUNS = Path(os.environ.get("COTUNE_RUNS") or ROOT / "build" / "runs")

SPICEINIT = """\
set ngbehavior=hsa
set skywaterpdk
set num_threads=1
"""

FIGURE = re.compile(r"^cotune (\S+)(?:\s(.*))?$")

# Lines that ngspice prints on every run, and nothing else
CHATTER = [re.compile(pattern) for pattern in (
    r"^$",
    r"^Circuit: ",
    r"^Note: Compatibility modes selected: ",
    r"^Note: Simulation executed from \.control section\s*$",
    r"^option SCALE: Scale is set to \S+ for instance and model parameters$",
    r"^Doing analysis at TEMP = \S+ and TNOM = \S+$",
    r"^Using (SPARSE|KLU) [\d.]+ as Direct Linear Solver$",
    r"^No\. of Data Rows : \d+$",
    r"^Reference value : ",
    r"^Initial Transient Solution$",
    r"^-+$",
    r"^Node\s+Voltage$",
)]


# The kit's models trip BSIM4's parameter checks in some bins, and ngspice
# reports each under the model it checked. Warnings there are the kit's own and
# pass, a Fatal stops the run.
CHECKING = re.compile(r"^Checking parameters for BSIM [\d.]+ model \S+$")
MODEL_WARNING = re.compile(r"^Warning: \w+ = \S+ is (negative|not positive|larger than|smaller than)\b.*$")

# Where Newton fails from the first guess, ngspice steps gmin down and then
# solves once more without it. When dynamic gmin stepping fails it goes on to
# true gmin stepping and then to source stepping, and each of them that
# completes leaves a converged operating point. A chain whose last stepping
# does not complete is a failure.
STEPPINGS = ("dynamic gmin stepping", "true gmin stepping", "spice3 gmin stepping",
             "source stepping")
STARTING  = re.compile(rf"^Note: Starting ({'|'.join(STEPPINGS)})$", re.IGNORECASE)


class SpiceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path=LIMITS_PATH):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SpiceError(f"{shown(path)}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{shown(path)}: {error}") from None
    corners = []
    for entry in table.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SpiceError(f"{shown(path)}: corner lacks {', '.join(missing)}")
        corners.append(Corner(entry["name"], entry["process"],
                              float(entry["vdd"]), float(entry["temp"])))
    if not corners:
        raise SpiceError(f"{shown(path)}: no [[corner]] entries")
    return corners


def corner(name, path=LIMITS_PATH):
    for entry in load_corners(path):
        if entry.name == name:
            return entry
    raise SpiceError(f"{shown(path)}: no corner named {name}")


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    library = Path(root) / kit_name() / MODEL_LIBRARY
    if not library.is_file():
        raise SpiceError(f"{library}: model library not found")
    return library


def model_lines(corner):
    return [f'.lib "{model_library()}" {corner.process}', f".temp {corner.temp:g}"]


# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------

class Figures:
    """Control lines that print named figures, and the names expected back."""

    def __init__(self):
        self.lines = []
        self.names = []

    def add(self, name, expression):
        if not re.fullmatch(r"[\w.:/-]+", name):
            raise SpiceError(f"figure name '{name}' holds a character that cannot be printed")
        if name in self.names:
            raise SpiceError(f"figure {name} is printed twice")
        vector = f"cotune_{len(self.names)}"
        lines = [f"let {vector} = {expression}", f'echo "cotune {name} $&{vector}"']
        self.lines += lines
        self.names.append(name)
        return lines


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

@dataclass
class Job:
    name: str
    deck: str
    figures: list = field(default_factory=list)
    vectors: dict = field(default_factory=dict)


def check_errors(errors, deck):
    """Fails on any stderr line but the kit's model warnings and completed steppings."""
    where = shown(deck)
    checking = False
    stepping = failed = None
    for line in errors.splitlines():
        line = line.strip()
        if not line:
            continue
        if stepping:
            if line.lower() == f"note: {stepping} completed":
                stepping = None
            elif line.lower() == f"warning: {stepping} failed":
                stepping, failed = None, line
            else:
                raise SpiceError(f"{where}: ngspice said: Note: Starting {stepping}, then: "
                                 f"{line}")
            continue
        started = STARTING.match(line)
        if started:
            stepping, failed = started.group(1).lower(), None
        elif failed:
            raise SpiceError(f"{where}: ngspice said: {failed}, then: {line}")
        elif CHECKING.match(line):
            checking = True
        elif not (checking and MODEL_WARNING.match(line)):
            raise SpiceError(f"{where}: ngspice said: {line}")
    if stepping:
        raise SpiceError(f"{where}: ngspice said: Note: Starting {stepping}, and it did "
                         f"not complete")
    if failed:
        raise SpiceError(f"{where}: ngspice said: {failed}, and no other stepping completed")


def parse(text, errors, job, deck):
    where = shown(deck)
    check_errors(errors, deck)
    values = {}
    for line in text.splitlines():
        line = line.rstrip()
        match = FIGURE.match(line)
        if match:
            name, value = match.group(1), (match.group(2) or "").strip()
            try:
                number = float(value)
            except ValueError:
                raise SpiceError(f"{where}: figure {name} is not a number: '{value}'") from None
            if not math.isfinite(number):
                raise SpiceError(f"{where}: figure {name} is {value}")
            if name in values:
                raise SpiceError(f"{where}: figure {name} is printed twice")
            values[name] = number
            continue
        if not any(pattern.match(line.strip()) for pattern in CHATTER):
            raise SpiceError(f"{where}: line not understood: '{line.strip()}'")
    missing = [name for name in job.figures if name not in values]
    if missing:
        raise SpiceError(f"{where}: figure {missing[0]} was not printed"
                         + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
    extra = [name for name in values if name not in job.figures]
    if extra:
        raise SpiceError(f"{where}: figure {extra[0]} was printed but not expected")
    return values


def folder(job, runs=RUNS):
    if not re.fullmatch(r"[\w.-]+(/[\w.-]+)*", job.name) or ".." in job.name.split("/"):
        raise SpiceError(f"job name '{job.name}' is not a folder name")
    return Path(runs) / job.name


def execute(job, runs=RUNS, ngspice="ngspice"):
    """Standard output and error of a job's deck, run in its own folder."""
    place = folder(job, runs)
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    deck = place / "deck.sp"
    deck.write_text(job.deck)
    (place / ".spiceinit").write_text(SPICEINIT)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=place, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{shown(deck)}: {ngspice} is not installed") from None
    (place / "ngspice.out").write_text(done.stdout)
    (place / "ngspice.err").write_text(done.stderr)
    if done.returncode != 0:
        lines = [line.strip() for line in (done.stderr + done.stdout).splitlines()
                 if line.strip()]
        causes = [line for line in lines if re.match(r"(Fatal|Error)\b", line)]
        cause = (causes or lines or [""])[0]
        raise SpiceError(f"{shown(deck)}: ngspice exited with {done.returncode}: {cause}")
    return done.stdout, done.stderr, deck


def run(job, runs=RUNS, ngspice="ngspice"):
    return parse(*execute(job, runs, ngspice)[:2], job, folder(job, runs) / "deck.sp")


def workers():
    value = os.environ.get("COTUNE_JOBS")
    if value is None:
        return max(1, len(os.sched_getaffinity(0)))
    if not value.isdigit() or int(value) < 1:
        raise SpiceError(f"COTUNE_JOBS must be a whole number from 1, not '{value}'")
    return int(value)


def run_each(jobs, runs=RUNS, runner=run, count=None):
    """Figures or the SpiceError of every job, in job order."""
    places = [folder(job, runs) for job in jobs]
    if len(set(places)) != len(places):
        raise SpiceError("two jobs share one run folder")
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = [pool.submit(runner, job, runs) for job in jobs]
    outcomes = []
    for future in futures:
        try:
            outcomes.append(future.result())
        except SpiceError as error:
            outcomes.append(error)
    return outcomes


def run_all(jobs, runs=RUNS, ngspice="ngspice", count=None):
    """Figures of every job, in job order. Every failure is named."""
    outcomes = run_each(jobs, runs, lambda job, place: run(job, place, ngspice), count)
    failures = [str(outcome) for outcome in outcomes if isinstance(outcome, SpiceError)]
    if failures:
        raise SpiceError("\n".join(failures))
    return outcomes


# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------

SOURCES = ("cotune", "tech", "cells", "signoff", "Makefile")


def command_output(arguments):
    try:
        done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{arguments[0]} is not installed") from None
    if done.returncode != 0:
        raise SpiceError(f"{' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def sources():
    """The commit that a generated figure comes from."""
    commit = command_output(["git", "rev-parse", "--short", "HEAD"]).strip()
    changed = command_output(["git", "status", "--porcelain", "--untracked-files=no",
                              "--", *SOURCES]).strip()
    return f"commit {commit}" + (" with local changes" if changed else "")


def version(ngspice="ngspice"):
    match = re.search(r"ngspice-(\S+)", command_output([ngspice, "-v"]))
    if not match:
        raise SpiceError(f"{ngspice} -v gave no version")
    return f"ngspice-{match.group(1)}"
