# ------------------------------------------------------------------------------
# test_access.py : pin access on placed rows
# ------------------------------------------------------------------------------

import copy
import csv
import shutil

import pytest

from cotune import ROOT, access, lef
from cotune.access import AccessError, Count
from cotune.rules import load_rules

CASES = ROOT / "tests" / "cases" / "access"
TAP = "case_tap"
PINS = ("A",)

# Offset added to the li1 and met1 y tracks, so that FS no longer keeps them
SHIFT = 0.07


@pytest.fixture
def lefs(tmp_path):
    folder = tmp_path / "lef"
    folder.mkdir()
    for path in CASES.glob("*.lef"):
        shutil.copy(path, folder)
    rules = load_rules()
    (folder / f"{rules['row']['site']}_site.lef").write_text(lef.site_text(rules))
    return folder


def measure(cells, lefs, tmp_path, tracks=None):
    return access.measure(cells, {name: PINS for name in cells}, tmp_path / "run", lefs,
                          tap=TAP, tracks=tracks)


def points(count):
    return {orientation: on_track for orientation, (on_track, _) in count.points.items()}


def shifted_tracks():
    tracks = copy.deepcopy(load_rules()["tracks"])
    for layer in access.CROSSING:
        tracks[layer]["y_offset"] = round(tracks[layer]["y_offset"] + SHIFT, 3)
    return tracks


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def sizes(*names, width=0.92):
    height = load_rules()["row"]["height"]
    return {name: (0.46 if name == TAP else width, height) for name in names}


def components(text):
    lines = text.split("COMPONENTS")[1].splitlines()[1:-1]
    return [line.split()[1:] for line in lines]


@pytest.mark.parametrize("orientation, y", [("N", 0), ("FS", 4080)])
def test_row_holds_each_cell_once_between_taps(orientation, y):
    row = access.row_of(load_rules())
    text = access.row_def(["case_one", TAP, "case_two"], sizes(TAP, "case_one", "case_two"),
                          TAP, row, orientation, {"case_one": PINS, "case_two": ()})
    placed = components(text)
    assert [item[0] for item in placed] == ["tap_0", "case_one", "tap_1", "case_two",
                                            "tap_2"]
    assert [item[1] for item in placed] == [TAP, "case_one", TAP, "case_two", TAP]
    assert [item[5] for item in placed] == ["0", "460", "1380", "1840", "2760"]
    assert {(item[6], item[-2]) for item in placed} == {(str(y), orientation)}
    assert "ROW ROW_0 co12t 0 0 N " in text and "ROW ROW_1 co12t 0 4080 FS " in text
    assert "DIEAREA ( 0 0 ) ( 3220 8160 )" in text
    assert "NETS 1 ;\n  - case_one_A ( case_one A ) ;\nEND NETS" in text


@pytest.mark.parametrize("least_width, width", [(0, 1380), (1380, 1380), (1381, 1840)])
def test_die_runs_on_to_whole_sites(least_width, width):
    text = access.row_def(["case_one"], sizes(TAP, "case_one", width=0.46), TAP,
                          access.row_of(load_rules()), "N", {"case_one": PINS}, least_width)
    assert f"DIEAREA ( 0 0 ) ( {width} 8160 )" in text
    assert f"ROW ROW_0 co12t 0 0 N DO {width // 460} BY 1 STEP 460 0 ;" in text


@pytest.mark.parametrize("cells, width, orientation, message", [
    (["case_one", "case_one"], 0.92, "N", "named twice"),
    ([TAP], 0.92, "N", "no row cell"),
    (["case_one"], 0.93, "N", "whole number of sites"),
    (["case_one"], 0.92, "S", "not one of N, FS"),
])
def test_bad_row_fails(cells, width, orientation, message):
    with pytest.raises(AccessError, match=message):
        access.row_def(cells, sizes(TAP, "case_one", width=width), TAP,
                       access.row_of(load_rules()), orientation, {"case_one": PINS})


def test_macro_size_without_size_fails(tmp_path):
    path = tmp_path / "case_one.lef"
    path.write_text((CASES / "case_one.lef").read_text().replace("  SIZE 0.460 BY 4.080 ;\n",
                                                                 ""))
    assert access.macro_size(CASES / "case_one.lef", "case_one") == (0.46, 4.08)
    with pytest.raises(AccessError, match="has no SIZE"):
        access.macro_size(path, "case_one")
    with pytest.raises(AccessError, match="no macro case_two"):
        access.macro_size(CASES / "case_one.lef", "case_two")
    with pytest.raises(AccessError, match="gone.lef"):
        access.macro_size(tmp_path / "gone.lef", "case_one")


# ------------------------------------------------------------------------------
# Pin access of made-up cells
# ------------------------------------------------------------------------------

