# ------------------------------------------------------------------------------
# test_compare.py : comparison with the kit tests
# ------------------------------------------------------------------------------

from dataclasses import replace
from types import SimpleNamespace

import pytest

from cotune import ROOT, arcs, compare, logic
from cotune.arcs import Arc, Result
from cotune.compare import CompareError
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
    assert compare.side({"A=0": 1.0, "A=1": 3.0}).least == ("A=0", 1.0)


@pytest.mark.parametrize("ours, theirs, expected", [
    (1.0, 4.0, 0.25), (4.0, 1.0, 4.0), (0.0, 0.0, None), (1.0, 0.0, float("inf"))])
def test_ratio(ours, theirs, expected):
    assert compare.ratio(ours, theirs) == expected


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

SITE = "SITE co12t\n  CLASS CORE ;\n  SIZE 0.460 BY 4.080 ;\nEND co12t\n"


def test_areas_against_hand_figures():
    # 3 sites of 0.46 um by 4.08 um, and the kit's 3 sites of 0.46 um by 2.72 um
    ours = compare.our_footprint("co12t_inv_1")
    assert ours.area == pytest.approx(1.38 * 4.08)
    assert (ours.sites, ours.site, ours.site_width) == (3, "co12t", 0.46)
    theirs = compare.kit_footprint("sky130_fd_sc_hd__inv_1")
    assert theirs.area == pytest.approx(1.38 * 2.72)
    assert (theirs.sites, theirs.site, theirs.site_width) == (3, "unithd", 0.46)


def test_comparator_area_counts_both_kit_cells():
    row = compare.area_row(CELLS["co12t_cmp1_1"],
                           compare.Footprint(5.52, 4.08, 12, "co12t", 0.46),
                           [compare.Footprint(3.22, 2.72, 7, "unithd", 0.46),
                            compare.Footprint(2.30, 2.72, 5, "unithd", 0.46)])
    assert row == ["co12t_cmp1_1", "xnor2_1 + nor2b_1", "22.522", "12", "15.014", "12",
                   "1.50", "1.00", "L1"]


@pytest.mark.parametrize("text, message", [
    ("MACRO co12t_inv_1\n  SITE co12t ;\nEND co12t_inv_1\n", "has no SIZE"),
    ("MACRO co12t_inv_1\n  SIZE 1.38 BY four ;\n  SITE co12t ;\nEND co12t_inv_1\n",
     "not a number"),
    ("MACRO co12t_inv_1\n  SIZE 1.38 BY 4.08 ;\nEND co12t_inv_1\n", "names no SITE"),
    ("MACRO co12t_inv_1\n  SIZE 1.38 BY 4.08 ;\n  SITE unithd ;\nEND co12t_inv_1\n",
     "no SITE unithd"),
    ("MACRO co12t_inv_1\n  SIZE 1.40 BY 4.08 ;\n  SITE co12t ;\nEND co12t_inv_1\n",
     "not a whole number of co12t sites"),
    ("MACRO co12t_inv_2\n  SIZE 1.38 BY 4.08 ;\n  SITE co12t ;\nEND co12t_inv_2\n",
     "no MACRO co12t_inv_1"),
])
def test_garbled_lef_fails(tmp_path, text, message):
    (tmp_path / "co12t_site.lef").write_text(SITE)
    (tmp_path / "co12t_inv_1.lef").write_text(text)
    with pytest.raises(CompareError, match=message):
        compare.our_footprint("co12t_inv_1", tmp_path)


@pytest.mark.parametrize("missing", ["co12t_inv_1.lef", "co12t_site.lef"])
def test_missing_lef_fails(tmp_path, missing):
    (tmp_path / "co12t_site.lef").write_text(SITE)
    (tmp_path / "co12t_inv_1.lef").write_text(
        "MACRO co12t_inv_1\n  SIZE 1.38 BY 4.08 ;\n  SITE co12t ;\nEND co12t_inv_1\n")
    (tmp_path / missing).unlink()
    with pytest.raises(CompareError, match=f"{missing}: file not found"):
        compare.our_footprint("co12t_inv_1", tmp_path)


# ------------------------------------------------------------------------------
# Sizing limits of co12t_inv_1
# ------------------------------------------------------------------------------

# The kit side leaks 2.0 pW at tt and 6.0 pW at ss, and its worst arc is 100 ps
# at both corners.

def verdicts(leakage_tt=0.5e-12, leakage_ss=3e-12, delay_tt=90e-12, delay_ss=110e-12):
    leakage = {"tt": (leakage_tt, 2e-12), "ss": (leakage_ss, 6e-12)}
    delays = {"tt": (delay_tt, 100e-12), "ss": (delay_ss, 100e-12)}
    return compare.judge(leakage, delays)


