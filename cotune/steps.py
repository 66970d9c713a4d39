# ------------------------------------------------------------------------------
# steps.py : time step study of the arc bench
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from cotune import ROOT, arcs, shown, spice
from cotune.arcs import ArcError
from cotune.rules import RuleError
from cotune.spice import SpiceError

OUTPUT = ROOT / "build" / "steps"
CELLS = ("co12t_xor2_1", "co12t_cmp1_1")

REFERENCE = 0.1e-12
STEPS = (0.5e-12, 1e-12, 2e-12, 5e-12)
LIMITS = {"delay": 0.002, "transition": 0.002, "energy": 0.005}


class StepError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    step: float
    delay: float
    transition: float
    energy: float


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def checked(point):
    for name in ("step", "delay", "transition", "energy"):
        value = getattr(point, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise StepError(f"{point.cell} {point.corner}: {name} '{value}' is not a "
                            f"positive figure")
    return point


def deviations(points, reference=REFERENCE):
    """{(cell, corner, step): {figure: relative difference from the reference step}}."""
    found = {}
    for point in map(checked, points):
        key = (point.cell, point.corner, point.step)
        if key in found:
            raise StepError(f"{point.cell} {point.corner}: step {point.step * 1e12:g} ps "
                            f"is given twice")
        found[key] = point
    if not found:
        raise StepError("no points to compare")
    subjects = {(cell, corner) for cell, corner, _ in found}
    steps = {step for _, _, step in found}
    result = {}
    for cell, corner in sorted(subjects):
        base = found.get((cell, corner, reference))
        if base is None:
            raise StepError(f"{cell} {corner}: no run at the reference step of "
                            f"{reference * 1e12:g} ps")
        for step in sorted(steps - {reference}):
            point = found.get((cell, corner, step))
            if point is None:
                raise StepError(f"{cell} {corner}: no run at {step * 1e12:g} ps")
            result[(cell, corner, step)] = {
                name: abs(getattr(point, name) - getattr(base, name)) / getattr(base, name)
                for name in LIMITS}
    return result


def largest_step(found, limits=LIMITS):
    """Largest step whose every cell and corner holds each figure within its limit.

    Steps are taken in order, so a step that fails stops the search even when a
    larger one would pass.
    """
    steps = sorted({step for _, _, step in found})
    if not steps:
        raise StepError("no steps to choose from")
    chosen = None
    for step in steps:
        held = all(found[key][name] <= limit for key in found if key[2] == step
                   for name, limit in limits.items())
        if not held:
            break
        chosen = step
    if chosen is None:
        raise StepError(f"no step holds the limits, not even {steps[0] * 1e12:g} ps")
    return chosen


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def study(cells=CELLS, corners=None, steps=STEPS, reference=REFERENCE, runs=spice.RUNS):
    corners = corners or spice.load_corners()
    benches = [arcs.bench(name) for name in cells]
    plans = [(corner, step) for corner in corners for step in (reference, *steps)]
    jobs, timings = [], []
    for corner, step in plans:
        timing = arcs.Timing(half_period=arcs.TIMING.half_period, max_step=step)
        jobs.append(arcs.arcs_job(benches, corner,
                                  f"steps/{corner.name}-{step * 1e12:g}ps", timing))
        timings.append(timing)

    seconds = {}

    def timed(job, place):
        start = time.monotonic()
        figures = spice.run(job, place)
        seconds[job.name] = time.monotonic() - start
        return figures

    outcomes = spice.run_each(jobs, runs, timed)
    failures = [arcs.explain(outcome, job.vectors) for job, outcome in zip(jobs, outcomes)
                if isinstance(outcome, SpiceError)]
    if failures:
        raise StepError("\n".join(failures))

    points = []
    for (corner, step), timing, figures in zip(plans, timings, outcomes):
        for item in benches:
            result = arcs.collect(item, corner, figures, timing)
            points.append(Point(item.tag, corner.name, step, result.worst.delay,
                                result.worst.transition, result.energy))
    spent = {}
    for (_, step), job in zip(plans, jobs):
        spent[step] = spent.get(step, 0.0) + seconds[job.name]
    return points, spent


def write_points(points, found, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "step_s", "delay_s", "transition_s", "energy_J",
                         "delay_difference", "transition_difference", "energy_difference"])
        for point in points:
            moved = found.get((point.cell, point.corner, point.step), {})
            writer.writerow([point.cell, point.corner, f"{point.step:g}",
                             f"{point.delay:.6g}", f"{point.transition:.6g}",
                             f"{point.energy:.6g}",
                             *(f"{moved[name]:.6g}" if moved else "" for name in LIMITS)])


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.steps",
        description="Worst-arc delay, transition and switching energy at each maximum "
                    "step against a 0.1 ps step, and the largest step that holds them.")
    parser.parse_args(argv)
    try:
        points, seconds = study()
        found = deviations(points)
        chosen = largest_step(found)
    except (StepError, ArcError, SpiceError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_points(points, found, OUTPUT / "steps.csv")

    print(f"{'cell':14} {'corner':6} {'step ps':>7} {'delay':>8} {'transition':>10} "
          f"{'energy':>8}")
    for (cell, corner, step), moved in sorted(found.items()):
        print(f"{cell:14} {corner:6} {step * 1e12:7g} "
              f"{100 * moved['delay']:7.3f}% {100 * moved['transition']:9.3f}% "
              f"{100 * moved['energy']:7.3f}%")
    print("session time per step: " + ", ".join(
        f"{step * 1e12:g} ps {value:.1f} s" for step, value in sorted(seconds.items())))
    print(f"largest step within the limits: {chosen * 1e12:g} ps; the bench uses "
          f"{arcs.TIMING.max_step * 1e12:g} ps; points in {shown(OUTPUT / 'steps.csv')}")
    if not math.isclose(chosen, arcs.TIMING.max_step, rel_tol=1e-9):
        print("error: the bench's maximum step is not the study's", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