# Each case was seen in a run to give these points on a track crossing, of
# all the points it gave, in both orientations:
#   case_off   0 of 12, the pin lies between site centres
#   case_one   1 of 1,  at (0.23, 1.19) in the cell
#   case_two   2 of 3,  at y 1.19 and 1.53, and a third between them
#   case_obs   1 of 1,  the met1 obstruction takes the landing at y 1.53
@pytest.mark.parametrize("cell, on_track, missed", [
    ("case_off", 0, True), ("case_one", 1, True), ("case_two", 2, False),
    ("case_obs", 1, True)])
def test_points_on_a_track_crossing(cell, on_track, missed, lefs, tmp_path):
    [count] = measure([cell], lefs, tmp_path)
    assert (count.cell, count.pin) == (cell, "A")
    assert points(count) == {"N": on_track, "FS": on_track}
    assert access.misses([count]) == [
        f"{cell} {orientation} pin A: {on_track} of {count.points[orientation][1]} access "
        "points on a track crossing, below 2"
        for orientation in access.ORIENTATIONS if missed]


def placed_pin(cell, instance_x, orientation, height):
    """Box of the pin A of cell placed at instance_x in its row, in um."""
    text = (CASES / f"{cell}.lef").read_text()
    box = [float(value) for value in text.split("LAYER li1 ;")[1].split()[1:5]]
    if orientation == "N":
        return instance_x + box[0], box[1], instance_x + box[2], box[3]
    return instance_x + box[0], 2 * height - box[3], instance_x + box[2], 2 * height - box[1]


# The tracks are read back from the database, so a shift given to OpenROAD
# shows in the counts. With the y tracks moved off the row's middle, FS no
# longer keeps them. case_upright was seen to give 2 points on a crossing
# upright and 0 flipped, case_flipped the other way round, each of 3 points.
# A reader that took the points in the master's frame, or a second time
# through the orientation, would count case_flipped as it counts upright.
def test_points_follow_the_orientation(lefs, tmp_path):
    counts = measure(["case_upright", "case_flipped"], lefs, tmp_path, shifted_tracks())
    assert {count.cell: points(count) for count in counts} == {
        "case_upright": {"N": 2, "FS": 0}, "case_flipped": {"N": 0, "FS": 2}}

    # every point on its pin as placed, in the block's frame
    height = load_rules()["row"]["height"]
    where = {"case_upright": 0.46, "case_flipped": 0.46 + 0.92 + 0.46}
    for orientation in access.ORIENTATIONS:
        with open(tmp_path / "run" / orientation / "points.csv", newline="") as handle:
            rows = list(csv.DictReader(handle))
        assert len(rows) == 6
        for row in rows:
            low_x, low_y, high_x, high_y = placed_pin(row["instance"], where[row["instance"]],
                                                      orientation, height)
            assert low_x <= float(row["x"]) <= high_x
            assert low_y <= float(row["y"]) <= high_y


def run_row(text, lefs, tmp_path, order=None):
    folder = tmp_path / "run"
    names = order or ["co12t_site", TAP, "case_one", "case_two"]
    access.pin_access(folder, text, [lefs / f"{name}.lef" for name in names],
                      load_rules()["tracks"], access.tech_lef())
    return folder


def two_cell_row():
    return access.row_def(["case_one", "case_two"], sizes(TAP, "case_one", "case_two",
                                                          width=0.46),
                          TAP, access.row_of(load_rules()), "N",
                          {"case_one": PINS, "case_two": PINS})


def test_master_placed_twice_fails(lefs, tmp_path):
    text = two_cell_row().replace(" case_one case_one + PLACED", " case_one case_two + PLACED")
    folder = run_row(text, lefs, tmp_path)
    with pytest.raises(AccessError, match="master case_two is placed twice"):
        access.count_points(folder)
    assert not (folder / access.COUNTS).exists()


def test_missing_database_fails(tmp_path):
    with pytest.raises(AccessError, match="access.odb: file not found"):
        access.count_points(tmp_path)


# OpenROAD was seen to abort on this file (signal 6).
def test_garbled_database_fails(tmp_path):
    (tmp_path / access.DATABASE).write_text("garbled\n")
    with pytest.raises(AccessError, match="failed \\(signal 6\\): what\\(\\):  database file "
                                          "is not an OpenDB Database; Signal 6 received"):
        access.count_points(tmp_path)
    assert not (tmp_path / access.COUNTS).exists()


def test_openroad_error_fails(lefs, tmp_path):
    text = two_cell_row().replace("END COMPONENTS", "END COMPONENT")
    with pytest.raises(AccessError, match="pin access in .* failed \\(exit 1\\)"):
        run_row(text, lefs, tmp_path)
    assert not (tmp_path / "run" / access.DATABASE).exists()


