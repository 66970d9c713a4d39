# ------------------------------------------------------------------------------
# test_evaluate.py : candidate evaluation tests
# ------------------------------------------------------------------------------

import csv
from pathlib import Path

import pytest

from cotune import ROOT, arcs, evaluate, spice
from cotune.arcs import Arc, Result
from cotune.evaluate import AtCorner, Candidate, EvaluateError, Outcome

TT = spice.Corner("tt", "tt", 1.8, 25.0)
SS = spice.Corner("ss", "ss", 1.6, 100.0)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_settings_from_the_command_line():
    assert evaluate.settings_of(["wn=0.5", "lp=0.2"]) == {"wn": "0.5", "lp": "0.2"}


@pytest.mark.parametrize("pairs, message", [
    (["wn"], "NAME=VALUE"),
    (["=0.5"], "NAME=VALUE"),
    (["wn="], "NAME=VALUE"),
    (["wn=0.5", "wn=0.6"], "given twice"),
])
def test_garbled_settings_fail(pairs, message):
    with pytest.raises(EvaluateError, match=message):
        evaluate.settings_of(pairs)


def test_committed_folder_is_refused(capsys):
    assert evaluate.main(["co12t_inv_1", "--folder", str(ROOT / "cells")]) == 1
    assert "must lie below build/" in capsys.readouterr().err


def test_failed_candidate_fails_the_command(tmp_path, capsys):
    code = evaluate.main(["co12t_inv_1", "--set", "wn=2.0", "--folder", str(tmp_path / "w")])
    assert code == 1
    assert "co12t_inv_1_c000: refused: co12t_inv_1: wn = 2.0" in capsys.readouterr().out
    rows = list(csv.DictReader(open(tmp_path / "w" / "figures.csv")))
    assert [row["status"] for row in rows] == ["refused"]


