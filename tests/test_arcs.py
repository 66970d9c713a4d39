# ------------------------------------------------------------------------------
# test_arcs.py : arc bench, selection and check tests
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from faultcopy import patched_copy, run_python

from cotune import arcs, kitcells, leakage, logic
from cotune.arcs import Arc, ArcError, Result
from cotune.rules import load_cells
from cotune.spice import Corner

CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.8, 25.0)
SS = Corner("ss", "ss", 1.6, 100.0)


def arc_list(name):
    cell = load_cells()[name]
    return {(stimulus.pin, stimulus.side_label, stimulus.outputs)
            for stimulus in arcs.stimuli(cell.inputs, logic.functions(cell.function))}


# ------------------------------------------------------------------------------
# Arcs of each function
# ------------------------------------------------------------------------------

# Every sensitising side state, written out from each function, with the
# output's sense (True where it follows the input).

def test_inverter_arcs():
    assert arc_list("co12t_inv_1") == {("A", "none", (("Y", False),))}


def test_xor_arcs():
    assert arc_list("co12t_xor2_1") == {
        ("A", "B=0", (("X", True),)), ("A", "B=1", (("X", False),)),
        ("B", "A=0", (("X", True),)), ("B", "A=1", (("X", False),))}


def test_xnor_arcs():
    assert arc_list("co12t_xnor2_1") == {
        ("A", "B=0", (("Y", False),)), ("A", "B=1", (("Y", True),)),
        ("B", "A=0", (("Y", False),)), ("B", "A=1", (("Y", True),))}


# GT = A & !B holds with A under B=1 and with B under A=0.
def test_comparator_arcs():
    assert arc_list("co12t_cmp1_1") == {
        ("A", "B=0", (("GT", True), ("EQ", False))),
        ("A", "B=1", (("EQ", True),)),
        ("B", "A=0", (("EQ", False),)),
        ("B", "A=1", (("GT", False), ("EQ", True)))}


def test_three_input_xor_toggles_under_every_side_state():
    found = arc_list("co12t_xor3_1")
    assert len(found) == 12
    assert ("C", "A=1 B=1", (("X", True),)) in found


def test_ties_have_no_arcs():
    assert arc_list("co12t_conb_1") == set()


def test_kit_comparator_half_reads_its_liberty_function():
    functions = {output: logic.parse(text) for output, text in
                 kitcells.kit_functions("sky130_fd_sc_hd__nor2b_1").items()}
    found = {(stimulus.pin, stimulus.side_label, stimulus.outputs)
             for stimulus in arcs.stimuli(("A", "B_N"), functions)}
    assert found == {("A", "B_N=1", (("Y", False),)), ("B_N", "A=0", (("Y", True),))}


def test_missing_kit_cell_fails():
    with pytest.raises(kitcells.KitError, match="no cell"):
        kitcells.kit_functions("sky130_fd_sc_hd__nokit_1")


# ------------------------------------------------------------------------------
# Bench and deck
# ------------------------------------------------------------------------------

def inverter(load=arcs.LOAD, tag=None):
    return arcs.bench("co12t_inv_1", CASES / "leakage", load=load, tag=tag)


def test_bench_from_an_extraction():
    item = inverter()
    assert (item.inputs, [output for output, _ in item.functions]) == (("A",), ["Y"])


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ArcError, match="extracted netlist not found"):
        arcs.bench("co12t_inv_1", tmp_path)


def test_cell_without_inputs_is_refused():
    with pytest.raises(ArcError, match="no inputs"):
        arcs.bench("co12t_conb_1", CASES / "leakage")


# 50 ps from 20 % to 80 % is 83.3333 ps from rail to rail.
def test_input_ramps_rail_to_rail():
    timing = arcs.Timing(half_period=1e-9)
    wave = arcs.input_wave(1.8, timing)[4:-1].split()
    points = [(float(when[:-1]), float(value)) for when, value in zip(wave[::2], wave[1::2])]
    assert points[:3] == [(0.0, 0.0), (100.0, 0.0), (183.3333, 1.8)]
    assert points[3:5] == [(1100.0, 1.8), (1183.3333, 0.0)]
    assert len(points) == 1 + 2 * 2 * arcs.CYCLES
    assert points[-1][0] < timing.stop * 1e12


