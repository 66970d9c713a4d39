# ------------------------------------------------------------------------------
# test_pins.py : access points of li1 pins
# ------------------------------------------------------------------------------

import math

import pytest

from cotune import pins
from cotune.pins import PinError
from cotune.rules import load_rules

RULES = load_rules()
WIDTH = 0.46
HEIGHT = RULES["row"]["height"]

# One site with a pin about the point (0.23, 1.19) um. The mcon there spans
# 0.145 .. 0.315 by 1.105 .. 1.275 um, and its landing 0.07 .. 0.39 by
# 1.06 .. 1.32 um.
PIN = (0.10, 1.00, 0.36, 1.40)
POINT = (0.23, 1.19)


def points(pin, metal=(), width=WIDTH, height=HEIGHT):
    return pins.access_points(list(pin), list(metal), width, height, RULES)


# ------------------------------------------------------------------------------
# Grids
# ------------------------------------------------------------------------------

def test_landing_is_the_larger_of_the_two():
    assert pins.LANDING_WIDTH == pytest.approx(0.32)
    assert pins.LANDING_HEIGHT == pytest.approx(0.26)
    assert pins.landing(*POINT) == pytest.approx((0.07, 1.06, 0.39, 1.32))


def test_grids_of_the_rule_table():
    assert pins.met1_grid(RULES) == pytest.approx((0.17, 0.34))
    assert pins.site_grid(RULES) == pytest.approx((0.23, 0.46))


@pytest.mark.parametrize("low, high, expected", [
    (0.17, 0.85, [0.17, 0.51, 0.85]),
    (0.17 + 1e-12, 0.85 - 1e-12, [0.17, 0.51, 0.85]),
    (0.1705, 0.8495, [0.51]),
    (0.0, 0.17, [0.17]),
    (0.0, 0.1695, []),
    (0.52, 0.84, []),
    (0.85, 0.17, []),
    (-0.6, 0.0, [-0.51, -0.17]),
])
def test_grid_points_at_its_ends(low, high, expected):
    assert pins.grid_points(0.17, 0.34, low, high) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Met1 space
# ------------------------------------------------------------------------------

# The landing keeps 0.14 um from a met1 box on each of its four sides.
@pytest.mark.parametrize("metal, counts", [
    ((-0.50, 0.00, -0.07, 4.08), True),
    ((-0.50, 0.00, -0.065, 4.08), False),
    ((0.53, 0.00, 0.90, 4.08), True),
    ((0.525, 0.00, 0.90, 4.08), False),
    ((0.00, 1.46, 0.46, 2.00), True),
    ((0.00, 1.455, 0.46, 2.00), False),
    ((0.00, 0.50, 0.46, 0.92), True),
    ((0.00, 0.50, 0.46, 0.925), False),
])
def test_met1_space_in_x_and_y(metal, counts):
    assert points([PIN], [metal]) == ([POINT] if counts else [])


# Across a corner the space is measured as a straight line: 0.084 and 0.112 um
# make 0.14 um, and 0.081 and 0.108 um make 0.135 um, though either leg alone
# is below the space.
@pytest.mark.parametrize("dx, dy, counts", [
    (0.084, 0.112, True), (0.112, 0.084, True),
    (0.081, 0.108, False), (0.108, 0.081, False),
])
def test_met1_space_across_a_corner(dx, dy, counts):
    assert math.hypot(dx, dy) == pytest.approx(0.14 if counts else 0.135)
    upper_right = (0.39 + dx, 1.32 + dy, 0.90, 2.00)
    lower_left = (-0.50, 0.50, 0.07 - dx, 1.06 - dy)
    for metal in (upper_right, lower_left):
        assert points([PIN], [metal]) == ([POINT] if counts else [])


def test_every_met1_box_is_held():
    clear = (0.53, 0.00, 0.90, 4.08)
    near = (0.00, 1.455, 0.46, 2.00)
    assert points([PIN], [clear, near]) == []
    assert points([PIN], [near, clear]) == []


# ------------------------------------------------------------------------------
# Enclosure by the pin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pin, counts", [
    ((0.145, 1.105, 0.315, 1.275), True),
    ((0.15, 1.105, 0.315, 1.275), False),
    ((0.145, 1.11, 0.315, 1.275), False),
    ((0.145, 1.105, 0.31, 1.275), False),
    ((0.145, 1.105, 0.315, 1.27), False),
])
def test_mcon_enclosed_by_the_pin(pin, counts):
    assert points([pin]) == ([POINT] if counts else [])


# Two halves that meet under the mcon do not hold it, as neither encloses it
# alone. A second box away from the point adds nothing.
def test_pin_of_two_boxes():
    left = (0.145, 1.105, 0.23, 1.275)
    right = (0.23, 1.105, 0.315, 1.275)
    assert points([left, right]) == []
    elsewhere = (0.145, 2.00, 0.315, 2.10)
    assert points([elsewhere, PIN]) == [POINT]
    assert points([PIN, elsewhere]) == [POINT]


# ------------------------------------------------------------------------------
# Grid of points
# ------------------------------------------------------------------------------

# A pin over all of a cell of two sites holds the site centres 0.23 and
# 0.69 um on each of the twelve met1 tracks from 0.17 to 3.91 um.
def test_points_on_site_centres_and_met1_tracks():
    found = points([(0.0, 0.0, 0.92, HEIGHT)], width=0.92)
    tracks = [0.17 + 0.34 * index for index in range(12)]
    expected = [(x, y) for y in tracks for x in (0.23, 0.69)]
    assert len(found) == 24
    assert found == [pytest.approx(point) for point in expected]


# The box (0.30 .. 0.62 by 0.30 .. 0.72 um) holds an mcon about (0.46, 0.51)
# um, but 0.46 um is a site edge, and the mcons on the site centres 0.23 and
# 0.69 um would stick out of it.
def test_no_point_between_site_centres():
    assert points([(0.30, 0.30, 0.62, 0.72)], width=0.92) == []


# The box holds an mcon about (0.23, 1.02) um, but the met1 tracks lie at 0.85
# and 1.19 um.
def test_no_point_between_met1_tracks():
    assert points([(0.10, 0.92, 0.36, 1.12)]) == []


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

GARBLED = [
    (0.10, 1.00, 0.36),
    (0.10, float("nan"), 0.36, 1.40),
    (0.10, 1.00, float("inf"), 1.40),
    (0.36, 1.00, 0.10, 1.40),
    (0.10, 1.40, 0.36, 1.00),
    (0.10, 1.00, 0.10, 1.40),
    (0.10, 1.00, "0.36", 1.40),
    "0.10 1.00 0.36 1.40",
    None,
]


@pytest.mark.parametrize("box", GARBLED)
def test_garbled_pin_box_fails(box):
    with pytest.raises(PinError, match="pin: .* is not a box"):
        points([PIN, box])


@pytest.mark.parametrize("box", GARBLED)
def test_garbled_met1_box_fails(box):
    with pytest.raises(PinError, match="met1: .* is not a box"):
        points([PIN], [box])


def test_empty_pin_fails():
    with pytest.raises(PinError, match="a pin without li1 boxes"):
        points([], [(0.0, 0.0, 0.46, 0.24)])


@pytest.mark.parametrize("width, height", [(0.0, HEIGHT), (WIDTH, 0.0), (-0.46, HEIGHT)])
def test_cell_without_area_fails(width, height):
    with pytest.raises(PinError, match="cell size"):
        points([PIN], width=width, height=height)
