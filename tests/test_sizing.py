# ------------------------------------------------------------------------------
# test_sizing.py : sizing loop tests
# ------------------------------------------------------------------------------

import math
import random
import re
import shutil
import tomllib
from decimal import Decimal

import pytest

from cotune import ROOT, evaluate, pareto, sizing, spice
from cotune.corners import CornerError
from cotune.evaluate import AtCorner, Outcome, Times
from cotune.pareto import Point
from cotune.sizing import Counts, Loop, SizingError

CELL = "co12t_xor2_1"
TT = spice.Corner("tt", "tt", 1.8, 25.0)
SS = spice.Corner("ss", "ss", 1.6, 100.0)
CORNERS = [TT, SS]
GRID = Decimal("0.005")


def copied_cells(tmp_path, cell=CELL):
    shutil.copytree(ROOT / "cells" / cell, tmp_path / "cells" / cell)
    return tmp_path / "cells"


def loop(tmp_path, counts=Counts(16, 6, 20, 5), cells=sizing.CELLS_DIR, cell=CELL):
    return Loop(cell, counts, ROOT / "build" / "test-sizing" / tmp_path.name, CORNERS,
                cells=cells, jobs=2, echo=lambda text: None)


# ------------------------------------------------------------------------------
# Stand-in evaluator
# ------------------------------------------------------------------------------

# Longer pull-ups leak less and every longer gate is slower, so the loop has
# a trade to walk along.
def figures(settings, corner):
    values = {name: float(value) for name, value in settings.items()}
    lengths = values["ln"] + values["lp"] + values["ln_inv"] + values["lp_inv"]
    scale = 1.0 if corner == "tt" else 1.5
    delay = 238e-12 * lengths / 0.6 * (0.84 / values["wp"]) ** 0.2 * scale
    leakage = 8e-12 * math.exp(-12 * (values["lp"] + values["lp_inv"] - 0.3)) \
        * (values["wp"] / 0.84) * scale
    energy = 25e-15 * (values["wn"] + values["wp"]) / 1.36
    return AtCorner(delay, "A rise under B=0 to X rise", energy, 4.6e-15, leakage, "A=1 B=1",
                    leakage / 2)


class Stand:
    def __init__(self):
        self.calls = []
        self.failing = set()
        self.third = False          # the third candidate evaluated fails

    def __call__(self, cell, items, folder, corners=None, signoff="signoff", count=None):
        self.calls.append([item.name for item in items])
        outcomes = []
        for item in items:
            outcome = Outcome(item.name, cell, dict(item.settings), 8)
            if self.third and sum(map(len, self.calls)) - len(items) + len(outcomes) == 2:
                self.failing.add(item.name)
            if item.name in self.failing:
                outcome.error = "ss: ngspice stopped"
            else:
                outcome.corners = {corner.name: figures(item.settings, corner.name)
                                   for corner in corners}
            outcomes.append(outcome)
        return outcomes, Times()


@pytest.fixture
def stand(monkeypatch):
    found = Stand()
    monkeypatch.setattr(evaluate, "evaluate", found)
    return found


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def sample_of(tmp_path, seed, count=12):
    found = loop(tmp_path, Counts(seed, count, count, 0))
    return [record.sizing for record in found.sampled()]


def test_same_seed_and_counts_give_the_same_sample(tmp_path):
    first = sample_of(tmp_path / "a", 16)
    assert first == sample_of(tmp_path / "b", 16)
    assert first != sample_of(tmp_path / "c", 17)
    assert len(first) == 12


def test_every_candidate_lies_on_the_grid_and_in_range(tmp_path):
    found = loop(tmp_path, Counts(16, 40, 40, 0))
    records = found.sampled()
    space = found.space
    for record in found.records:
        for name, value in record.sizing.items():
            assert value % GRID == 0, (record.name, name)
            assert space.least[name] <= value <= space.greatest[name], (record.name, name)
            assert (value - space.least[name]) % space.step[name] == 0, (record.name, name)
    assert len(records) == 40