def test_longer_window_doubles_the_half_period():
    timing = arcs.Timing(half_period=1e-9)
    assert timing.longer(0) == timing
    assert timing.longer(2).half_period == pytest.approx(4e-9, rel=1e-12, abs=0)
    assert timing.longer(2).max_step == timing.max_step


# The held states are solved with the leakage study's tolerances, and the
# ramp's held level is back at 0 V before the transient starts.
def test_held_states_come_before_the_transient():
    job = arcs.arcs_job([inverter()], TT, "case")
    control = job.deck.split(".control")[1].splitlines()
    held = [number for number, line in enumerate(control) if "_held dc=" in line]
    options = [number for number, line in enumerate(control) if line.startswith("option")]
    tran = next(number for number, line in enumerate(control) if line.startswith("tran"))
    assert control[options[0]] == leakage.option_line({})
    assert control[options[-1]] == arcs.TRANSIENT_OPTIONS
    assert options[0] < held[0] and held[-1] < options[-1] < tran
    assert [control[number].split()[-1] for number in held] == ["dc=0", "dc=1.8", "dc=0"]
    assert control.count("op") == 2
    assert "va0s0_a a0s0_a a0s0_a_held pwl(" in job.deck
    assert "va0s0_a_held a0s0_a_held 0 0" in job.deck


def test_deck_loads_models_once_and_ties_the_wells():
    job = arcs.arcs_job([inverter()], TT, "case")
    lines = job.deck.splitlines()
    assert sum(line.startswith(".lib ") for line in lines) == 1
    assert "Xa0s0 a0s0_a a0s0_y a0s0_vpwr 0 a0s0_vpb 0 co12t_inv_1" in lines
    assert "ca0s0_y a0s0_y 0 5e-15" in lines
    assert "va0s0_vpwr a0s0_vpwr 0 1.8" in lines and "va0s0_vpb a0s0_vpb 0 1.8" in lines
    assert "tran 0.1000p 12100.0000p 0 5.0000p" in lines
    assert all(name.startswith("co12t_inv_1.A.none.") for name in job.figures)


def test_side_inputs_are_held_at_their_levels(tmp_path):
    (tmp_path / "co12t_xor2_1.spice").write_text(
        ".subckt co12t_xor2_1 A B X VPWR VGND VPB VNB\n"
        "X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n"
        ".ends co12t_xor2_1\n")
    item = arcs.bench("co12t_xor2_1", tmp_path)
    lines = arcs.arcs_job([item], SS, "case").deck.splitlines()
    assert "va0s1_b a0s1_b 0 1.6" in lines
    assert "va0s0_b a0s0_b 0 0" in lines


def test_engine_error_names_the_figure_of_a_failed_measure():
    text = arcs.explain("deck.sp: ngspice said: Error: measure  m0_7  trig(TARG) : "
                        "out of interval", {"m0_7": "cell.A.none.c2.rise.delay.Y"})
    assert text.endswith("(m0_7 is cell.A.none.c2.rise.delay.Y)")


# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ({"a": 1.0, "b": 2.0}, "b"),
    ({"b": 2.0, "a": 1.0}, "b"),
    ({"a": 2.0, "b": 1.0}, "a"),
    ({"b": 1.0, "a": 2.0}, "a"),
    ({"a": 0.0, "b": 0.0}, "a"),
])
def test_pick_takes_the_greatest(values, expected):
    assert arcs.pick(values, "delay") == expected


def test_equal_values_pick_the_same_key_in_either_order():
    assert arcs.pick({"x": 3.0, "y": 3.0}, "delay") == "x"
    assert arcs.pick({"y": 3.0, "x": 3.0}, "delay") == "x"


def test_one_value():
    assert arcs.pick({("Y", "A", "rise", "none"): 5e-11}, "delay") == ("Y", "A", "rise", "none")


