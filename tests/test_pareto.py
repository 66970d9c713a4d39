# ------------------------------------------------------------------------------
# test_pareto.py : Pareto set and selector tests
# ------------------------------------------------------------------------------

import math
from dataclasses import replace

import pytest

from cotune import pareto
from cotune.pareto import DELAY, MARGIN, ParetoError, Point
from faultcopy import patched_copy, run_python


def point(name, delay=220e-12, energy=5e-15, leakage=8e-12, width=8,
          ss_delay=None, ss_leakage=None, error=None):
    """A point with its ss figures at 1.5 times the tt delay and twice the tt leakage."""
    ss_delay = 1.5 * delay if ss_delay is None else ss_delay
    ss_leakage = 2 * leakage if ss_leakage is None else ss_leakage
    return Point(name, {"tt": delay, "ss": ss_delay}, {"tt": energy},
                 {"tt": leakage, "ss": ss_leakage}, width, error)


def names(points):
    return [item.name for item in points]


def moved(item, kind, corner, value):
    return replace(item, **{kind: dict(getattr(item, kind), **{corner: value})})


# The default is the fastest and the most leaky point. Its bounds are 235.3 ps
# and 9.804 pW at tt, and 352.9 ps and 19.61 pW at ss.
HAND = point("hand", delay=200e-12, leakage=10e-12)


# ------------------------------------------------------------------------------
# Pareto set
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_dominated_point_is_left_out(reverse):
    better = point("better", delay=210e-12, leakage=7e-12)
    worse = point("worse", delay=220e-12, leakage=8e-12)
    points = [worse, better] if reverse else [better, worse]
    assert names(pareto.front(points)) == ["better"]
    assert pareto.dominates(better, worse)
    assert not pareto.dominates(worse, better)


@pytest.mark.parametrize("index", range(4))
def test_better_on_one_figure_alone_dominates(index):
    base = point("base")
    figures = {0: {"delay": 219e-12}, 1: {"energy": 4.9e-15},
               2: {"leakage": 7.9e-12}, 3: {"width": 7}}[index]
    better = point("better", **figures)
    assert pareto.dominates(better, base)
    assert names(pareto.front([base, better])) == ["better"]
    assert names(pareto.front([better, base])) == ["better"]


@pytest.mark.parametrize("index", range(4))
def test_points_that_trade_one_figure_each_both_stay(index):
    better = [{"delay": 210e-12}, {"energy": 4e-15}, {"leakage": 7e-12}, {"width": 7}]
    worse = [{"delay": 230e-12}, {"energy": 6e-15}, {"leakage": 9e-12}, {"width": 9}]
    following = (index + 1) % 4
    first = point("first", **better[index], **worse[following])
    second = point("second", **worse[index], **better[following])
    assert names(pareto.front([first, second])) == ["first", "second"]
    assert names(pareto.front([second, first])) == ["second", "first"]


def test_equal_points_both_stay():
    first, second = point("first"), point("second")
    assert not pareto.dominates(first, second)
    assert not pareto.dominates(second, first)
    assert names(pareto.front([first, second])) == ["first", "second"]


def test_single_point():
    assert names(pareto.front([point("only")])) == ["only"]


def test_front_keeps_the_input_order():
    points = [point("c", width=7), point("a", delay=210e-12), point("b", leakage=7e-12)]
    assert names(pareto.front(points)) == ["c", "a", "b"]


def test_failed_point_is_left_out_and_knocks_out_nothing():
    failed = point("failed", delay=100e-12, energy=1e-15, leakage=1e-12, width=4,
                   error="ngspice stopped")
    broken = Point("broken", {}, {}, {}, 0, error="layout refused")
    measured = point("measured")
    assert names(pareto.front([failed, broken, measured])) == ["measured"]
    assert names(pareto.front([measured, failed, broken])) == ["measured"]


def test_front_of_failed_points_alone_is_empty():
    assert pareto.front([point("failed", error="ngspice stopped")]) == []


def test_objectives_of_a_failed_point_fail():
    with pytest.raises(ParetoError, match="failed failed to measure"):
        pareto.dominates(point("failed", error="ngspice stopped"), point("measured"))


def test_figures_at_zero_and_width_one_are_taken():
    item = point("least", leakage=0.0, width=1)
    assert pareto.objectives(item) == (220e-12, 5e-15, 0.0, 1)


def test_no_points_fail():
    with pytest.raises(ParetoError, match="no points"):
        pareto.front([])


def test_point_in_place_of_a_list_fails():
    with pytest.raises(ParetoError, match="is not a list of points"):
        pareto.front(point("alone"))


@pytest.mark.parametrize("kind", ["delay", "energy", "leakage"])
@pytest.mark.parametrize("value, message", [
    (math.nan, "tt {kind} is nan"),
    (math.inf, "tt {kind} is inf"),
    (-math.inf, "tt {kind} is -inf"),
    (-1e-30, "tt {kind} -1e-30 is negative"),
    ("8e-12", "tt {kind} '8e-12' is not a number"),
    (None, "tt {kind} 'None' is not a number"),
    (True, "tt {kind} 'True' is not a number"),
])
def test_garbled_figure_fails(kind, value, message):
    item = moved(point("garbled"), kind, "tt", value)
    with pytest.raises(ParetoError, match=f"garbled: {message.format(kind=kind)}"):
        pareto.front([point("fine"), item])


