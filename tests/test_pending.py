# ------------------------------------------------------------------------------
# test_pending.py : stale rows of the pending list
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from cotune import ROOT
from cotune.pending import PendingError, read_report, read_rows, stale_rows

CASES = Path(__file__).parent / "cases" / "pending"


def command(pending, report):
    return subprocess.run([sys.executable, "-m", "cotune.pending", "--pending",
                           str(CASES / pending), "--report", str(CASES / report)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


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
    ("report_no_checks.json", "no checks in the report"),
    ("report_no_items.json", "check drc has no status"),
    ("report_no_item_list.json", "check drc has no list of items"),
    ("report_no_check_status.json", "check lock has no status"),
    ("report_no_status.json", "item 2 of check drc has no name and status"),
    ("report_no_item_name.json", "item 2 of check drc has no name and status"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(PendingError, match=message):
        read_report(CASES / name)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_fails_on_stale_rows():
    done = command("pending_stale", "report.json")
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.splitlines() == [
        "pending: line 1: cotune:drc:co12t_inv_1 stands over nothing that fails",
        "pending: line 2: cotune:lock stands over nothing that fails",
        "pending: line 3: cotune:goals stands over nothing that fails"]


def test_command_passes_a_clean_pair():
    done = command("pending", "report.json")
    assert (done.returncode, done.stdout, done.stderr) == (0, "", "")


@pytest.mark.parametrize("pending, report, message", [
    ("pending", "missing.json", "missing.json: file not found"),
    ("pending", "report_cut.json", "Expecting value"),
    ("pending", "report_no_status.json", "has no name and status"),
    ("missing", "report.json", "missing: file not found"),
    ("pending_no_reason", "report.json", "has no reason"),
])
def test_command_fails_on_missing_or_garbled_input(pending, report, message):
    done = command(pending, report)
    assert done.returncode == 1
    assert done.stderr.startswith("pending: ") and message in done.stderr