def test_every_limit_met_well_inside():
    found = verdicts()
    assert [(verdict.limit.figure, verdict.corner) for verdict in found] == [
        ("worst-state leakage", "tt"), ("worst-state leakage", "ss"),
        ("worst-arc delay", "tt"), ("worst-arc delay", "ss")]
    assert all(verdict.met for verdict in found)
    assert compare.misses(found) == []


@pytest.mark.parametrize("changes, figure", [
    ({"leakage_tt": 0.6602e-12}, "worst-state leakage at tt"),
    ({"leakage_ss": 6.001e-12}, "worst-state leakage at ss"),
    ({"delay_tt": 120.1e-12}, "worst-arc delay at tt"),
    ({"delay_ss": 120.1e-12}, "worst-arc delay at ss"),
])
def test_just_past_a_limit_fails(changes, figure):
    found = compare.misses(verdicts(**changes))
    assert len(found) == 1
    assert figure in found[0]


@pytest.mark.parametrize("changes", [
    {"leakage_tt": 0.6598e-12}, {"leakage_ss": 5.999e-12},
    {"delay_tt": 119.9e-12}, {"delay_ss": 119.9e-12},
])
def test_just_inside_a_limit_passes(changes):
    assert compare.misses(verdicts(**changes)) == []


def test_limits_are_given_once():
    assert [(limit.figure, limit.corners, limit.ratio) for limit in compare.LIMITS] == [
        ("worst-state leakage", ("tt",), 0.33), ("worst-state leakage", ("ss",), 1.0),
        ("worst-arc delay", ("tt", "ss"), 1.2)]


@pytest.mark.parametrize("leakage, delays, message", [
    ({"tt": (1e-12, 2e-12)}, {}, "no leakage at ss"),
    ({"tt": (1e-12, 2e-12), "ss": (1e-12, 2e-12)}, {}, "no delay at tt"),
    ({"tt": (None, 2e-12), "ss": (1e-12, 2e-12)}, {}, "not a number"),
    ({"tt": (1e-12, 0.0), "ss": (1e-12, 2e-12)}, {}, "not a positive figure"),
])
def test_missing_or_garbled_figures_fail(leakage, delays, message):
    with pytest.raises(CompareError, match=message):
        compare.judge(leakage, delays)


def test_miss_stops_the_document(monkeypatch, tmp_path, capsys):
    tables = compare.Tables([], [], [], [], [], [], [], {}, [],
                            verdicts(leakage_tt=0.6602e-12))
    monkeypatch.setattr(compare, "comparison", lambda: (tables, []))
    output = tmp_path / "comparison.rst"
    assert compare.main(["--output", str(output)]) == 1
    assert not output.exists()
    assert "worst-state leakage at tt is 0.3301 of the kit's" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Arc tables
# ------------------------------------------------------------------------------

# Made-up tables whose figures all differ, so that a swapped pairing, a lost
# kit pin or a sum taken over the wrong cells gives other figures.

def arc(output, pin, edge, side, delay):
    return Arc(output, pin, edge, side, "rise", delay, delay / 2, 1e-14, 1e-15)


def result(corner, arcs_, energy, capacitance):
    worst = max(arcs_, key=lambda item: item.delay)
    return Result(corner, arcs_, worst, energy, capacitance)


PICO, FEMTO = 1e-12, 1e-15
MADE_UP = {
    "co12t_cmp1_1": ([arc("EQ", "A", "rise", "B=1", 300 * PICO),
                      arc("EQ", "B", "fall", "A=0", 250 * PICO),
                      arc("GT", "A", "rise", "B=0", 200 * PICO),
                      arc("GT", "B", "fall", "A=1", 220 * PICO)],
                     40 * FEMTO, {"A": 6 * FEMTO, "B": 7 * FEMTO}),
    XNOR: ([arc("Y", "A", "fall", "B=0", 180 * PICO),
            arc("Y", "B", "rise", "A=1", 170 * PICO)],
           20 * FEMTO, {"A": 4 * FEMTO, "B": 3 * FEMTO}),
    NOR2B: ([arc("Y", "B_N", "rise", "A=0", 160 * PICO),
             arc("Y", "A", "rise", "B_N=1", 150 * PICO)],
            15 * FEMTO, {"A": 2.5 * FEMTO, "B_N": 2 * FEMTO}),
}


