# ------------------------------------------------------------------------------
# pins.py : on-track access points of li1 pins
# ------------------------------------------------------------------------------

import math

# A router reaches an li1 pin through an mcon from met1 and goes on up
# through a via1, so each point needs room for both landings on met1. The
# sizes are the kit's mcon and via1 with their met1 enclosures, the longer
# enclosure along the met1 track.
MCON        = 0.17
MCON_SIDE   = 0.06
MCON_END    = 0.03
VIA1        = 0.15
VIA1_SIDE   = 0.085
VIA1_END    = 0.055
MET1_SPACE  = 0.14

# Two points leave the router a choice when a neighbour's route takes one.
LEAST_POINTS = 2

LANDING_WIDTH  = max(MCON + 2 * MCON_SIDE, VIA1 + 2 * VIA1_SIDE)
LANDING_HEIGHT = max(MCON + 2 * MCON_END, VIA1 + 2 * VIA1_END)

EPSILON = 1e-9


class PinError(Exception):
    pass


# ------------------------------------------------------------------------------
# Grids
# ------------------------------------------------------------------------------

def met1_grid(rules):
    """Offset and pitch of the horizontal met1 tracks."""
    tracks = rules["tracks"]["met1"]
    return tracks["y_offset"], tracks["y_pitch"]


def site_grid(rules):
    """Offset and pitch of the vertical li1 tracks, which run on the site centres."""
    tracks = rules["tracks"]["li1"]
    return tracks["x_offset"], tracks["x_pitch"]


def grid_points(offset, pitch, low, high):
    first = math.ceil((low - offset) / pitch - EPSILON)
    last = math.floor((high - offset) / pitch + EPSILON)
    return [round(offset + index * pitch, 6) for index in range(first, last + 1)]


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def gap(first, second):
    """Least distance between two boxes, zero where they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(dx, dy)


def inside(inner, outer):
    return (outer[0] <= inner[0] + EPSILON and inner[2] <= outer[2] + EPSILON
            and outer[1] <= inner[1] + EPSILON and inner[3] <= outer[3] + EPSILON)


def cut(x, y):
    return (x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)


def landing(x, y):
    return (x - LANDING_WIDTH / 2, y - LANDING_HEIGHT / 2,
            x + LANDING_WIDTH / 2, y + LANDING_HEIGHT / 2)


def clear(x, y, metal):
    box = landing(x, y)
    return all(gap(box, shape) >= MET1_SPACE - EPSILON for shape in metal)


# ------------------------------------------------------------------------------
# Access points
# ------------------------------------------------------------------------------

def checked_box(box, where):
    if (not isinstance(box, (tuple, list)) or len(box) != 4
            or not all(isinstance(value, (int, float)) and math.isfinite(value)
                       for value in box)
            or box[0] >= box[2] or box[1] >= box[3]):
        raise PinError(f"{where}: {box!r} is not a box")
    return tuple(float(value) for value in box)


def access_points(pin, metal, width, height, rules):
    """Site-centre and met1-track crossings where a router can reach the pin.

    pin holds the pin's li1 boxes and metal every met1 box of the cell. A
    point counts when an mcon centred on it lies wholly on one pin box and
    the met1 landings of that mcon and of a via1 above it keep the met1
    space to every met1 box.
    """
    pin = [checked_box(box, "pin") for box in pin]
    metal = [checked_box(box, "met1") for box in metal]
    if not pin:
        raise PinError("a pin without li1 boxes")
    if width <= 0 or height <= 0:
        raise PinError(f"cell size {width} by {height} um")
    xs = grid_points(*site_grid(rules), 0.0, width)
    ys = grid_points(*met1_grid(rules), 0.0, height)
    return [(x, y) for y in ys for x in xs
            if any(inside(cut(x, y), box) for box in pin) and clear(x, y, metal)]
