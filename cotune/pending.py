# ------------------------------------------------------------------------------
# pending.py : stale rows of the sign-off pending list
# ------------------------------------------------------------------------------

# A sign-off row must stand over at least one item that fails today, so the
# list is read against the report of the run that has just finished.

import argparse
import fnmatch
import json
import sys
from pathlib import Path

from cotune import ROOT


class PendingError(Exception):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: file not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row {parts[0]} has no reason")
        rows.append((number, parts[0], parts[1]))
    return rows


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise PendingError(f"{path}: file not found") from None
    except json.JSONDecodeError as error:
        raise PendingError(f"{path}: {error}") from None
    if (not isinstance(report, dict) or not isinstance(report.get("checks"), dict)
            or "name" not in report):
        raise PendingError(f"{path}: no checks in the report")
    for check, entry in report["checks"].items():
        if not isinstance(entry, dict) or not isinstance(entry.get("status"), str):
            raise PendingError(f"{path}: check {check} has no status")
        items = entry.get("items", [])
        if not isinstance(items, list):
            raise PendingError(f"{path}: check {check} has no list of items")
        for number, piece in enumerate(items, 1):
            if not (isinstance(piece, dict) and isinstance(piece.get("name"), str)
                    and isinstance(piece.get("status"), str)):
                raise PendingError(f"{path}: item {number} of check {check} has no "
                                   "name and status")
    return report


def failing(report, check, item):
    entry = report["checks"].get(check)
    if entry is None:
        return False
    items = entry.get("items", [])
    if item is None:
        return entry.get("status") not in ("pass", "n/a") or any(
            piece["status"] != "pass" for piece in items)
    return any(piece["status"] != "pass" and fnmatch.fnmatchcase(piece["name"], item)
               for piece in items)


def stale_rows(rows, report):
    stale = []
    for number, key, _ in rows:
        parts = key.split(":", 2)
        if len(parts) < 2 or not fnmatch.fnmatchcase(report["name"], parts[0]):
            continue
        item = parts[2] if len(parts) == 3 else None
        if not failing(report, parts[1], item):
            stale.append(f"line {number}: {key} stands over nothing that fails")
    return stale


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find stale pending rows.")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--report", default=str(ROOT / "build" / "signoff" / "cotune"
                                                / "report.json"))
    arguments = parser.parse_args(argv)
    try:
        stale = stale_rows(read_rows(arguments.pending), read_report(arguments.report))
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    for line in stale:
        print(f"pending: {line}", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