# The site read after the cells leaves them without a site, which OpenROAD
# only warns of (ODB-0186).
def test_unknown_warning_fails(lefs, tmp_path):
    with pytest.raises(AccessError, match="ODB-0186"):
        run_row(two_cell_row(), lefs, tmp_path, [TAP, "case_one", "case_two", "co12t_site"])


def test_missing_openroad_fails(lefs, tmp_path):
    with pytest.raises(AccessError, match="nokit-openroad is not installed"):
        access.measure(["case_one"], {"case_one": PINS}, tmp_path / "run", lefs, tap=TAP,
                       openroad="nokit-openroad")
    with pytest.raises(AccessError, match="nokit-openroad is not installed"):
        access.openroad_version("nokit-openroad")


def test_missing_lef_fails(lefs, tmp_path):
    (lefs / "case_one.lef").unlink()
    with pytest.raises(AccessError, match="case_one.lef: file not found"):
        measure(["case_one"], lefs, tmp_path)


# ------------------------------------------------------------------------------
# Count files
# ------------------------------------------------------------------------------

def test_count_file_loads():
    assert access.read_counts(CASES / "counts" / "good.csv", "N") == {("case_two", "A"): (2, 3)}


@pytest.mark.parametrize("name, message", [
    ("word.csv", "on_track 'two' is not a count"),
    ("negative.csv", "on_track '-1' is not a count"),
    ("short.csv", "short.csv:2: 5 columns, not 6"),
    ("header.csv", "header is not"),
    ("empty.csv", "empty file"),
    ("nothing.csv", "no counts"),
    ("more.csv", "more points on a track crossing than in all"),
    ("twice.csv", "counted twice"),
    ("flipped.csv", "orientation 'FS', not N"),
    ("absent.csv", "file not found"),
])
def test_garbled_count_file_fails(name, message):
    with pytest.raises(AccessError, match=message):
        access.read_counts(CASES / "counts" / name, "N")


# ------------------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------------------

def found(north, south, extra=None):
    table = {"N": {("case_two", "A"): north}, "FS": {("case_two", "A"): south}}
    for orientation, key, value in extra or ():
        table[orientation][key] = value
    return table


@pytest.mark.parametrize("north, south, missed", [
    ((2, 2), (2, 5), []),
    ((1, 1), (2, 2), ["N"]),
    ((2, 2), (1, 1), ["FS"]),
    ((0, 3), (1, 4), ["N", "FS"]),
])
def test_each_orientation_is_held_to_the_limit(north, south, missed):
    [count] = access.judge(found(north, south), {"case_two": PINS})
    assert count == Count("case_two", "A", {"N": north, "FS": south})
    assert count.misses == missed
    assert [problem.split(" pin")[0] for problem in access.misses([count])] == [
        f"case_two {orientation}" for orientation in missed]


@pytest.mark.parametrize("table, pins, message", [
    (found((2, 2), (2, 2)), {"case_two": ("A", "B")}, "case_two N: no count of pin B"),
    (found((2, 2), (2, 2)), {"case_two": PINS, "case_one": PINS}, "case_one N: no counts"),
    (found((2, 2), (2, 2), [("FS", ("case_two", "B"), (2, 2))]), {"case_two": PINS},
     "case_two FS: pin B is counted but is not a signal pin"),
    ({"N": {("case_two", "A"): (2, 2)}}, {"case_two": PINS}, "no counts of the FS row"),
])
def test_incomplete_counts_fail(table, pins, message):
    with pytest.raises(AccessError, match=message):
        access.judge(table, pins)


def test_cell_without_signal_pins_needs_no_counts():
    assert access.judge(found((2, 2), (2, 2)), {"case_two": PINS, TAP: ()}) == [
        Count("case_two", "A", {"N": (2, 2), "FS": (2, 2)})]


# ------------------------------------------------------------------------------
# Document and command
# ------------------------------------------------------------------------------

def test_document_names_its_run():
    counts = access.judge(found((2, 3), (1, 1)), {"case_two": PINS})
    text = access.document(counts, {"date": "2000-01-01", "sources": "commit 0000000",
                                    "openroad": "0Q0"})
    assert ":Generated: by ``make access`` (cotune.access), do not edit" in text
    assert ":Run: 2000-01-01, sources at commit 0000000, OpenROAD 0Q0" in text
    assert "case_two  A    2           3      1            1       miss" in text


def test_run_record_reads_the_openroad_version():
    record = access.run_record()
    assert record["sources"].startswith("commit ")
    assert record["openroad"] and " " not in record["openroad"]


def test_cell_not_in_the_cell_table_fails(tmp_path, capsys):
    assert access.main(["case_one", "--folder", str(tmp_path),
                        "--output", str(tmp_path / "access.rst")]) == 1
    assert "case_one: not in the cell table" in capsys.readouterr().err
    assert not (tmp_path / "access.rst").exists()