def test_reproduce_takes_no_sizes():
    with pytest.raises(SystemExit):
        evaluate.main(["co12t_inv_1", "--folder", "build/x", "--reproduce",
                       "--set", "wn=0.5"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def outcome(delay=100e-12, energy=10e-15, worst=1e-12, mean=0.5e-12, arc="A rise",
            capacitance=2e-15):
    found = Outcome("co12t_inv_1_c000", "co12t_inv_1", {"wn": 0.52}, 3)
    for corner in (TT, SS):
        found.corners[corner.name] = AtCorner(delay, arc, energy, capacitance, worst, "A=1",
                                              mean)
    return found


def test_figures_name_every_candidate(tmp_path):
    failed = Outcome("co12t_inv_1_c001", "co12t_inv_1", error="tt: no delay")
    evaluate.write_figures([outcome(), failed], [TT, SS], tmp_path / "figures.csv")
    rows = list(csv.DictReader(open(tmp_path / "figures.csv")))
    assert [row["candidate"] for row in rows] == ["co12t_inv_1_c000", "co12t_inv_1_c001"]
    assert rows[0]["status"] == "measured" and rows[0]["delay_ss_s"] == "1e-10"
    assert rows[1]["status"] == "failed" and rows[1]["delay_tt_s"] == ""
    assert rows[1]["error"] == "tt: no delay"


# ------------------------------------------------------------------------------
# Against the stored runs
# ------------------------------------------------------------------------------

def stored(tmp_path, worst=1e-12, delay=100e-12, energy=10e-15):
    leakage = tmp_path / "leakage"
    leakage.mkdir()
    with open(leakage / "co12t_inv_1.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "entry", "state", "leakage_W"])
        for corner in ("tt", "ss"):
            writer.writerow([corner, "state", "A=0", "0.1e-12"])
            writer.writerow([corner, "state", "A=1", f"{worst}"])
            writer.writerow([corner, "worst", "A=1", f"{worst}"])
            writer.writerow([corner, "least", "A=0", "0.1e-12"])
            writer.writerow([corner, "mean", "", "0.5e-12"])
    timed = tmp_path / "arcs"
    results = []
    for corner in ("tt", "ss"):
        arc = Arc("Y", "A", "rise", "none", "fall", delay, 50e-12, 1e-15, 2e-15)
        results.append(Result(corner, [arc], arc, energy, {"A": 2e-15}))
    arcs.write_table(results, timed / "co12t_inv_1.csv")
    return leakage, timed


def test_reproduced_figures_pass(tmp_path):
    leakage, timed = stored(tmp_path)
    arc = "A rise under none to Y fall"
    rows = evaluate.reproduce(outcome(arc=arc, delay=100.09e-12), [TT, SS], leakage, timed)
    assert max(entry[4] for entry in rows) < 0.001
    assert len(rows) == 10


FIGURES = {"delay": "worst-arc delay", "energy": "switching energy",
           "worst": "worst-state leakage", "mean": "mean leakage",
           "capacitance": "input capacitance"}


@pytest.mark.parametrize("change", [
    {"delay": 100.11e-12}, {"delay": 99.89e-12},
    {"energy": 10.011e-15}, {"energy": 9.989e-15},
    {"worst": 1.0011e-12}, {"worst": 0.9989e-12},
    {"mean": 0.50056e-12}, {"mean": 0.49944e-12},
    {"capacitance": 2.0022e-15}, {"capacitance": 1.9978e-15},
])
def test_figure_just_past_the_limit_fails(tmp_path, change):
    leakage, timed = stored(tmp_path)
    found = outcome(arc="A rise under none to Y fall", **change)
    [key] = change
    with pytest.raises(EvaluateError, match=f"tt: {FIGURES[key]} .* apart"):
        evaluate.reproduce(found, [TT, SS], leakage, timed)


def test_other_worst_arc_fails(tmp_path):
    leakage, timed = stored(tmp_path)
    with pytest.raises(EvaluateError, match="worst arc"):
        evaluate.reproduce(outcome(arc="A fall under none to Y rise"), [TT, SS],
                           leakage, timed)


def test_missing_stored_run_fails(tmp_path):
    with pytest.raises(EvaluateError, match="file not found"):
        evaluate.reproduce(outcome(), [TT, SS], tmp_path, tmp_path)


def test_failed_candidate_is_not_compared(tmp_path):
    leakage, timed = stored(tmp_path)
    with pytest.raises(EvaluateError, match="nothing to compare"):
        evaluate.reproduce(Outcome("c", "co12t_inv_1", error="boom"), [TT], leakage, timed)


# ------------------------------------------------------------------------------
# Benchmark folders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pool, corners, candidates, expected", [
    (8, 2, 9, 4),
    (9, 2, 9, 4),
    (7, 2, 9, 3),
    (8, 2, 3, 3),
    (2, 2, 9, 1),
    (1, 2, 9, 1),
])
def test_batch_count(pool, corners, candidates, expected):
    assert evaluate.batch_count(pool, corners, candidates) == expected


# ------------------------------------------------------------------------------
# Evaluations
# ------------------------------------------------------------------------------

# A size name that the cell does not have is a fault of the caller, not a
# sizing that the candidate check turns away, so it is a failure.
@pytest.mark.parametrize("cell, settings, message, status", [
    ("co12t_inv_1", {"wx": "0.5"}, "co12t_inv_1: 'wx' is not a size", "failed"),
    ("co12t_inv_1", {"wn": "0.523"}, "co12t_inv_1: wn = 0.523", "refused"),
    ("co12t_inv_1", {"wn": "2.0"}, "co12t_inv_1: wn = 2.0", "refused"),
    ("co12t_xor2_1", {"wp_inv": "0.42", "lp_inv": "0.5"}, "co12t_xor2_1: wp_inv = 0.42, "
     "lp_inv = 0.5", "refused"),
])
def test_refused_sizes_are_recorded_with_the_cell(tmp_path, cell, settings, message, status):
    outcomes, _ = evaluate.evaluate(cell, [Candidate(f"{cell}_c000", settings)],
                                    tmp_path / "w", [TT])
    assert not outcomes[0].measured
    assert outcomes[0].status == status
    assert outcomes[0].error.startswith(message)
    rows = list(csv.DictReader(open(tmp_path / "w" / "figures.csv")))
    assert rows[0]["status"] == status and rows[0]["error"].startswith(message)


def test_unwritten_extraction_is_a_failure(tmp_path):
    silent = Path(__file__).parent / "cases" / "candidate" / "silent_signoff"
    outcomes, _ = evaluate.evaluate("co12t_inv_1", [Candidate("co12t_inv_1_c000")],
                                    tmp_path / "w", [TT], signoff=str(silent))
    assert not outcomes[0].measured
    assert "co12t_inv_1_c000" in outcomes[0].error


def test_committed_tree_is_refused_before_anything_is_written(tmp_path):
    with pytest.raises(evaluate.CandidateError, match="below build/"):
        evaluate.evaluate("co12t_inv_1", [Candidate("co12t_inv_1_c000")], ROOT / "cells", [TT])
    assert not (ROOT / "cells" / "figures.csv").exists()


def built():
    """Every file under the project's build folder, with its time."""
    return {path: path.stat().st_mtime_ns for path in (ROOT / "build").rglob("*")
            if path.is_file()}


# The middle candidate drives 1 nF, so its output never crosses 50 % in the
# window and the shared session stops. Each is then run alone, with no longer
# window, which the tests of growing windows cover.
def test_batch_with_an_unmeasurable_middle_candidate(tmp_path, monkeypatch):
    monkeypatch.setattr(evaluate, "WINDOW_DOUBLINGS", 0)
    batch = [Candidate("co12t_inv_1_c000"), Candidate("co12t_inv_1_c001", load=1e-9),
             Candidate("co12t_inv_1_c002", {"wn": "0.6"})]
    before = built()
    outcomes, _ = evaluate.evaluate("co12t_inv_1", batch, tmp_path / "w", [TT], count=2)
    assert built() == before
    first, middle, last = outcomes
    assert first.measured and last.measured, (first.error, last.error)
    assert not middle.measured
    assert "co12t_inv_1_c001" in middle.error and "delay" in middle.error
    assert last.corners["tt"].delay != first.corners["tt"].delay

    # the shared session, then one each
    runs = sorted(path.name for path in (tmp_path / "w" / "runs").iterdir())
    assert runs == ["tt", "tt-co12t_inv_1_c000-w0", "tt-co12t_inv_1_c001-w0",
                    "tt-co12t_inv_1_c002-w0"]
    rows = list(csv.DictReader(open(tmp_path / "w" / "figures.csv")))
    assert [row["status"] for row in rows] == ["measured", "failed", "measured"]
    assert rows[0]["delay_tt_s"] and not rows[1]["delay_tt_s"]


# ------------------------------------------------------------------------------
# Windows that grow
# ------------------------------------------------------------------------------

class FakeSessions:
    """Sessions whose members settle from a given window, without ngspice.

    settles holds the half period in ns from which each member settles, or
    None for one that never does.
    """

    def __init__(self, settles, stopping=()):
        self.settles = settles
        self.stopping = stopping
        self.runs = []

    def job(self, members, corner, name, timing=arcs.TIMING):
        job = spice.Job(name, "", [], {"m0_0": f"{members[0].outcome.name}.A.none.c2.rise."
                                                f"delay.Y"})
        job.members = members
        return job

    def run_each(self, jobs, runs, count=None):
        self.runs += [job.name for job in jobs]
        return [spice.SpiceError("deck.sp: ngspice said: Error: measure m0_0 failed")
                if any(member.outcome.name in self.stopping for member in job.members)
                else "figures" for job in jobs]

    def figures(self, member, corner, outcome, timing=arcs.TIMING):
        start = self.settles[member.outcome.name]
        if start is None or timing.half_period < start * 1e-9:
            raise evaluate.Unsettled(f"{member.outcome.name}: delay lies outside its "
                                     f"half window")
        return AtCorner(1e-10, "A rise", 1e-14, 1e-15, 1e-12, "A=0", 1e-12,
                        timing.half_period)


def fake_measure(monkeypatch, settles, stopping=()):
    fake = FakeSessions(settles, stopping)
    monkeypatch.setattr(evaluate, "session_job", fake.job)
    monkeypatch.setattr(evaluate, "corner_figures", fake.figures)
    monkeypatch.setattr(evaluate.spice, "run_each", fake.run_each)
    monkeypatch.setattr(evaluate.arcs, "explain", lambda error, vectors: str(error))
    members = [evaluate.Member(Outcome(name, "co12t_xor2_1"), None, None) for name in settles]
    evaluate.measure(members, [TT], Path("runs"))
    return {member.outcome.name: member.outcome for member in members}, fake.runs


def test_window_doubles_until_the_edge_settles(monkeypatch):
    found, runs = fake_measure(monkeypatch, {"c0": 2, "c1": 8})
    assert found["c0"].corners["tt"].window == pytest.approx(2e-9, rel=1e-12, abs=0)
    assert found["c1"].corners["tt"].window == pytest.approx(8e-9, rel=1e-12, abs=0)
    assert runs == ["tt", "tt-c1-w1", "tt-c1-w2"]


def test_window_stops_growing_at_its_count(monkeypatch):
    found, runs = fake_measure(monkeypatch, {"c0": None})
    assert not found["c0"].measured
    longest = arcs.TIMING.half_period * 2 ** evaluate.WINDOW_DOUBLINGS
    assert f"window {longest * 1e9:g} ns, the longest" in found["c0"].error
    assert runs == ["tt"] + [f"tt-c0-w{number}"
                             for number in range(1, evaluate.WINDOW_DOUBLINGS + 1)]


# A measure of a delay that fails alone is an edge that left the window, so
# the window grows. In a shared session the member is first run alone as it was.
def test_failed_delay_measure_grows_the_window(monkeypatch):
    found, runs = fake_measure(monkeypatch, {"c0": 2, "c1": 2}, stopping=("c1",))
    assert found["c0"].measured and not found["c1"].measured
    assert runs[:3] == ["tt", "tt-c0-w0", "tt-c1-w0"]
    assert runs[3:] == [f"tt-c1-w{number}"
                        for number in range(1, evaluate.WINDOW_DOUBLINGS + 1)]


def test_unsettled_measure_names_only_edges():
    vectors = {"m0_1": "x.A.none.c2.rise.delay.Y", "m0_2": "x.A.none.c2.rise.charge.pin",
               "m0_3": "x.A.none.c2.rise.transition.Y"}
    assert arcs.unsettled_measure("measure m0_1 failed", vectors)
    assert arcs.unsettled_measure("measure m0_3 failed", vectors)
    assert not arcs.unsettled_measure("measure m0_2 failed", vectors)
    assert not arcs.unsettled_measure("measure m9_9 failed", vectors)
    assert not arcs.unsettled_measure("Fatal: Dsub = -0.13 is negative", vectors)


# co12t_xor2_1 with pull-ups of 0.55/0.995 um switches in about 2.3 ns at tt,
# past the half of the first window, and is measured in a window of 8 ns.
def test_slow_candidate_is_measured_in_a_longer_window(tmp_path):
    slow = Candidate("co12t_xor2_1_c000", {"lp": "0.995", "wp": "0.55"})
    outcomes, _ = evaluate.evaluate("co12t_xor2_1", [slow], tmp_path / "w", [TT])
    found = outcomes[0]
    assert found.measured, found.error
    assert found.corners["tt"].delay > arcs.TIMING.half_period / 2
    assert found.corners["tt"].window > arcs.TIMING.half_period
    rows = list(csv.DictReader(open(tmp_path / "w" / "figures.csv")))
    assert float(rows[0]["window_tt_s"]) == pytest.approx(found.corners["tt"].window,
                                                          rel=1e-5, abs=0)


# ------------------------------------------------------------------------------
# Benchmark sizings
# ------------------------------------------------------------------------------

def test_every_variation_passes_the_candidate_check():
    found = evaluate.variations(evaluate.BENCH_CELL)
    assert len(found) == evaluate.BENCH_VARIATIONS
    assert found == evaluate.variations(evaluate.BENCH_CELL)
    for settings in found:
        evaluate.candidate.candidate_sizes(evaluate.BENCH_CELL, settings)


# With the bench's seed a variation first draws a pull-down of 0.415 um,
# which is refused, so one draw is not enough.
def test_a_refused_draw_is_drawn_again():
    with pytest.raises(EvaluateError, match=r"variation \d+ was refused in each of 1 draw, "
                                            "last: .*sizing:narrow_pull_down"):
        evaluate.variations(evaluate.BENCH_CELL, draws=1)
    assert len(evaluate.variations(evaluate.BENCH_CELL, draws=2)) == evaluate.BENCH_VARIATIONS


@pytest.mark.parametrize("refusals, passes", [(2, True), (3, False)])
def test_draws_are_bounded(monkeypatch, refusals, passes):
    calls = []

    def refusing(cell, settings):
        calls.append(settings)
        if len(calls) <= refusals:
            raise evaluate.CandidateError(f"{cell}: refused {len(calls)}")
        return settings

    monkeypatch.setattr(evaluate.candidate, "candidate_sizes", refusing)
    if passes:
        found = evaluate.variations("co12t_xor2_1", count=1, draws=3)
        assert found == [calls[-1]] and len(calls) == 3
        return
    with pytest.raises(EvaluateError, match="variation 1 was refused in each of 3 draws, "
                                            "last: co12t_xor2_1: refused 3"):
        evaluate.variations("co12t_xor2_1", count=1, draws=3)


@pytest.mark.parametrize("draws", [0, -1, 2.0, True, None])
def test_garbled_draw_count_fails(draws):
    with pytest.raises(EvaluateError, match="is not a count from 1"):
        evaluate.variations("co12t_xor2_1", draws=draws)


def test_variations_of_a_cell_without_ranges_fail():
    with pytest.raises(evaluate.CandidateError, match="has no \\[range\\] table"):
        evaluate.variations("co12t_conb_1")
