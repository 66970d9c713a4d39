# ------------------------------------------------------------------------------
# taps.py : tap distance and model of tapcell placement
# ------------------------------------------------------------------------------

import math
import sys
from decimal import Decimal

from cotune.kit import latchup_reach
from cotune.rules import RuleError, load_rules

DBU = 1000


def dbu(microns):
    return int((Decimal(str(microns)) * DBU).to_integral_value())


def microns(units):
    return float(Decimal(units) / DBU)


# ------------------------------------------------------------------------------
# Tap distance
# ------------------------------------------------------------------------------

# The value passed to tapcell -distance is the reach of one tap, not the pitch
# between taps. tapcell places the first tap of a row one distance in from the row
# start, so the reach less the contact offset and margin must cover that gap.

def tap_sites(reach, rules=None):
    rules = rules or load_rules()
    taps = rules["taps"]
    span = dbu(reach) - dbu(taps["contact_offset"]) - dbu(taps["margin"])
    sites = span // dbu(rules["row"]["site_width"])
    if sites < 1:
        raise RuleError(f"reach {reach} um leaves no whole site for the tap distance")
    return sites


def tap_distance(reach, rules=None):
    rules = rules or load_rules()
    return microns(tap_sites(reach, rules) * dbu(rules["row"]["site_width"]))


# ------------------------------------------------------------------------------
# Placement model
# ------------------------------------------------------------------------------

# Follows Tapcell::insertTapcells in OpenROAD. Rows alternate R0 and MX, so rows
# 2k and 2k+1 share an N-well and rows 2k+1 and 2k+2 share a P-well.

def tap_positions(row, rows, width, distance, site):
    if row in (0, rows - 1):
        offset, pitch = distance, distance
    elif row % 2 == 0:
        offset, pitch = distance, 2 * distance
    else:
        offset, pitch = 2 * distance, 2 * distance
    positions = []
    x = offset
    while x < width:
        x -= x % site
        positions.append(x)
        x += pitch
    return positions


def well_partners(row):
    if row % 2 == 0:
        return row + 1, row - 1
    return row - 1, row + 1


def site_distances(distance, rows, width, rules=None):
    rules = rules or load_rules()
    site = dbu(rules["row"]["site_width"])
    contact = dbu(rules["taps"]["contact_offset"])
    distance = dbu(distance)

    # A distance below one site would never leave the first site in tapcell's loop.
    if distance < site:
        raise ValueError(f"tap distance {microns(distance)} um is less than one site")
    sites = dbu(width) // site
    if rows < 1 or sites < 1:
        raise ValueError(f"{rows} rows of {width} um hold no site")

    centres = [[x + contact for x in tap_positions(row, rows, sites * site, distance, site)]
               for row in range(rows)]

    table = []
    for row in range(rows):
        wells = [centres[row] + (centres[partner] if 0 <= partner < rows else [])
                 for partner in well_partners(row)]
        distances = []
        for index in range(sites):
            left, right = index * site, (index + 1) * site
            worst = 0
            for well in wells:
                nearest = min((max(abs(left - centre), abs(right - centre))
                               for centre in well), default=math.inf)
                worst = max(worst, nearest)
            distances.append(worst if worst == math.inf else microns(worst))
        table.append(distances)
    return table


def worst_distance(distance, rows, width, rules=None):
    return max(max(row) for row in site_distances(distance, rows, width, rules))


def keeps_reach(distance, reach, rows, width, rules=None):
    # Magic grows the reach region from the contact and keeps its edge, so a site
    # exactly at the reach still passes.
    return worst_distance(distance, rows, width, rules) <= reach


def main():
    print(f"{tap_distance(latchup_reach()):g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
