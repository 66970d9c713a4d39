# ------------------------------------------------------------------------------
# test_steps.py : time step study tests
# ------------------------------------------------------------------------------

import math

import pytest

from cotune import steps
from cotune.steps import Point, StepError

REFERENCE = steps.REFERENCE


def points(moves, cells=(("co12t_xor2_1", "tt"),)):
    """A reference point of every cell and corner, and one per step moved by moves."""
    found = []
    for cell, corner in cells:
        found.append(Point(cell, corner, REFERENCE, 100e-12, 50e-12, 20e-15))
        for step, (delay, transition, energy) in moves.items():
            found.append(Point(cell, corner, step, 100e-12 * (1 + delay),
                               50e-12 * (1 + transition), 20e-15 * (1 + energy)))
    return found


# ------------------------------------------------------------------------------
# Differences
# ------------------------------------------------------------------------------

def test_differences_against_the_reference():
    found = steps.deviations(points({1e-12: (0.001, -0.002, 0.003)}))
    moved = found[("co12t_xor2_1", "tt", 1e-12)]
    assert moved["delay"] == pytest.approx(0.001, rel=1e-9, abs=0)
    assert moved["transition"] == pytest.approx(0.002, rel=1e-9, abs=0)
    assert moved["energy"] == pytest.approx(0.003, rel=1e-9, abs=0)


@pytest.mark.parametrize("found, message", [
    ([], "no points"),
    ([Point("x", "tt", 1e-12, 1.0, 1.0, 1.0)], "no run at the reference"),
    ([Point("x", "tt", REFERENCE, 1.0, 1.0, 1.0), Point("x", "tt", REFERENCE, 1.0, 1.0, 1.0)],
     "given twice"),
    ([Point("x", "tt", REFERENCE, 1.0, 1.0, 1.0), Point("x", "tt", 1e-12, math.nan, 1.0, 1.0)],
     "delay 'nan'"),
    ([Point("x", "tt", REFERENCE, 1.0, 0.0, 1.0)], "transition '0.0'"),
    ([Point("x", "tt", REFERENCE, 1.0, 1.0, "1")], "energy '1'"),
    ([Point("x", "tt", REFERENCE, 1.0, 1.0, 1.0), Point("x", "tt", 1e-12, 1.0, 1.0, 1.0),
      Point("x", "ss", REFERENCE, 1.0, 1.0, 1.0)], "x ss: no run at 1 ps"),
])
def test_missing_or_garbled_points_fail(found, message):
    with pytest.raises(StepError, match=message):
        steps.deviations(found)


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def test_largest_step_within_every_limit():
    found = steps.deviations(points({0.5e-12: (0.0, 0.0, 0.0), 1e-12: (0.001, 0.001, 0.004),
                                     2e-12: (0.0021, 0.0, 0.0)}))
    assert steps.largest_step(found) == 1e-12


@pytest.mark.parametrize("figure, limit", sorted(steps.LIMITS.items()))
def test_each_figure_just_inside_and_just_past(figure, limit):
    index = list(steps.LIMITS).index(figure)
    for share, expected in ((0.98, 2e-12), (1.02, 1e-12)):
        move = [0.0, 0.0, 0.0]
        move[index] = limit * share
        found = steps.deviations(points({1e-12: (0.0, 0.0, 0.0), 2e-12: tuple(move)}))
        assert steps.largest_step(found) == expected, (figure, share)


# A step past its limit in one cell and corner only fails the step, whichever
# of the two it is.
@pytest.mark.parametrize("failing", [0, 1])
def test_one_cell_past_its_limit_fails_the_step(failing):
    cells = (("co12t_xor2_1", "tt"), ("co12t_cmp1_1", "ss"))
    found = steps.deviations(points({1e-12: (0.0, 0.0, 0.0), 2e-12: (0.0, 0.0, 0.0)},
                                    cells))
    found[(*cells[failing], 2e-12)]["delay"] = 0.003
    assert steps.largest_step(found) == 1e-12


# Steps are taken from the finest, so a step past its limit ends the search.
def test_search_stops_at_the_first_step_that_fails():
    found = steps.deviations(points({1e-12: (0.0, 0.003, 0.0), 2e-12: (0.0, 0.0, 0.0)}))
    with pytest.raises(StepError, match="not even 1 ps"):
        steps.largest_step(found)


def test_no_steps_fail():
    with pytest.raises(StepError, match="no steps"):
        steps.largest_step({})