@pytest.mark.parametrize("kind", ["delay", "energy", "leakage"])
def test_missing_tt_figure_fails(kind):
    item = replace(point("missing"), **{kind: {"ss": 1e-12}})
    with pytest.raises(ParetoError, match=f"missing: no tt {kind}"):
        pareto.front([item])


def test_figures_that_are_not_a_table_fail():
    with pytest.raises(ParetoError, match="delay is not a table of corners"):
        pareto.front([replace(point("flat"), delay=220e-12)])


@pytest.mark.parametrize("value", [0, -1, 1.5, 8.0, True, "8", None])
def test_width_that_is_not_a_whole_number_from_one_fails(value):
    with pytest.raises(ParetoError, match="not a whole number of sites"):
        pareto.front([point("narrow", width=value)])


@pytest.mark.parametrize("error", [None, "ngspice stopped"])
def test_shared_name_fails(error):
    with pytest.raises(ParetoError, match="two points are named twin"):
        pareto.front([point("twin"), point("other"), point("twin", error=error)])


@pytest.mark.parametrize("item, message", [
    ("hand", "is not a point"),
    (point("", width=7), "has no name"),
])
def test_garbled_point_fails(item, message):
    with pytest.raises(ParetoError, match=message):
        pareto.front([point("fine"), item])


# ------------------------------------------------------------------------------
# Eligibility
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("past", [False, True])
def test_delay_bound(corner, past):
    bound = DELAY / MARGIN * HAND.delay[corner]
    value = math.nextafter(bound, math.inf) if past else bound
    item = moved(point("edge"), "delay", corner, value)
    assert pareto.eligible(item, HAND) is not past
    choice = pareto.choose([HAND, item], HAND)
    assert choice.point.name == ("hand" if past else "edge")
    assert choice.fallback is past


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("past", [False, True])
def test_leakage_bound(corner, past):
    bound = HAND.leakage[corner] / MARGIN
    value = math.nextafter(bound, math.inf) if past else bound
    item = moved(point("edge"), "leakage", corner, value)
    assert pareto.eligible(item, HAND) is not past
    choice = pareto.choose([HAND, item], HAND)
    assert choice.point.name == ("hand" if past else "edge")
    assert choice.fallback is past


def test_default_is_not_eligible_against_itself():
    assert not pareto.eligible(HAND, HAND)


def test_failed_point_is_not_eligible():
    assert not pareto.eligible(point("failed", error="ngspice stopped"), HAND)


@pytest.mark.parametrize("kind", ["delay", "leakage"])
def test_point_without_an_ss_figure_fails(kind):
    item = point("short")
    item = replace(item, **{kind: {"tt": getattr(item, kind)["tt"]}})
    assert names(pareto.front([HAND, item])) == ["hand", "short"]
    with pytest.raises(ParetoError, match=f"short: no ss {kind}"):
        pareto.eligible(item, HAND)
    with pytest.raises(ParetoError, match=f"short: no ss {kind}"):
        pareto.choose([HAND, item], HAND)


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_least_leakage_is_chosen(reverse):
    least = point("least", delay=225e-12, leakage=6e-12)
    more = point("more", delay=215e-12, leakage=8e-12)
    points = [HAND, more, least] if reverse else [HAND, least, more]
    choice = pareto.choose(points, HAND)
    assert choice.point is least
    assert not choice.fallback
    assert choice.reason == ("least has the least leakage at tt (6e-12 W) of the 2 "
                             "eligible Pareto points.")


@pytest.mark.parametrize("reverse", [False, True])
def test_leakage_tie_goes_to_the_lesser_energy(reverse):
    lesser = point("lesser", delay=225e-12, energy=4e-15)
    greater = point("greater", delay=215e-12, energy=5e-15)
    points = [HAND, greater, lesser] if reverse else [HAND, lesser, greater]
    choice = pareto.choose(points, HAND)
    assert choice.point is lesser
    assert "ties with greater on leakage at tt" in choice.reason
    assert "lesser energy (4e-15 J)" in choice.reason


@pytest.mark.parametrize("reverse", [False, True])
def test_leakage_and_energy_tie_goes_to_the_narrower(reverse):
    narrower = point("narrower", delay=225e-12, width=7)
    wider = point("wider", delay=215e-12, width=8)
    points = [HAND, wider, narrower] if reverse else [HAND, narrower, wider]
    choice = pareto.choose(points, HAND)
    assert choice.point is narrower
    assert "narrower (7 sites)" in choice.reason


@pytest.mark.parametrize("reverse", [False, True])
def test_full_tie_goes_to_the_first_in_the_list(reverse):
    first, second = ("b", "a") if reverse else ("a", "b")
    choice = pareto.choose([HAND, point(first), point(second)], HAND)
    assert choice.point.name == first
    assert choice.reason.endswith("comes first in the list.")


