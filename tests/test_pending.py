# ------------------------------------------------------------------------------
# test_pending.py : stale rows of the pending list
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from cotune.pending import PendingError, read_report, read_rows, stale_rows

CASES = Path(__file__).parent / "cases" / "pending"


def test_rows_over_failing_items_stand():
    rows = read_rows(CASES / "pending")
    assert stale_rows(rows, read_report(CASES / "report.json")) == []


def test_rows_over_passing_items_are_stale():
    stale = stale_rows(read_rows(CASES / "pending_stale"), read_report(CASES / "report.json"))
    assert [line.split(":")[0] for line in stale] == ["line 1", "line 2", "line 3"]


def test_row_without_reason_fails():
    with pytest.raises(PendingError, match="has no reason"):
        read_rows(CASES / "pending_no_reason")


@pytest.mark.parametrize("name, message", [
    ("report_cut.json", "Expecting value"),
    ("missing.json", "file not found"),
    ("pending", "Expecting value"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(PendingError, match=message):
        read_report(CASES / name)
