# ------------------------------------------------------------------------------
# test_rowend.py : Magic latchup check of a generated row end
# ------------------------------------------------------------------------------

import pytest

from cotune import ROOT, rowend
from cotune.rowend import CheckError, check, check_report, parse_counts

CASES = ROOT / "tests" / "cases" / "rowend"
TECH = "sky130A"

ROW_AT_DISTANCE   = (-0.19, -0.24, 59.07, 4.32)
ROW_ONE_SITE_MORE = (-0.19, -0.24, 60.91, 4.32)


def read_case(name):
    return parse_counts((CASES / name).read_text(), name)


# ------------------------------------------------------------------------------
# Magic runs
# ------------------------------------------------------------------------------

def test_distance_keeps_reach():
    row, report = check(0)
    assert row.taps == [32, 96]
    assert report.count("LU.2") == 0
    assert report.count("LU.3") == 0


def test_one_site_more_breaks_reach():
    row, report = check(1)
    assert row.taps == [33, 99]
    assert report.count("LU.2") >= 1
    assert report.count("LU.3") >= 1


def test_magic_missing(monkeypatch):
    monkeypatch.setattr(rowend, "MAGIC", "magic-not-installed")
    with pytest.raises(CheckError, match="not on PATH"):
        check(0)


def test_magic_time_out(monkeypatch):
    monkeypatch.setattr(rowend, "TIME_LIMIT", 0.01)
    with pytest.raises(CheckError, match="did not finish"):
        check(0)


# ------------------------------------------------------------------------------
# Counts file
# ------------------------------------------------------------------------------

def test_counts_of_magic_run():
    report = read_case("one_site_more.txt")
    check_report(report, TECH, ROW_ONE_SITE_MORE)
    assert report.rules == {"LU.2": 2, "LU.3": 2}
    assert report.latchup() == 4
    assert report.tiles == 4


@pytest.mark.parametrize("name, message", [
    ("garbled.txt",             r"garbled\.txt:5: unreadable line"),
    ("cut_short.txt",           r"no tiles, end line"),
    ("missing_area.txt",        r"missing_area\.txt:7: rule LU\.2 lists fewer areas"),
    ("tiles_without_rules.txt", r"rules hold 0 error areas, Magic counts 4"),
])
def test_unreadable_counts(name, message):
    with pytest.raises(CheckError, match=message):
        read_case(name)


@pytest.mark.parametrize("name, message", [
    ("fast_style.txt", r"DRC style is drc\(fast\), not drc\(full\)"),
    ("empty_cell.txt", r"Magic sees the cell rowend at \(0\.0, 0\.0, 0\.0, 0\.0\)"),
])
def test_wrong_run(name, message):
    with pytest.raises(CheckError, match=message):
        check_report(read_case(name), TECH, ROW_AT_DISTANCE, name)