def made_up(folder, names=tuple(MADE_UP), corners=("tt", "ss"), scale=1.0):
    for name in names:
        arcs_, energy, capacitance = MADE_UP[name]
        scaled = [replace(item, delay=item.delay * scale) for item in arcs_]
        arcs.write_table([result(corner, scaled, energy * scale,
                                 {pin: value * scale for pin, value in capacitance.items()})
                          for corner in corners], folder / f"{name}.csv")
    return folder


def comparator_figures(folder, corner="tt"):
    names = ("co12t_cmp1_1", XNOR, NOR2B)
    return compare.figures(CELLS["co12t_cmp1_1"], compare.arc_results(names, folder), corner)


def test_comparator_outputs_pair_with_the_kit_cell_of_their_function():
    assert compare.output_pairs(CELLS["co12t_cmp1_1"]) == [
        ("EQ", XNOR, "Y"), ("GT", NOR2B, "Y")]


def test_comparator_against_xnor2_and_nor2b_on_arc_tables(tmp_path):
    found = comparator_figures(made_up(tmp_path))
    delays = [(output, name, mine.delay, mine.pin, mine.side, kit.delay, kit.pin, kit.side)
              for output, name, _, mine, kit in found.delays]
    assert delays == [("EQ", XNOR, 300 * PICO, "A", "B=1", 180 * PICO, "A", "B=0"),
                      ("GT", NOR2B, 220 * PICO, "B", "A=1", 160 * PICO, "B_N", "A=0")]
    assert [value / FEMTO for value in found.energy] == pytest.approx([40, 35])

    # A drives xnor2_1 A and nor2b_1 B_N (4 + 2 fF), B drives xnor2_1 B and
    # nor2b_1 A (3 + 2.5 fF).
    pin, mine, kit_pin, kit, pins = found.capacitance
    assert (pin, kit_pin, pins) == ("B", "A", ("xnor2_1 A", "nor2b_1 B_N"))
    assert (mine / FEMTO, kit / FEMTO) == pytest.approx((7, 6))


def test_comparator_rows(tmp_path):
    cell = CELLS["co12t_cmp1_1"]
    found = comparator_figures(made_up(tmp_path))
    assert compare.delay_rows(cell, "tt", found) == [
        ["co12t_cmp1_1", "tt", "EQ / xnor2_1 Y", "300.00", "A rise under B=1", "180.00",
         "A fall under B=0", "1.67", "A1"],
        ["co12t_cmp1_1", "tt", "GT / nor2b_1 Y", "220.00", "B fall under A=1", "160.00",
         "B_N rise under A=0", "1.38", "A1"]]
    assert compare.energy_row(cell, "tt", found) == [
        "co12t_cmp1_1", "tt", "xnor2_1 + nor2b_1", "40.000", "35.000", "1.14", "A1"]
    assert compare.capacitance_row(cell, "tt", found) == [
        "co12t_cmp1_1", "tt", "7.000", "B", "6.000", "A (xnor2_1 A + nor2b_1 B_N)",
        "1.17", "A1"]


# The kit side is scaled by 4 and by 1/4, so each ratio is taken both ways.
@pytest.mark.parametrize("scale, delay, energy, capacitance", [
    (4.0, "0.42", "0.29", "0.29"), (0.25, "6.67", "4.57", "4.67")])
def test_ratios_in_both_orders_of_size(tmp_path, scale, delay, energy, capacitance):
    made_up(tmp_path, ("co12t_cmp1_1",))
    made_up(tmp_path, (XNOR, NOR2B), scale=scale)
    cell = CELLS["co12t_cmp1_1"]
    found = comparator_figures(tmp_path)
    assert compare.delay_rows(cell, "tt", found)[0][7] == delay
    assert compare.energy_row(cell, "tt", found)[5] == energy
    assert compare.capacitance_row(cell, "tt", found)[6] == capacitance


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_and_largest_pin_in_both_orders(order):
    items = [arc("Y", "A", "rise", "B=0", 100 * PICO), arc("Y", "B", "rise", "A=0", 90 * PICO),
             arc("Z", "A", "fall", "B=1", 300 * PICO)][::order]
    assert compare.worst_arc(result("tt", items, 1e-14, {}), "Y", "cell").pin == "A"
    values = dict(list({"A": 1.0, "B": 3.0}.items())[::order])
    assert compare.largest(values) == "B"


def test_missing_arc_table_names_the_cell(tmp_path):
    made_up(tmp_path, ("co12t_cmp1_1", XNOR))
    with pytest.raises(CompareError, match=f"^{NOR2B}: .*file not found"):
        comparator_figures(tmp_path)