def test_combinations_in_a_stopping_bin_are_skipped_and_counted(tmp_path):
    found = loop(tmp_path, Counts(16, 40, 40, 0))
    pending = found.sampled()
    skipped = [record for record in found.records if record.status == "skipped"]
    assert skipped and all(record not in pending for record in skipped)
    assert any("L 0.5-1 um" in record.error for record in skipped)
    assert found.tried() == 0


def test_moves_stay_in_range_and_change_one_name(tmp_path):
    space = loop(tmp_path).space
    start = dict(space.default)
    moved = sizing.neighbours(space, start, 4, random.Random(1))
    for sizing_ in moved:
        changed = [name for name in start if sizing_[name] != start[name]]
        assert len(changed) == 1
        name = changed[0]
        assert abs(sizing_[name] - start[name]) == 4 * space.step[name]
    # The four lengths sit at the bottom of their ranges, and 0.1 um less
    # takes both input inverter widths below theirs, so six moves are left out.
    assert sum(1 for item in moved if item["ln"] != start["ln"]) == 1
    assert len(moved) == 2 * len(space.names) - 6


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def test_default_is_measured_first_and_alone(tmp_path, stand):
    found = loop(tmp_path)
    found.run()
    assert stand.calls[0] == [f"{CELL}_c000"]
    assert found.records[0].default and found.records[0].sizing == found.space.default


def test_rounds_end_at_the_count(tmp_path, stand):
    found = loop(tmp_path, Counts(16, 6, 20, 5))
    found.run()
    assert found.tried() == 20
    assert found.rounds >= 3
    assert sum(record.origin == "sample" and record.status != "skipped"
               for record in found.records) == 6
    assert "count of 20" in found.ended


def test_smoke_run_is_the_sample_alone(tmp_path, stand):
    found = loop(tmp_path, Counts(16, 4, 4, 0))
    found.run()
    assert found.tried() == 4 and found.rounds == 0
    assert sum(len(call) for call in stand.calls) == 5


def test_rounds_find_a_point_of_less_leakage(tmp_path, stand):
    found = loop(tmp_path, Counts(16, 4, 40, 8))
    found.run()
    choice = pareto.choose(found.points(), found.reference())
    assert not choice.fallback
    assert choice.point.leakage["tt"] < found.reference().leakage["tt"] / pareto.MARGIN


def test_default_that_fails_stops_the_loop(tmp_path, stand):
    stand.failing.add(f"{CELL}_c000")
    with pytest.raises(SizingError, match="the default of default.toml failed to measure, "
                                          "so nothing can be judged"):
        loop(tmp_path).run()


def test_failed_candidate_is_recorded_and_takes_no_part(tmp_path, stand):
    stand.third = True
    found = loop(tmp_path, Counts(16, 6, 6, 0))
    found.run()
    failed = [record for record in found.records if record.status == "failed"]
    assert [record.name for record in failed] == sorted(stand.failing)
    assert failed[0].error == "ss: ngspice stopped"
    assert not failed[0].pareto and failed[0].eligible is None
    assert failed[0].name not in [point.name for point in found.points()]
    assert found.tally("measured") == 6


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

def test_second_run_still_judges_against_default_toml(tmp_path, stand):
    cells = copied_cells(tmp_path)
    written = dict(sizing.read_default(CELL, cells), lp=Decimal("0.2"), wp=Decimal("1.0"))
    sizing.write_sizes(cells / CELL / "sizes.toml", written, ["first run"])
    found = loop(tmp_path, Counts(16, 2, 2, 0), cells=cells)
    assert found.space.default == sizing.read_default(CELL, cells)
    assert found.space.default["lp"] == Decimal("0.15")
    found.run()
    assert found.records[0].sizing == sizing.read_default(CELL, cells)