def test_single_eligible_point():
    choice = pareto.choose([HAND, point("only")], HAND)
    assert choice.point.name == "only"
    assert choice.reason == ("only is the only eligible Pareto point, with a leakage at "
                             "tt of 8e-12 W.")


def test_no_eligible_point_keeps_the_default():
    slow = point("slow", delay=240e-12, leakage=5e-12)
    leaky = point("leaky", delay=205e-12, leakage=9.9e-12)
    choice = pareto.choose([HAND, slow, leaky], HAND)
    assert names(pareto.front([HAND, slow, leaky])) == ["hand", "slow", "leaky"]
    assert choice.point is HAND
    assert choice.fallback
    assert choice.reason == ("No Pareto point met the delay and leakage bounds at tt and "
                             "ss, so the default hand is kept.")


def test_default_outside_the_points_is_kept():
    choice = pareto.choose([point("slow", delay=240e-12)], HAND)
    assert choice.point is HAND and choice.fallback


def test_eligible_point_outside_the_pareto_set_is_never_chosen():
    # dominates eligible at tt, but its ss delay is past the bound
    dominant = point("dominant", delay=215e-12, leakage=5e-12, ss_delay=400e-12)
    eligible = point("eligible", delay=220e-12, leakage=6e-12)
    other = point("other", delay=205e-12, leakage=8e-12)
    points = [HAND, eligible, dominant, other]
    assert pareto.eligible(eligible, HAND)
    assert not pareto.eligible(dominant, HAND)
    assert names(pareto.front(points)) == ["hand", "dominant", "other"]
    assert pareto.choose(points, HAND).point is other
    failed = point("other", delay=205e-12, leakage=8e-12, error="signoff drc,lvs failed")
    assert pareto.choose([HAND, eligible, dominant, failed], HAND).fallback


def test_failed_point_is_never_chosen():
    failed = point("failed", leakage=1e-12, error="ngspice stopped")
    choice = pareto.choose([HAND, failed, point("measured")], HAND)
    assert choice.point.name == "measured"


# A point that fails its drc and lvs after it was chosen is marked failed, so
# the next one is taken.
FAILED = [
    ((), "first"),
    (["first"], "second"),
    (("first", "second"), "third"),
    ({"second"}, "first"),
]


def ranked_points(failed):
    made = [point("first", delay=230e-12, leakage=6e-12),
            point("second", delay=220e-12, leakage=7e-12),
            point("third", delay=210e-12, leakage=8e-12)]
    return [HAND] + [point(item.name, delay=item.delay["tt"], leakage=item.leakage["tt"],
                           error="signoff drc,lvs failed") if item.name in failed else item
                     for item in made]


@pytest.mark.parametrize("failed, chosen", FAILED)
def test_failed_points_give_way_to_the_next(failed, chosen):
    assert pareto.choose(ranked_points(failed), HAND).point.name == chosen


def test_every_eligible_point_failed_keeps_the_default():
    choice = pareto.choose(ranked_points(["second", "first", "third"]), HAND)
    assert choice.point is HAND and choice.fallback
    assert choice.reason.startswith("No Pareto point met")


def test_default_that_differs_from_its_point_fails():
    with pytest.raises(ParetoError, match="differs from the point of that name"):
        pareto.choose([replace(HAND, width=9), point("first")], HAND)


def test_no_points_to_choose_from_fail():
    with pytest.raises(ParetoError, match="no points"):
        pareto.choose([], HAND)


@pytest.mark.parametrize("default", [
    replace(HAND, error="ngspice stopped"),
    replace(HAND, leakage={"tt": 10e-12}),
    replace(HAND, delay={"tt": 200e-12, "ss": math.nan}),
    replace(HAND, energy={}),
])
def test_default_that_failed_to_measure_stops_the_choice(default):
    message = "the default hand failed to measure, so nothing can be judged"
    with pytest.raises(ParetoError, match=message):
        pareto.choose([default, point("first")], default)
    with pytest.raises(ParetoError, match=message):
        pareto.eligible(point("first"), default)


# ------------------------------------------------------------------------------
# Test bug on a copy
# ------------------------------------------------------------------------------

# Two eligible Pareto points (low and high), and three that are not eligible:
# the default, one too slow and one too leaky.
SPREAD = [HAND, point("low", delay=230e-12, leakage=6e-12),
          point("high", delay=210e-12, leakage=9e-12),
          point("slow", delay=240e-12, leakage=1e-12),
          point("leaky", delay=205e-12, leakage=9.9e-12)]
CHOICE = f"""
from cotune.pareto import Point, choose
points = {SPREAD!r}
print(choose(points, points[0]).point.name)
"""


def test_inverted_selector_takes_the_most_leaky_eligible_point(tmp_path):
    assert pareto.choose(SPREAD, HAND).point.name == "low"
    assert [item.name for item in SPREAD if pareto.eligible(item, HAND)] == ["low", "high"]
    root = patched_copy(tmp_path, "sizing_selector_inverted.patch", ("cotune",))
    done = run_python(root, CHOICE)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.split() == ["high"]
