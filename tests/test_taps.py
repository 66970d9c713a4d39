# ------------------------------------------------------------------------------
# test_taps.py : tests of the tap distance and placement model
# ------------------------------------------------------------------------------

import pytest

from cotune.taps import (keeps_reach, main, site_distances, tap_distance,
                         tap_sites, worst_distance)

REACH = 15.0
DISTANCE = 14.72
SITE = 0.46


# ------------------------------------------------------------------------------
# Tap distance
# ------------------------------------------------------------------------------

def test_distance_at_rule():
    assert tap_sites(REACH) == 32
    assert tap_distance(REACH) == DISTANCE


def test_distance_just_past_rule():
    assert tap_sites(14.94) == 31
    assert tap_distance(14.94) == 14.26


def test_command_prints_distance(capsys):
    assert main() == 0
    assert capsys.readouterr().out == "14.72\n"


# ------------------------------------------------------------------------------
# Placement model
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rows, width", [(6, 200.0), (5, 61.0)])
def test_distance_keeps_reach(rows, width):
    table = site_distances(DISTANCE, rows, width)
    assert len(table) == rows
    assert all(len(row) == int(width / SITE) for row in table)
    assert worst_distance(DISTANCE, rows, width) == 14.95
    assert keeps_reach(DISTANCE, REACH, rows, width)


@pytest.mark.parametrize("rows, width", [(6, 200.0), (5, 61.0)])
def test_one_more_site_breaks_reach(rows, width):
    assert not keeps_reach(DISTANCE + SITE, REACH, rows, width)


def test_row_without_taps():
    assert not keeps_reach(DISTANCE, REACH, 3, 10.0)