@pytest.mark.parametrize("values, message", [
    ({}, "no delay"),
    (None, "no delay"),
    ({"a": "fast"}, "not a number"),
    ({"a": True}, "not a number"),
    ({"a": math.nan}, "is nan"),
    ({"a": math.inf}, "is inf"),
    ({"a": 1.0, "b": -1e-12}, "negative"),
])
def test_bad_values_fail(values, message):
    with pytest.raises(ArcError, match=message):
        arcs.pick(values, "delay")


@pytest.mark.parametrize("again", [1.0098, 0.9902])
def test_third_cycle_just_inside(again):
    assert arcs.repeats("arc", 1.0, again) < 0.01


@pytest.mark.parametrize("again", [1.0102, 0.9898])
def test_third_cycle_just_past(again):
    with pytest.raises(ArcError, match="in cycle 3"):
        arcs.repeats("arc", 1.0, again)


def test_third_cycle_garbled():
    with pytest.raises(ArcError, match="not a finite number"):
        arcs.repeats("arc", 1.0, math.nan)


# ------------------------------------------------------------------------------
# Collection on made-up figures
# ------------------------------------------------------------------------------

def made_up(job, item, corner, changes=None):
    """Figures of an inverter bench that switches cleanly, with changes by pattern."""
    vdd = corner.vdd
    values = {}
    for name in job.figures:
        quantity = name[len(item.tag) + 1:]
        if quantity.endswith(".rest.Y"):
            value = vdd
        elif quantity.endswith(".ramp"):
            value = arcs.RAMP
        elif ".delay." in quantity:
            value = 80e-12 if ".rise." in quantity else 50e-12
        elif ".transition." in quantity:
            value = 60e-12
        elif quantity.endswith(".charge.pin"):
            value = -2e-15 * vdd if ".rise." in quantity else 2e-15 * vdd
        elif quantity.endswith(".charge.vpwr"):
            # 6 fF of load and inner nodes charged on the output rise
            value = -11e-15 * vdd if ".fall." in quantity else -0.5e-15 * vdd
        elif quantity.endswith(".charge.vpb"):
            value = -0.1e-15 * vdd
        else:
            value = -1e-12
        values[name] = value
    for pattern, value in (changes or {}).items():
        for name in values:
            if re.search(pattern, name):
                values[name] = value(values[name]) if callable(value) else value
    return values


WINDOW = arcs.Timing(half_period=1e-9)


def collected(corner=TT, changes=None, load=arcs.LOAD):
    item = inverter(load)
    job = arcs.arcs_job([item], corner, "case", WINDOW)
    return arcs.collect(item, corner, made_up(job, item, corner, changes), WINDOW)


def test_hand_figures_of_an_inverter():
    result = collected()
    assert len(result.arcs) == 2
    assert result.worst.edge == "rise" and result.worst.output_edge == "fall"
    assert result.worst.delay == pytest.approx(80e-12, rel=1e-6, abs=0)
    assert result.capacitance == {"A": pytest.approx(2e-15, rel=1e-6, abs=0)}

    # Each window draws its charge at 1.8 V, less 1 pA for the whole 1 ns.
    leakage = 1.8 * 1e-12 * 1e-9
    rise = 1.8 * 0.6e-15 * 1.8 - leakage
    fall = 1.8 * 11.1e-15 * 1.8 - leakage
    assert result.energy == pytest.approx(rise + fall - 5e-15 * 1.8 ** 2, rel=1e-6, abs=0)


# The state held before an edge leaks until the input crosses mid-supply,
# 41.67 ps into the window, and the state after it for the rest. Unequal held
# states are given in both orders, so a swapped pair changes both edges.
@pytest.mark.parametrize("low, high", [(1e-6, 0.0), (0.0, 1e-6)])
def test_held_states_split_at_the_input_crossing(low, high):
    result = collected(changes={r"\.held0\.vpwr$": -low, r"\.held1\.vpwr$": -high,
                                r"\.held\d\.vpb$": 0.0})
    crossing = arcs.FULL_RAMP / 2
    energies = {arc.edge: arc.energy for arc in result.arcs}
    rise = 1.8 * 0.6e-15 * 1.8 - 1.8 * (low * crossing + high * (1e-9 - crossing))
    fall = 1.8 * 11.1e-15 * 1.8 - 1.8 * (high * crossing + low * (1e-9 - crossing))
    assert energies["rise"] == pytest.approx(rise, rel=1e-9, abs=0)
    assert energies["fall"] == pytest.approx(fall, rel=1e-9, abs=0)