def test_missing_corner_names_the_cell(tmp_path):
    made_up(tmp_path, ("co12t_cmp1_1", NOR2B))
    made_up(tmp_path, (XNOR,), corners=("tt",))
    with pytest.raises(CompareError, match=f"^{XNOR}: no ss rows in its arc table"):
        comparator_figures(tmp_path, "ss")


@pytest.mark.parametrize("field, message", [
    (7, "delay 'late' is not a number"), (9, "energy 'late' is not a number")])
def test_garbled_arc_table_names_the_cell(tmp_path, field, message):
    made_up(tmp_path)
    path = tmp_path / f"{XNOR}.csv"
    lines = path.read_text().splitlines(True)
    fields = lines[1].split(",")
    fields[field] = "late"
    lines[1] = ",".join(fields)
    path.write_text("".join(lines))
    with pytest.raises(CompareError, match=f"^{XNOR}: .*{message}"):
        comparator_figures(tmp_path)


def test_missing_pin_capacitance_names_the_cell(tmp_path):
    made_up(tmp_path)
    path = tmp_path / f"{NOR2B}.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if ",capacitance,,B_N," not in line))
    with pytest.raises(CompareError, match=f"^{NOR2B} tt: no capacitance of B_N"):
        comparator_figures(tmp_path)


def test_output_without_a_kit_function_fails():
    functions = {"co12t_cmp1_1": compare.cell_functions("co12t_cmp1_1"),
                 XNOR: compare.cell_functions(XNOR),
                 NOR2B: {"Y": logic.parse("A | B_N")}}
    with pytest.raises(CompareError, match="0 outputs have the function of "
                                           f"{NOR2B} Y"):
        compare.output_pairs(CELLS["co12t_cmp1_1"], functions.get)


# ------------------------------------------------------------------------------
# Checks of the arc run
# ------------------------------------------------------------------------------

def second_record(folder, changes=None, drop=None):
    """A second-deck record of the made-up inverter and XOR tables."""
    results = {}
    rows = []
    for cell, name in (("co12t_inv_1", XNOR), ("co12t_xor2_1", NOR2B)):
        arcs_, energy, capacitance = MADE_UP[name]
        results[cell] = {"tt": result("tt", arcs_, energy, capacitance)}
        worst = results[cell]["tt"].worst
        for figure in ("delay", "transition"):
            value = getattr(worst, figure)
            row = [f"{cell}_tt.sp", cell, "tt", worst.name, figure, f"{value:.6g}",
                   f"{value:.6g}", "0"]
            if (cell, figure) == drop:
                continue
            if changes and (cell, figure) in changes:
                row = changes[(cell, figure)](row)
            rows.append(row)
    path = folder / "second.csv"
    arcs.write_rows(path, compare.SECOND_HEADER, rows)
    return path, results


def second(value):
    return lambda row: row[:6] + [f"{value:.6g}", "0"]


def test_second_record_rows(tmp_path):
    path, results = second_record(tmp_path)
    found = compare.read_second(path, results)
    assert [(item.cell, item.figure, item.bench) for item in found] == [
        ("co12t_inv_1", "delay", 180 * PICO), ("co12t_inv_1", "transition", 90 * PICO),
        ("co12t_xor2_1", "delay", 160 * PICO), ("co12t_xor2_1", "transition", 80 * PICO)]


# The bench figure of co12t_inv_1 is 180 ps, so 1 % is 1.8 ps either way of a
# second figure of 180 ps.
@pytest.mark.parametrize("value, passes", [
    (180 / 1.0101 * PICO, False), (180 / 0.9899 * PICO, False),
    (180 / 1.0099 * PICO, True), (180 / 0.9901 * PICO, True)])
def test_second_deck_limit(tmp_path, value, passes):
    path, results = second_record(tmp_path, {("co12t_inv_1", "delay"): second(value)})
    if passes:
        compare.read_second(path, results)
    else:
        with pytest.raises(CompareError, match=r"co12t_inv_1 delay .* apart \(limit 1 %\)"):
            compare.read_second(path, results)


