# ------------------------------------------------------------------------------
# test_compare.py : comparison with the kit tests
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from cotune import ROOT, compare
from cotune.compare import CompareError
from cotune.delay import DelayError, Edge
from cotune.rules import CELLS_PATH, load_cells, load_rules

CELLS = load_cells()
XNOR = "sky130_fd_sc_hd__xnor2_1"
NOR2B = "sky130_fd_sc_hd__nor2b_1"
PINS = 'kit_pins = { sky130_fd_sc_hd__nor2b_1 = { A = "B", B_N = "A" } }'
XNOR_STATES = {"A=0 B=0": 1.0, "A=0 B=1": 2.0, "A=1 B=0": 3.0, "A=1 B=1": 4.0}
NOR2B_STATES = {"A=0 B_N=0": 10.0, "A=0 B_N=1": 20.0, "A=1 B_N=0": 30.0, "A=1 B_N=1": 40.0}


def tables(xnor, nor2b):
    return {XNOR: {"tt": {"state": xnor}}, NOR2B: {"tt": {"state": nor2b}}}


def comparator(tmp_path, pins):
    text = CELLS_PATH.read_text()
    assert PINS in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(PINS, pins))
    return load_cells(path)["co12t_cmp1_1"]


def test_comparator_against_xnor2_and_nor2b_state_by_state():
    found = compare.kit_states(CELLS["co12t_cmp1_1"], (XNOR, NOR2B),
                               tables(XNOR_STATES, NOR2B_STATES), "tt")

    # nor2b_1 A is driven by B and B_N by A
    assert found == {"A=0 B=0": 11.0, "A=0 B=1": 32.0, "A=1 B=0": 23.0, "A=1 B=1": 44.0}


def test_kit_pins_follow_the_cell_table(tmp_path):
    cell = comparator(tmp_path, 'kit_pins = { sky130_fd_sc_hd__nor2b_1 = { B_N = "B" } }')
    found = compare.kit_states(cell, (XNOR, NOR2B), tables(XNOR_STATES, NOR2B_STATES), "tt")
    assert found == {"A=0 B=0": 11.0, "A=0 B=1": 22.0, "A=1 B=0": 33.0, "A=1 B=1": 44.0}
    assert compare.pairings([cell]) == (
        f"co12t_cmp1_1 is set against {XNOR} and {NOR2B} together, summed state by "
        "state, with the B_N pin of nor2b_1 on B.")


@pytest.mark.parametrize("pins, message", [
    ("", "no co12t input drives B_N"),
    ('kit_pins = { sky130_fd_sc_hd__nor2b_1 = { A = "B", C = "A" } }',
     "gives sky130_fd_sc_hd__nor2b_1 the pins C, which are not its inputs"),
])
def test_kit_pins_that_miss_the_kit_cell_fail(tmp_path, pins, message):
    cell = comparator(tmp_path, pins)
    with pytest.raises(CompareError, match=message):
        compare.kit_states(cell, (XNOR, NOR2B), tables(XNOR_STATES, NOR2B_STATES), "tt")


def test_missing_kit_state_fails():
    xnor = {"A=0 B=0": 1.0, "A=0 B=1": 2.0, "A=1 B=0": 3.0}
    with pytest.raises(CompareError, match="no state A=1 B=1"):
        compare.kit_states(CELLS["co12t_xnor2_1"], (XNOR,), tables(xnor, {}), "tt")


def test_kit_pin_without_a_driver_fails():
    with pytest.raises(CompareError, match="no co12t input drives B_N"):
        compare.kit_states(CELLS["co12t_xnor2_1"], (NOR2B,), tables({}, {}), "tt")


def test_sides_pick_worst_and_least_in_both_orders():
    assert compare.side({"A=0": 1.0, "A=1": 3.0}).worst == ("A=1", 3.0)
    assert compare.side({"A=0": 3.0, "A=1": 1.0}).worst == ("A=0", 3.0)
    assert compare.side({"A=0": 3.0, "A=1": 1.0}).least == ("A=1", 1.0)


@pytest.mark.parametrize("ours, theirs, expected", [
    (1.0, 4.0, 0.25), (4.0, 1.0, 4.0), (0.0, 0.0, None), (1.0, 0.0, float("inf"))])
