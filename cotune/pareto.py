# ------------------------------------------------------------------------------
# pareto.py : Pareto set and chosen point of the sizing loop
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

CORNER = "tt"                   # corner of the four objectives
BOUNDS = ("tt", "ss")           # corners at which eligibility is judged
DELAY  = 1.2                    # delay bound, times the default's
MARGIN = 1.02                   # room left for the acceptance check's 2 %


class ParetoError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    delay: dict                 # {corner: worst-arc delay in s}
    energy: dict                # {corner: mean switching energy in J}
    leakage: dict               # {corner: worst-state leakage in W}
    width: int                  # sites
    error: str | None = None    # set when the build, extraction or simulation failed


@dataclass(frozen=True)
class Choice:
    point: Point
    fallback: bool
    reason: str


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure(point, kind, corner):
    table = getattr(point, kind)
    if not isinstance(table, dict):
        raise ParetoError(f"{point.name}: {kind} is not a table of corners")
    if corner not in table:
        raise ParetoError(f"{point.name}: no {corner} {kind}")
    value = table[corner]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParetoError(f"{point.name}: {corner} {kind} '{value}' is not a number")
    if not math.isfinite(value):
        raise ParetoError(f"{point.name}: {corner} {kind} is {value}")
    if value < 0:
        raise ParetoError(f"{point.name}: {corner} {kind} {value:g} is negative")
    return value


def width(point):
    value = point.width
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ParetoError(f"{point.name}: width '{value}' is not a whole number of "
                          f"sites from 1")
    return value


def checked(point):
    """Raises on any figure of a measured point that the selector reads."""
    for corner in BOUNDS:
        figure(point, "delay", corner)
        figure(point, "leakage", corner)
    objectives(point)


def measured(point):
    if not isinstance(point, Point):
        raise ParetoError(f"'{point}' is not a point")
    if not isinstance(point.name, str) or not point.name:
        raise ParetoError(f"point '{point.name}' has no name")
    return point.error is None


def sequence(points):
    if isinstance(points, (str, Point)):
        raise ParetoError(f"'{points}' is not a list of points")
    points = list(points)
    if not points:
        raise ParetoError("no points")
    return points


def listed(points):
    """The measured points, after the list and its names are checked."""
    names = set()
    found = []
    for point in sequence(points):
        if measured(point):
            found.append(point)
        if point.name in names:
            raise ParetoError(f"two points are named {point.name}")
        names.add(point.name)
    return found


# ------------------------------------------------------------------------------
# Pareto set
# ------------------------------------------------------------------------------

def objectives(point):
    """Delay, energy and leakage at tt, and width, all smaller-is-better."""
    if not measured(point):
        raise ParetoError(f"{point.name} failed to measure ({point.error})")
    return (figure(point, "delay", CORNER), figure(point, "energy", CORNER),
            figure(point, "leakage", CORNER), width(point))


def dominates(a, b):
    first, second = objectives(a), objectives(b)
    return (all(x <= y for x, y in zip(first, second))
            and any(x < y for x, y in zip(first, second)))


def front(points):
    found = listed(points)
    for point in found:
        objectives(point)
    return [point for point in found
            if not any(dominates(other, point) for other in found if other is not point)]


# ------------------------------------------------------------------------------
# Selector
# ------------------------------------------------------------------------------

def judged(default):
    """The default's figures, or the error that stops the loop."""
    if not isinstance(default, Point):
        raise ParetoError(f"default '{default}' is not a point")
    if default.error is not None:
        raise ParetoError(f"the default {default.name} failed to measure, so nothing "
                          f"can be judged ({default.error})")
    try:
        checked(default)
    except ParetoError as error:
        raise ParetoError(f"the default {default.name} failed to measure, so nothing "
                          f"can be judged ({error})") from None


def eligible(point, default):
    """Within the delay and leakage bounds at tt and ss, with the margin."""
    judged(default)
    if not measured(point):
        return False
    checked(point)
    for corner in BOUNDS:
        if figure(point, "delay", corner) > DELAY / MARGIN * default.delay[corner]:
            return False
        if figure(point, "leakage", corner) > default.leakage[corner] / MARGIN:
            return False
    return True


def rank(point, order):
    return (point.leakage[CORNER], point.energy[CORNER], point.width, order)


def choose(points, default):
    judged(default)
    points = sequence(points)
    found = listed(points)
    for point in found:
        checked(point)
    order = {point.name: index for index, point in enumerate(points)}
    if default.name in order and points[order[default.name]] != default:
        raise ParetoError(f"the default {default.name} differs from the point of that name")

    ranked = sorted((point for point in front(points) if eligible(point, default)),
                    key=lambda point: rank(point, order[point.name]))
    if not ranked:
        return Choice(default, True,
                      f"No Pareto point met the delay and leakage bounds at tt and ss, so "
                      f"the default {default.name} is kept.")
    return Choice(ranked[0], False, reason(ranked, order))


def reason(ranked, order):
    best = ranked[0]
    leakage = best.leakage[CORNER]
    if len(ranked) == 1:
        return (f"{best.name} is the only eligible Pareto point, with a leakage at tt "
                f"of {leakage:.4g} W.")
    second = ranked[1]
    ahead, behind = rank(best, order[best.name]), rank(second, order[second.name])
    if ahead[0] != behind[0]:
        return (f"{best.name} has the least leakage at tt ({leakage:.4g} W) of the "
                f"{len(ranked)} eligible Pareto points.")
    if ahead[1] != behind[1]:
        return (f"{best.name} ties with {second.name} on leakage at tt ({leakage:.4g} W) "
                f"and has the lesser energy ({best.energy[CORNER]:.4g} J).")
    if ahead[2] != behind[2]:
        return (f"{best.name} ties with {second.name} on leakage and energy at tt and is "
                f"the narrower ({best.width} sites).")
    return (f"{best.name} ties with {second.name} on leakage, energy and width and comes "
            f"first in the list.")