def test_loop_writer_refuses_default_toml(tmp_path):
    cells = copied_cells(tmp_path)
    path = cells / CELL / "default.toml"
    before = path.read_text()
    with pytest.raises(SizingError, match="never default.toml"):
        sizing.write_sizes(path, sizing.read_default(CELL, cells), ["run"],
                           source=cells / CELL / "sizes.toml")
    assert path.read_text() == before


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("lp_inv = 0.15\n", ""), "default.toml names"),
    (lambda text: text.replace("wn     = 0.52", "wn     = 0.7"), "lies outside its range"),
    (lambda text: text.replace("wn     = 0.52", 'wn     = "x"'), "is not a number"),
    (lambda text: text.replace("[size]", "[sizes]"), "has no [size] table"),
    (lambda text: text.replace("[size]", "[size"), "is garbled"),
])
def test_garbled_default_fails(tmp_path, edit, message):
    cells = copied_cells(tmp_path)
    path = cells / CELL / "default.toml"
    path.write_text(edit(path.read_text()))
    with pytest.raises(SizingError, match=message.replace("[", r"\[")):
        sizing.space(CELL, cells)


def test_missing_default_fails(tmp_path):
    cells = copied_cells(tmp_path)
    (cells / CELL / "default.toml").unlink()
    with pytest.raises(SizingError, match="default.toml not found"):
        sizing.space(CELL, cells)


# ------------------------------------------------------------------------------
# Order of the Pareto points in a round
# ------------------------------------------------------------------------------

def made(name, delay, leakage, width=8):
    return Point(name, {"tt": delay, "ss": 1.5 * delay}, {"tt": 1e-14, "ss": 1e-14},
                 {"tt": leakage, "ss": 1.5 * leakage}, width)