@pytest.mark.parametrize("changes, drop, message", [
    (None, ("co12t_xor2_1", "transition"), "no row for co12t_xor2_1 transition"),
    ({("co12t_inv_1", "delay"): lambda row: row[:5] + ["1.7e-10"] + row[6:]}, None,
     "not the worst arc of its arc table"),
    ({("co12t_inv_1", "delay"): lambda row: row[:3] + ["A rise under none to Y fall"]
      + row[4:]}, None, "not the worst arc of its arc table"),
    ({("co12t_inv_1", "delay"): lambda row: row[:6] + ["late", "0"]}, None,
     "second_s 'late' is not a number"),
    ({("co12t_inv_1", "delay"): lambda row: row[:6] + ["1e-10", "nan"]}, None,
     "difference is nan"),
    ({("co12t_inv_1", "delay"): lambda row: row[:6] + ["0", "0"]}, None,
     "not a positive figure"),
    ({("co12t_inv_1", "delay"): lambda row: row[:2] + ["ss"] + row[3:]}, None,
     "co12t_inv_1 ss delay is not a second-deck figure"),
    ({("co12t_inv_1", "delay"): lambda row: row[:7]}, None, "7 fields, expected 8"),
])
def test_garbled_second_record_fails(tmp_path, changes, drop, message):
    path, results = second_record(tmp_path, changes, drop)
    with pytest.raises(CompareError, match=message):
        compare.read_second(path, results)


def test_missing_second_record_fails(tmp_path):
    with pytest.raises(CompareError, match=r"second.csv: file not found, so the second "
                                           r"decks have not run"):
        compare.read_second(tmp_path / "second.csv", {})


def load_record(folder, rows):
    path = folder / "load.csv"
    arcs.write_rows(path, compare.LOAD_HEADER, rows)
    return path


# C V^2 of 100 fF is 324 fJ at 1.8 V and 256 fJ at 1.6 V.
@pytest.mark.parametrize("grown, passes", [
    (324 * 1.0301, False), (324 * 0.9699, False), (324 * 1.0299, True), (324 * 0.9701, True)])
def test_load_check_limit(tmp_path, grown, passes):
    path = load_record(tmp_path, [["co12t_inv_1", "tt", f"{grown * FEMTO:.6g}", "3.24e-13", "0"],
                                  ["co12t_inv_1", "ss", "2.56e-13", "2.56e-13", "0"]])
    if passes:
        found = compare.read_loads(path, ["tt", "ss"])
        assert [item.corner for item in found] == ["tt", "ss"]
    else:
        with pytest.raises(CompareError, match=r"apart \(limit 3 %\)"):
            compare.read_loads(path, ["tt", "ss"])


@pytest.mark.parametrize("rows, message", [
    ([["co12t_inv_1", "tt", "3.24e-13", "3.24e-13", "0"]], "no row for ss"),
    ([["co12t_inv_1", "tt", "3.24e-13", "3.24e-13", "0"]] * 2, "tt is given twice"),
    ([["co12t_xor2_1", "tt", "3.24e-13", "3.24e-13", "0"]], "not a load-check row"),
    ([["co12t_inv_1", "tt", "many", "3.24e-13", "0"]], "grown_J 'many' is not a number"),
    ([["co12t_inv_1", "tt", "3.24e-13", "0", "0"]], "expected_J is not a positive figure"),
])
def test_garbled_load_record_fails(tmp_path, rows, message):
    with pytest.raises(CompareError, match=message):
        compare.read_loads(load_record(tmp_path, rows), ["tt", "ss"])


def test_missing_load_record_fails(tmp_path):
    with pytest.raises(CompareError, match="load.csv: file not found"):
        compare.read_loads(tmp_path / "load.csv", ["tt"])


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

CORNERS = [SimpleNamespace(name="tt", vdd=1.8, temp=25.0)]


def rendered(record):
    tables = compare.Tables([], [], [], [], [], [], [], {"co12t": 0.46}, [], [],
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


def test_bench_table_takes_the_arc_constants():
    text = rendered({"sources": "commit 0000000", "date": "2026-01-01",
                     "ngspice": "ngspice-45", "kit": "sky130A"})
    runs = section(text, "2. Runs", "3. Leakage")
    assert "| ngspice defaults, maximum step 5 ps (0.5 ps in the load check) |" in runs
    assert "| held states | solved as in L1" in runs
    bench = " ".join(section(text, "5. Arc bench", "6. Delay").split())
    for phrase in ("50 ps from 20 % to 80 % (83.33 ps rail to rail), within 1 %",
                   "5 fF on every output", "input 50 % to output 50 %",
                   "cycle 2 of 3 from the DC state, cycle 3 within 1 %",
                   "co12t_inv_1 and of co12t_xor2_1 at tt", "within 1 % in delay",
                   "load 100 fF larger", "within 3 %"):
        assert phrase in bench
    energy = " ".join(section(text, "7. Switching energy", "8. Input").split())
    assert "co12t_cmp1_1 is the mean of xnor2_1 plus the mean of nor2b_1" in energy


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