def test_arc_with_a_moving_third_cycle_fails_with_its_name():
    with pytest.raises(ArcError, match="A under none, input fall, Y rise, delay"):
        collected(changes={r"\.c3\.fall\.delay": lambda value: value * 1.02})


def test_energy_that_moves_in_the_third_cycle_fails():
    with pytest.raises(ArcError, match="input rise, energy"):
        collected(changes={r"\.c3\.rise\.charge\.vpwr": lambda value: value * 1.5})


def test_delay_outside_the_window_is_unsettled():
    with pytest.raises(arcs.Unsettled, match="delay of 600.00 ps lies outside its half"):
        collected(changes={r"\.delay\.": 0.6e-9})


def test_transition_outside_the_window_is_unsettled():
    with pytest.raises(arcs.Unsettled, match="transition of 500.00 ps lies outside"):
        collected(changes={r"\.transition\.": 0.5e-9})


# A delay of zero is no edge that left its window, so no longer window helps.
def test_delay_of_zero_fails():
    with pytest.raises(ArcError, match="input fall, Y rise: delay of 0.00 ps lies outside") \
            as caught:
        collected(changes={r"\.fall\.delay\.": 0.0})
    assert not isinstance(caught.value, arcs.Unsettled)


def test_transition_of_zero_fails():
    with pytest.raises(ArcError, match="transition of 0.00 ps lies outside") as caught:
        collected(changes={r"\.rise\.transition\.": 0.0})
    assert not isinstance(caught.value, arcs.Unsettled)


def test_pin_charge_of_the_wrong_sign_fails():
    with pytest.raises(ArcError, match="wrong sign"):
        collected(changes={r"\.rise\.charge\.pin": 1e-15})


def test_output_resting_at_the_wrong_level_fails():
    with pytest.raises(ArcError, match="rests at 0 V"):
        collected(changes={r"\.rest\.Y": 0.0})


def test_slow_input_ramp_fails():
    with pytest.raises(ArcError, match="input ramp"):
        collected(changes={r"\.ramp$": arcs.RAMP * 1.02})


def test_missing_figure_fails():
    item = inverter()
    job = arcs.arcs_job([item], TT, "case")
    figures = made_up(job, item, TT)
    del figures[job.figures[-1]]
    with pytest.raises(ArcError, match="no figure"):
        arcs.collect(item, TT, figures)


def test_missing_held_state_fails():
    item = inverter()
    job = arcs.arcs_job([item], TT, "case")
    figures = made_up(job, item, TT)
    del figures[next(name for name in job.figures if name.endswith(".held1.vpb"))]
    with pytest.raises(ArcError, match="no figure A.none.held1.vpb"):
        arcs.collect(item, TT, figures)


# ------------------------------------------------------------------------------
# Energy by hand
# ------------------------------------------------------------------------------

def load_result(rise, fall):
    return Result("tt", [Arc("Y", "A", "rise", "none", "fall", 1e-11, 1e-11, rise, 1e-15),
                         Arc("Y", "A", "fall", "none", "rise", 1e-11, 1e-11, fall, 1e-15)],
                  None, 0.0, {})


def test_load_check_holds_the_hand_figure():
    base = load_result(1e-15, 20e-15)
    grown = 100e-15 * 1.8 ** 2
    assert arcs.load_check([base, load_result(1e-15, 20e-15 + grown)], TT)[2] < 1e-9
    assert arcs.load_check([base, load_result(1e-15, 20e-15 + 1.029 * grown)], TT)[2] < 0.03


@pytest.mark.parametrize("share", [1.031, 0.969, 0.5, 2.0])
def test_load_check_fails_past_its_limit(share):
    base = load_result(1e-15, 20e-15)
    grown = share * 100e-15 * 1.8 ** 2
    with pytest.raises(ArcError, match="energy grows"):
        arcs.load_check([base, load_result(1e-15, 20e-15 + grown)], TT)