DEFAULT = made("default", 100e-12, 10e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_eligible_points_come_first_by_leakage(order):
    points = [made("low", 110e-12, 5e-12), made("lower", 115e-12, 4e-12)]
    points = [points[index] for index in order]
    slow = made("slow", 300e-12, 1e-12)
    found = sizing.ranked([slow, *points, DEFAULT], DEFAULT)
    assert [point.name for point in found][:2] == ["lower", "low"]
    assert [point.name for point in found][2:] == ["default", "slow"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ineligible_points_nearest_their_bounds_come_first(order):
    points = [made("near", 125e-12, 9e-12), made("far", 200e-12, 2e-12)]
    found = sizing.ranked([points[index] for index in order], DEFAULT)
    assert [point.name for point in found] == ["near", "far"]


# ------------------------------------------------------------------------------
# Choice after sign-off
# ------------------------------------------------------------------------------

def test_point_that_fails_signoff_gives_way_to_the_next(tmp_path, stand, monkeypatch):
    found = loop(tmp_path, Counts(16, 4, 30, 8))
    found.run()
    first = pareto.choose(found.points(), found.reference()).point.name
    tried = []

    def signed(cell, record, folder, rules, signoff="signoff"):
        tried.append(record.name)
        if record.name == first:
            raise CornerError("lvs failed")
        return "SIGNOFF PARTIAL"

    monkeypatch.setattr(sizing, "signed", signed)
    record, choice = found.choose({})
    assert tried[0] == first and record.name == tried[1] != first
    failed = next(item for item in found.records if item.name == first)
    assert failed.status == "failed" and "lvs failed" in failed.error
    assert not failed.pareto and record.chosen


def test_default_that_fails_signoff_stops_the_loop(tmp_path, stand, monkeypatch):
    found = loop(tmp_path, Counts(16, 1, 1, 0))
    found.run()

    def signed(cell, record, folder, rules, signoff="signoff"):
        raise CornerError("drc failed")

    monkeypatch.setattr(sizing, "signed", signed)
    with pytest.raises(SizingError, match="failed drc or lvs"):
        for _ in range(3):
            found.choose({})


# ------------------------------------------------------------------------------
# sizing.csv and sizes.toml
# ------------------------------------------------------------------------------

def written_records(tmp_path, stand):
    found = loop(tmp_path, Counts(16, 6, 10, 4))
    found.run()
    found.records[-1].chosen = True
    path = tmp_path / "sizing.csv"
    path.write_text(sizing.records_text(found, "commit 0000000"))
    return found, path


def test_records_read_back(tmp_path, stand):
    found, path = written_records(tmp_path, stand)
    records = sizing.read_records(path)
    assert records.corners == ["tt", "ss"]
    assert records.names == list(found.space.default)
    assert records.meta["run"] == "commit 0000000" and records.meta["seed"] == "16"
    assert len(records.rows) == len(found.records)
    assert records.rows[0]["default"] == "yes"
    row = sizing.chosen_row(records, "here")
    assert row["candidate"] == found.records[-1].name
    measured = found.records[-1].outcome.corners["tt"]
    assert sizing.number(row, "delay_tt_s", "here") == pytest.approx(measured.delay, 1e-6)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("candidate,origin", "name,origin"), "not that of a sizing"),
    (lambda text: text.replace(",error\n", "\n"), "not that of a sizing"),
    (lambda text: text.replace(",sample,measured,", ",sample,measured,x,", 1), "fields"),
    (lambda text: text.replace(",sample,measured,", ",sample,done,", 1), "status 'done'"),
    (lambda text: text.replace("# run: commit 0000000\n", ""), "names no run"),
    (lambda text: "\n".join(line for line in text.splitlines() if line.startswith("#")),
     "has no header"),
])
def test_garbled_records_fail(tmp_path, stand, edit, message):
    _, path = written_records(tmp_path, stand)
    path.write_text(edit(path.read_text()))
    with pytest.raises(SizingError, match=message):
        sizing.read_records(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        sizing.read_records(tmp_path / "sizing.csv")


@pytest.mark.parametrize("marks, message", [(0, "0 rows are marked chosen"),
                                            (2, "2 rows are marked chosen")])
def test_chosen_row_must_be_one(tmp_path, stand, marks, message):
    found = loop(tmp_path, Counts(16, 3, 3, 0))
    found.run()
    for record in found.records[1:1 + marks]:
        record.chosen = True
    path = tmp_path / "sizing.csv"
    path.write_text(sizing.records_text(found, "commit 0000000"))
    with pytest.raises(SizingError, match=message):
        sizing.chosen_row(sizing.read_records(path), "here")


def test_garbled_figure_fails():
    with pytest.raises(SizingError, match="is not a number"):
        sizing.number({"delay_tt_s": "fast"}, "delay_tt_s", "here")
    with pytest.raises(SizingError, match="not finite"):
        sizing.number({"delay_tt_s": "nan"}, "delay_tt_s", "here")


def test_sizes_toml_gets_the_sizing_and_keeps_its_ranges(tmp_path):
    cells = copied_cells(tmp_path)
    path = cells / CELL / "sizes.toml"
    before = tomllib.loads(path.read_text())
    chosen = dict(sizing.read_default(CELL, cells), lp=Decimal("0.25"), wp=Decimal("0.995"))
    sizing.write_sizes(path, chosen, ["Written by the loop."])
    after = tomllib.loads(path.read_text())
    assert after["range"] == before["range"]
    assert after["size"] == {name: float(value) for name, value in chosen.items()}
    assert "[size]\n# Written by the loop.\n" in path.read_text()

    # a second write replaces the first one's comment
    sizing.write_sizes(path, chosen, ["Again."])
    assert "Written by the loop." not in path.read_text()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[size]", "[sizes]"), "no \\[size\\] table"),
    (lambda text: re.sub(r"^lp_inv = .*\n", "", text, count=1, flags=re.M), "names"),
])
def test_garbled_sizes_toml_is_not_written(tmp_path, edit, message):
    cells = copied_cells(tmp_path)
    path = cells / CELL / "sizes.toml"
    path.write_text(edit(path.read_text()))
    before = path.read_text()
    with pytest.raises(SizingError, match=message):
        sizing.write_sizes(path, sizing.read_default(CELL, cells), ["run"])
    assert path.read_text() == before
