# ------------------------------------------------------------------------------
# points.py : access point counts of one pin-access database
# ------------------------------------------------------------------------------

import csv
import os
import sys

import odb

COLUMNS = ("instance", "master", "orientation", "pin", "on_track", "total")
POINT_COLUMNS = ("instance", "pin", "x", "y", "access", "on_track")

# DEF names of the dbInst orientations
ORIENTATIONS = {"R0": "N", "R90": "W", "R180": "S", "R270": "E",
                "MX": "FS", "MY": "FN", "MXR90": "FE", "MYR90": "FW"}


def fail(message):
    sys.exit(f"points: {message}")


def grid(block, tech, name, axis):
    layer = tech.findLayer(name)
    if layer is None:
        fail(f"no layer {name} in the technology")
    tracks = block.findTrackGrid(layer)
    if tracks is None:
        fail(f"no track grid on {name}")
    found = set(tracks.getGridX() if axis == "x" else tracks.getGridY())
    if not found:
        fail(f"the track grid on {name} has no {axis} tracks")
    return found


def write(path, columns, rows):
    partial = f"{path}.part"
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    os.replace(partial, path)


def main(database, counts, points, x_layer, y_layer):
    if not os.path.isfile(database):
        fail(f"{database}: file not found")
    db = odb.dbDatabase.create()
    if odb.read_db(db, database) is None or db.getChip() is None:
        fail(f"{database}: no design in the database")
    block = db.getChip().getBlock()
    tech = db.getTech()
    units = block.getDefUnits()
    # crossings of the x tracks of one layer with the y tracks of another
    x_tracks = grid(block, tech, x_layer, "x")
    y_tracks = grid(block, tech, y_layer, "y")

    # One instance of each master with signal pins, so that a point of a
    # master pin belongs to exactly one instance. The nested access lists of
    # dbMPin and dbITerm cannot be read through the Python wrapper.
    placed = {}
    for instance in block.getInsts():
        master = instance.getMaster()
        if not any(term.getSigType() == "SIGNAL" for term in master.getMTerms()):
            continue
        if master.getName() in placed:
            fail(f"master {master.getName()} is placed twice "
                 f"({placed[master.getName()].getName()}, {instance.getName()})")
        placed[master.getName()] = instance

    tally, rows = {}, []
    for instance in placed.values():
        for term in instance.getMaster().getMTerms():
            if term.getSigType() == "SIGNAL":
                tally[(instance.getName(), term.getName())] = [0, 0]

    # Points are given in the oriented frame of the instance, relative to
    # the lower-left corner of its placed box.
    for point in block.getAccessPoints():
        term = point.getMPin().getMTerm()
        master = term.getMaster().getName()
        if master not in placed:
            fail(f"a point of {master}/{term.getName()} has no placed instance")
        instance = placed[master]
        box = instance.getBBox()
        x, y = point.getPoint()
        x, y = x + box.xMin(), y + box.yMin()
        usable = bool(point.hasAccess())
        on_track = usable and x in x_tracks and y in y_tracks
        found = tally.setdefault((instance.getName(), term.getName()), [0, 0])
        found[0] += on_track
        found[1] += 1
        rows.append([instance.getName(), term.getName(), f"{x / units:.3f}",
                     f"{y / units:.3f}", int(usable), int(on_track)])

    table = []
    for (name, pin), (on_track, total) in tally.items():
        instance = block.findInst(name)
        orientation = ORIENTATIONS.get(instance.getOrient())
        if orientation is None:
            fail(f"{name}: unknown orientation {instance.getOrient()}")
        table.append([name, instance.getMaster().getName(), orientation, pin,
                      on_track, total])
    write(points, POINT_COLUMNS, rows)
    write(counts, COLUMNS, table)


if __name__ == "__main__":
    if len(sys.argv) != 6:
        fail("usage: points.py DATABASE COUNTS POINTS XLAYER YLAYER")
    main(*sys.argv[1:])