def test_load_check_needs_both_edges():
    half = Result("tt", load_result(1e-15, 2e-15).arcs[:1], None, 0.0, {})
    with pytest.raises(ArcError, match="one rise and one fall"):
        arcs.load_check([half, half], TT)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    results = [collected(TT), collected(SS)]
    arcs.write_table(results, tmp_path / "cell.csv")
    read = arcs.read_table(tmp_path / "cell.csv")
    assert list(read) == ["tt", "ss"]
    assert read["tt"].worst.key == results[0].worst.key
    assert read["tt"].energy == pytest.approx(results[0].energy, rel=1e-5, abs=0)
    assert read["ss"].capacitance["A"] == pytest.approx(results[1].capacitance["A"],
                                                        rel=1e-5, abs=0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ArcError, match="file not found"):
        arcs.read_table(tmp_path / "cell.csv")


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:1], "no rows"),
    (lambda rows: [["corner", "edge"]] + rows[1:], "not an arc table"),
    (lambda rows: rows + [rows[-1][:-1]], "fields"),
    (lambda rows: [row for row in rows if row[1] != "energy"], "no energy row"),
    (lambda rows: [row[:7] + ["fast"] + row[8:] if row[1] == "arc" else row
                   for row in rows], "not a number"),
    (lambda rows: [row[:7] + ["1e-9"] + row[8:] if row[1] == "worst" else row
                   for row in rows], "not one of its arcs"),
    (lambda rows: rows + [["tt", "slowest"] + [""] * 9], "unknown entry"),
    (lambda rows: [row[:9] + ["lots"] + row[10:] if row[1] == "arc" else row
                   for row in rows], "energy 'lots' is not a number"),
    (lambda rows: [row[:9] + [""] + row[10:] if row[1] == "arc" else row
                   for row in rows], "energy '' is not a number"),
])
def test_garbled_table_fails(tmp_path, change, message):
    arcs.write_table([collected(TT)], tmp_path / "cell.csv")
    lines = (tmp_path / "cell.csv").read_text().splitlines()
    rows = [line.split(",") for line in lines]
    (tmp_path / "cell.csv").write_text("\n".join(",".join(row) for row in change(rows)))
    with pytest.raises(ArcError, match=message):
        arcs.read_table(tmp_path / "cell.csv")


# ------------------------------------------------------------------------------
# Second deck
# ------------------------------------------------------------------------------

def worst(pin="A", edge="rise", side="B=1", delay=100e-12, transition=80e-12):
    return Arc("X", pin, edge, side, "fall", delay, transition, 1e-14, 2e-15)


def test_measure_names_of_arcs():
    assert arcs.second_name(worst()) == "a_rise_b1"
    assert arcs.second_name(worst("A", "fall", "none")) == "a_fall_none"


def test_meas_lines_are_read():
    text = ("Circuit: * deck\n"
            "a_rise_b1_delay     =  1.000500e-10 targ=  3.2e-10 trig=  2.2e-10\n"
            "a_rise_b1_trans     =  8.0e-11 targ=  3.2e-10 trig=  2.4e-10\n")
    assert arcs.read_measures(text, Path("deck.sp")) == {
        "a_rise_b1_delay": 1.0005e-10, "a_rise_b1_trans": 8e-11}


@pytest.mark.parametrize("text, message", [
    ("a_rise_b1_delay = 1e-10\na_rise_b1_delay = 1e-10\n", "printed twice"),
    ("a_rise_b1_delay = fast\n", "not a number"),
    ("a_rise_b1_delay = nan\n", "is nan"),
    (" meas tran a_rise_b1_delay trig v(a) val=0.9 failed!\n", "failed!"),
    ("Something else\n", "not understood"),
])
def test_garbled_meas_output_fails(text, message):
    with pytest.raises(ArcError, match=message):
        arcs.read_measures(text, Path("deck.sp"))


@pytest.mark.parametrize("share", [1.0099, 0.9901])
def test_second_deck_just_inside(share):
    measures = {"a_rise_b1_delay": 100e-12 * share, "a_rise_b1_trans": 80e-12 * share}
    assert len(arcs.second_compare("co12t_xor2_1", worst(), measures)) == 2