def test_ratio(ours, theirs, expected):
    assert compare.ratio(ours, theirs) == expected


def test_areas_against_hand_figures():
    # 3 sites of 0.46 um by 4.08 um, and the kit's 1.38 um by 2.72 um
    assert compare.our_area("co12t_inv_1") == pytest.approx(1.38 * 4.08)
    assert compare.kit_area("sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72)


@pytest.mark.parametrize("text, message", [
    ("MACRO co12t_inv_1\n  CLASS CORE ;\nEND co12t_inv_1\n", "has no SIZE"),
    ("MACRO co12t_inv_1\n  SIZE 1.38 BY four ;\nEND co12t_inv_1\n", "not a number"),
])
def test_garbled_lef_fails(tmp_path, text, message):
    (tmp_path / "co12t_inv_1.lef").write_text(text)
    with pytest.raises(CompareError, match=message):
        compare.our_area("co12t_inv_1", tmp_path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(CompareError, match="file not found"):
        compare.our_area("co12t_inv_1", tmp_path)


# ------------------------------------------------------------------------------
# Delay and the sizing limits of co12t_inv_1
# ------------------------------------------------------------------------------

def edges(rise, fall):
    return {"rise": Edge(rise, 1e-12), "fall": Edge(fall, 1e-12)}


def test_slower_edge_in_both_orders():
    assert compare.slower(edges(80e-12, 50e-12)) == ("rise", 80e-12)
    assert compare.slower(edges(50e-12, 80e-12)) == ("fall", 80e-12)


# The kit side leaks 2.0 pW at tt and 6.0 pW at ss, and its slower edge is
# 100 ps at both corners.
KIT_EDGES = edges(100e-12, 60e-12)


def verdicts(leakage_tt=0.5e-12, leakage_ss=3e-12, delay_tt=(90e-12, 50e-12),
             delay_ss=(110e-12, 70e-12)):
    leakage = {"tt": (leakage_tt, 2e-12), "ss": (leakage_ss, 6e-12)}
    delays = {"tt": (edges(*delay_tt), KIT_EDGES), "ss": (edges(*delay_ss), KIT_EDGES)}
    return compare.judge(leakage, delays)


def test_every_limit_met_well_inside():
    found = verdicts()
    assert [(verdict.limit.figure, verdict.corner) for verdict in found] == [
        ("worst-state leakage", "tt"), ("worst-state leakage", "ss"),
        ("slower output edge", "tt"), ("slower output edge", "ss")]
    assert all(verdict.met for verdict in found)
    assert compare.misses(found) == []


@pytest.mark.parametrize("changes, figure", [
    ({"leakage_tt": 0.6602e-12}, "worst-state leakage at tt"),
    ({"leakage_ss": 6.001e-12}, "worst-state leakage at ss"),
    ({"delay_tt": (120.1e-12, 50e-12)}, "slower output edge at tt"),
    ({"delay_tt": (50e-12, 120.1e-12)}, "slower output edge at tt"),
    ({"delay_ss": (120.1e-12, 70e-12)}, "slower output edge at ss"),
    ({"delay_ss": (70e-12, 120.1e-12)}, "slower output edge at ss"),
])
def test_just_past_a_limit_fails(changes, figure):
    found = compare.misses(verdicts(**changes))
    assert len(found) == 1
    assert figure in found[0]


@pytest.mark.parametrize("changes", [
    {"leakage_tt": 0.6598e-12}, {"leakage_ss": 5.999e-12},
    {"delay_tt": (119.9e-12, 50e-12)}, {"delay_tt": (50e-12, 119.9e-12)},
    {"delay_ss": (119.9e-12, 70e-12)}, {"delay_ss": (70e-12, 119.9e-12)},
])
def test_just_inside_a_limit_passes(changes):
    assert compare.misses(verdicts(**changes)) == []


def test_limits_are_given_once():
    assert [(limit.figure, limit.corners, limit.ratio) for limit in compare.LIMITS] == [
        ("worst-state leakage", ("tt",), 0.33), ("worst-state leakage", ("ss",), 1.0),
        ("slower output edge", ("tt", "ss"), 1.2)]


@pytest.mark.parametrize("leakage, delays, message", [
    ({"tt": (1e-12, 2e-12)}, {}, "no leakage at ss"),
    ({"tt": (1e-12, 2e-12), "ss": (1e-12, 2e-12)}, {}, "no delay at tt"),
    ({"tt": (None, 2e-12), "ss": (1e-12, 2e-12)}, {}, "not a number"),
    ({"tt": (1e-12, 0.0), "ss": (1e-12, 2e-12)}, {}, "not a positive figure"),
])
def test_missing_or_garbled_figures_fail(leakage, delays, message):
    with pytest.raises(CompareError, match=message):
        compare.judge(leakage, delays)


def test_missing_delay_table_fails(tmp_path):
    (tmp_path / "co12t_inv_1.csv").write_text(
        "corner,edge,delay_s,transition_s\ntt,rise,8e-11,7e-11\ntt,fall,5e-11,3e-11\n")
    with pytest.raises(DelayError, match="sky130_fd_sc_hd__inv_1.csv: file not found"):
        compare.delay_tables(CELLS["co12t_inv_1"], tmp_path)


def test_garbled_delay_table_fails(tmp_path):
    for name in ("co12t_inv_1", "sky130_fd_sc_hd__inv_1"):
        (tmp_path / f"{name}.csv").write_text(
            "corner,edge,delay_s,transition_s\ntt,rise,8e-11,7e-11\ntt,fall,late,3e-11\n")
    with pytest.raises(DelayError, match="'late' is not a number"):
        compare.delay_tables(CELLS["co12t_inv_1"], tmp_path)


def test_delay_against_more_than_one_kit_cell_fails():
    with pytest.raises(CompareError, match="one kit cell, not 2"):
        compare.delay_tables(CELLS["co12t_cmp1_1"])


def test_miss_stops_the_document(monkeypatch, tmp_path, capsys):
    tables = compare.Tables([], [], [], [], ("deck.sp", 1e-10, 1e-10, 0.0), [],
                            verdicts(leakage_tt=0.6602e-12))
    monkeypatch.setattr(compare, "comparison", lambda: (tables, []))
    output = tmp_path / "comparison.rst"
    assert compare.main(["--output", str(output)]) == 1
    assert not output.exists()
    assert "worst-state leakage at tt is 0.3301 of the kit's" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

CORNERS = [SimpleNamespace(name="tt", vdd=1.8, temp=25.0)]


def rendered(record):
    tables = compare.Tables([], [], [], [], ("deck.sp", 1e-10, 1e-10, 0.0), [], [],
                            tuple(cell for cell in CELLS.values() if cell.central))
    return compare.document(tables, record, CORNERS)


def section(text, heading, following):
    return text.split(heading, 1)[1].split(following, 1)[0]


def test_method_names_the_pins_of_the_cell_table():
    text = rendered({"sources": "commit 0000000", "date": "2026-01-01",
                     "ngspice": "ngspice-45", "kit": "sky130A"})
    committed = (ROOT / "doc" / "comparison.rst").read_text()
    method = section(text, "1. Method", "2. Runs")
    assert method == section(committed, "1. Method", "2. Runs")
    assert "with the A pin of nor2b_1 on B and its B_N pin on A." in " ".join(method.split())


def test_run_record_names_the_kit_variable(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    record = compare.run_record()
    assert record["kit"] == "nokit"
    runs = section(rendered(record), "2. Runs", "3. Leakage")
    assert runs.count("| nokit libs.tech/combined ") == 2
    assert "sky130A" not in runs


# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

# The model is named per drawn finger, as the netlister names it, so a folded
# 0.80 um pull-down of two 0.40 um fingers is the special nfet.
@pytest.mark.parametrize("width, fingers, model", [
    (0.52, 1, "sky130_fd_pr__nfet_01v8"),
    (0.80, 2, "sky130_fd_pr__special_nfet_01v8"),
    (0.84, 2, "sky130_fd_pr__nfet_01v8"),
    (0.36, 1, "sky130_fd_pr__special_nfet_01v8"),
])
def test_device_table_names_the_model_per_finger(width, fingers, model):
    sizes = {"wn": width, "ln": 0.15, "nfn": fingers, "wp": 1.0, "lp": 0.18}
    pull_down, pull_up = compare.sizing_rows(sizes, load_rules())
    assert pull_down[1] == model and pull_down[4] == str(fingers)
    assert pull_up[1] == "sky130_fd_pr__pfet_01v8_hvt"