@pytest.mark.parametrize("quantity, share", [("delay", 1.0102), ("delay", 0.9898),
                                             ("trans", 1.0102), ("trans", 0.9898)])
def test_second_deck_just_past(quantity, share):
    measures = {"a_rise_b1_delay": 100e-12, "a_rise_b1_trans": 80e-12}
    measures[f"a_rise_b1_{quantity}"] *= share
    with pytest.raises(ArcError, match="apart"):
        arcs.second_compare("co12t_xor2_1", worst(), measures)


def test_second_deck_without_the_worst_arc_fails():
    with pytest.raises(ArcError, match="no a_rise_b1_delay"):
        arcs.second_compare("co12t_xor2_1", worst(), {"a_fall_b1_delay": 1e-10})


def test_missing_second_deck_fails(tmp_path):
    with pytest.raises(ArcError, match="file not found"):
        arcs.second_job("co12t_inv_1", CASES / "leakage", tmp_path)


# ------------------------------------------------------------------------------
# Test bugs on a copy
# ------------------------------------------------------------------------------

LOAD_CHECK = """
import sys
from pathlib import Path
from cotune import arcs, spice
corner = spice.corner("tt")
checks = arcs.load_benches(Path("tests/cases/leakage"))
job = arcs.arcs_job(checks, corner, "tt-load", arcs.CHECK_TIMING)
figures = arcs.run_jobs([job], Path("runs"))[0]
found = [arcs.collect(item, corner, figures, arcs.CHECK_TIMING) for item in checks]
try:
    print(arcs.load_check(found, corner))
except arcs.ArcError as error:
    print(error)
    sys.exit(1)
"""


def test_lost_vpb_fails_the_hand_figures(tmp_path):
    root = patched_copy(tmp_path, "arcs_lost_vpb.patch", ("cotune", "tech", "signoff"))
    done = run_python(root, "import sys\nsys.path.insert(0, %r)\n" % str(CASES.parent)
                      + "import test_arcs\ntest_arcs.test_hand_figures_of_an_inverter()\n")
    assert done.returncode == 1
    assert "AssertionError" in done.stderr


# The added load is charged from VPWR, so the check sees the same growth.
@pytest.mark.xfail(strict=True, reason="listed miss: the load check does not see a lost "
                                       "VPB (signoff/pending arcs:load_check_lost_vpb)")
def test_lost_vpb_fails_the_load_check(tmp_path):
    root = patched_copy(tmp_path, "arcs_lost_vpb.patch",
                        ("cotune", "tech", "signoff", "tests/cases/leakage"))
    done = run_python(root, LOAD_CHECK)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "energy grows" in done.stdout


# ------------------------------------------------------------------------------
# Window of the energy
# ------------------------------------------------------------------------------

# Node m of co12t_xor2_1 is passed towards VDD by its nfets and keeps charging
# below threshold after the output has settled, so the supply current at the
# window's end falls off about as 1/t and the energy grows by about 0.4 % at tt
# for each doubling of the window (0.40 % from 2 ns to 4 ns in a probe).
@pytest.mark.xfail(strict=True, reason="listed miss: the switching energy grows with the "
                                       "window (signoff/pending arcs:energy_window)")
def test_energy_holds_in_a_window_twice_as_long(tmp_path):
    from cotune.candidate import candidate_sizes, extract, write_config, write_views
    name = "co12t_xor2_1_c000"
    folder = tmp_path / "candidate"
    write_views("co12t_xor2_1", name, candidate_sizes("co12t_xor2_1", {}), folder)
    write_config(folder, [name])
    netlist = extract(folder, [name])[name]
    assert isinstance(netlist, Path), netlist

    item = arcs.bench(name, netlist.parent, like="co12t_xor2_1")
    timings = (arcs.TIMING, arcs.TIMING.longer(1))
    jobs = [arcs.arcs_job([item], TT, f"w{number}", timing)
            for number, timing in enumerate(timings)]
    energies = [arcs.collect(item, TT, figures, timing).energy
                for figures, timing in zip(arcs.run_jobs(jobs, tmp_path / "runs"), timings)]
    assert arcs.relative(energies[1], energies[0]) <= 0.002, energies
