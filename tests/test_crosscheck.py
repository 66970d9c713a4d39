# ------------------------------------------------------------------------------
# test_crosscheck.py : bench rows against second simulations
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from cotune import crosscheck
from cotune.crosscheck import CrossError, Row
from cotune.spice import Corner

CASES = Path(__file__).parent / "cases" / "crosscheck"
TT = Corner("tt", "tt", 1.8, 25.0)
SUPPLY = 1.8


# ------------------------------------------------------------------------------
# Transfer curve against closed forms
# ------------------------------------------------------------------------------

# A tanh curve of peak gain G centred at C has gain -1 where
# cosh^2(G (v - C) / H) = G, with H half the supply.

def tanh_curve(centre, gain, step=1e-4):
    half = SUPPLY / 2
    inputs = [index * step for index in range(round(SUPPLY / step) + 1)]
    outputs = [half * (1 - math.tanh(gain * (vin - centre) / half)) for vin in inputs]
    return inputs, outputs


def closed_form(centre, gain):
    half = SUPPLY / 2
    spread = math.acosh(math.sqrt(gain)) * half / gain
    low_input, high_input = centre - spread, centre + spread
    high_output = half * (1 + math.tanh(gain * spread / half))
    low_output = half * (1 - math.tanh(gain * spread / half))

    # threshold by bisection on v = curve(v)
    low, high = 0.0, SUPPLY
    for _ in range(60):
        middle = (low + high) / 2
        if half * (1 - math.tanh(gain * (middle - centre) / half)) > middle:
            low = middle
        else:
            high = middle
    return {
        "vm_fraction":  low / SUPPLY,
        "nml_fraction": (low_input - low_output) / SUPPLY,
        "nmh_fraction": (high_output - high_input) / SUPPLY,
        "gain_peak":    gain,
    }


@pytest.mark.parametrize("centre", [0.9, 0.78, 1.02])
def test_transfer_matches_closed_form(centre):
    found = crosscheck.transfer(*tanh_curve(centre, 20.0), SUPPLY)
    expected = closed_form(centre, 20.0)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=2e-4), name


def test_transfer_margins_follow_the_threshold():
    low = crosscheck.transfer(*tanh_curve(0.78, 20.0), SUPPLY)
    high = crosscheck.transfer(*tanh_curve(1.02, 20.0), SUPPLY)
    assert low["nml_fraction"] < low["nmh_fraction"]
    assert high["nml_fraction"] > high["nmh_fraction"]


def test_crossing_in_the_last_segment():
    assert crosscheck.crossing([0, 1, 2], [1, 1, -1], 0.0) == (1.5, 1)


# A point that lies exactly on the level is taken whatever the direction
# asked, so a falling touch stands in for the rising crossing after it.
@pytest.mark.xfail(strict=True, reason="listed miss: a point exactly on the level is "
                                       "returned without its direction being checked")
def test_crossing_keeps_its_direction_at_a_point_on_the_level():
    assert crosscheck.crossing([0, 1, 2, 3], [0, -1, -2, 0], -1.0, rising=True) == (2.5, 2)


def test_transfer_refuses_a_curve_without_unity_gain():
    inputs = [index * 0.01 for index in range(181)]
    outputs = [SUPPLY - 0.5 * vin for vin in inputs]
    with pytest.raises(CrossError, match="never passes -1"):
        crosscheck.transfer(inputs, outputs, SUPPLY)


def test_transfer_refuses_a_short_curve():
    with pytest.raises(CrossError, match="five points"):
        crosscheck.transfer([0, 1, 2], [2, 1, 0], SUPPLY)


def test_transfer_refuses_a_sweep_that_does_not_rise():
    inputs, outputs = tanh_curve(0.9, 20.0, step=0.01)
    inputs[10] = inputs[9]
    with pytest.raises(CrossError, match="does not rise"):
        crosscheck.transfer(inputs, outputs, SUPPLY)


def test_transfer_figures_read_the_printed_points():
    inputs, outputs = tanh_curve(0.9, 20.0, step=0.002)
    values = {f"in.{index}": vin for index, vin in enumerate(inputs)}
    values.update({f"out.{index}": out for index, out in enumerate(outputs)})
    found = crosscheck.transfer_figures(values, TT)
    assert found["vm_fraction"] == pytest.approx(0.5, rel=1e-3)


def test_transfer_job_prints_every_point():
    job = crosscheck.transfer_job("co12t_inv_1", "/nowhere/co12t_inv_1.spice", TT, "x")
    count = round(SUPPLY / crosscheck.SWEEP_STEP) + 1
    assert len(job.figures) == 2 * count
    assert f"dc vin 0 1.8 {crosscheck.SWEEP_STEP:g}" in job.deck


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

LIMIT = crosscheck.TOLERANCE


@pytest.mark.parametrize("signoff, passes", [
    (1.0 * (1 + 0.99 * LIMIT), True),
    (1.0 * (1 + 1.01 * LIMIT), False),
    (1.0 * (1 - 0.99 * LIMIT), True),
    (1.0 * (1 - 1.01 * LIMIT), False),
])
def test_compare_limit_in_both_directions(signoff, passes):
    found = crosscheck.compare([Row("row", "figure", signoff, 1.0)])
    assert (found == []) == passes


# NML and NMH of co12t_inv_1 at tt, run B1
def test_compare_catches_swapped_margins():
    rows = [Row("inv_1_nml", "nml_fraction", 0.500, 0.367),
            Row("inv_1_nmh", "nmh_fraction", 0.367, 0.500)]
    assert len(crosscheck.compare(rows)) == 2


def test_compare_catches_a_sign_error():
    found = crosscheck.compare([Row("conb_hi_sink", "hi_sink_mv", -41.0, 41.0)])
    assert found and "conb_hi_sink" in found[0]


# The sink and source loads of one tie output move it by nearly the same
# amount, so a deck that exchanges their figures stays inside the limit.
# Figures of co12t_conb_1 at tt.
@pytest.mark.xfail(strict=True, reason="listed miss: sink and source moves of one tie "
                                       "output differ by 0.8 % (HI), under the 1 % limit")
def test_compare_catches_exchanged_loads_of_one_output():
    rows = [Row("conb_hi_sink", "hi_sink_mv", 10.407, 10.491),
            Row("conb_hi_source", "hi_source_mv", 10.491, 10.407)]
    assert len(crosscheck.compare(rows)) == 2


def test_compare_of_a_zero_second_figure():
    assert crosscheck.compare([Row("row", "figure", 0.0, 0.0)]) == []
    assert crosscheck.compare([Row("row", "figure", 1e-9, 0.0)])


def test_pair_takes_the_corner_asked():
    values = crosscheck.read_values(CASES / "values.csv")
    [row] = crosscheck.pair(values, {"vm_fraction": 0.45}, {"inv_1_vm": "vm_fraction"}, "ss")
    assert row.signoff == 0.46496


def test_pair_refuses_a_missing_row():
    values = crosscheck.read_values(CASES / "values.csv")
    with pytest.raises(CrossError, match="inv_1_gain has no value at tt"):
        crosscheck.pair(values, {"gain_peak": 20.0}, {"inv_1_gain": "gain_peak"}, "tt")


def test_pair_refuses_a_missing_corner():
    values = crosscheck.read_values(CASES / "values.csv")
    with pytest.raises(CrossError, match="no value at ff"):
        crosscheck.pair(values, {"vm_fraction": 0.45}, {"inv_1_vm": "vm_fraction"}, "ff")


def test_pair_refuses_a_missing_figure():
    values = crosscheck.read_values(CASES / "values.csv")
    with pytest.raises(CrossError, match="gave no vm_fraction"):
        crosscheck.pair(values, {}, {"inv_1_vm": "vm_fraction"}, "tt")


# ------------------------------------------------------------------------------
# Sign-off values
# ------------------------------------------------------------------------------

def test_read_values():
    values = crosscheck.read_values(CASES / "values.csv")
    assert values[("inv_1_nml", "tt")] == 0.36564
    assert len(values) == 4


@pytest.mark.parametrize("name, message", [
    ("missing.csv", "file not found"),
    ("table.md", "not a sign-off spec table"),
    ("garbled_value.csv", "is not a number"),
    ("nan_value.csv", "value is nan"),
    ("short_row.csv", "2 fields, expected 5"),
    ("no_netlist.csv", "no netlist column"),
    ("empty_netlist.csv", "from the '' netlist"),
])
def test_read_values_refuses(name, message):
    with pytest.raises(CrossError, match=message):
        crosscheck.read_values(CASES / name)


# A schematic row carries the name of its layout row, so it must be refused
# on either side of it and never stand in for the extracted layout.
@pytest.mark.parametrize("name, line", [
    ("schematic_after_layout.csv", 4),
    ("schematic_before_layout.csv", 2),
])
def test_read_values_refuses_a_schematic_row(name, line):
    with pytest.raises(CrossError, match=rf"{name}:{line}: row inv_1_vm at tt is from the "
                                         r"'schematic' netlist, not the extracted layout"):
        crosscheck.read_values(CASES / name)


@pytest.mark.parametrize("name", ["repeated_low_first.csv", "repeated_high_first.csv"])
def test_read_values_refuses_a_repeated_row(name):
    with pytest.raises(CrossError, match=rf"{name}:4: row inv_1_vm at tt is given again "
                                         r"\(first on line 2\)"):
        crosscheck.read_values(CASES / name)


# ------------------------------------------------------------------------------
# Tie devices
# ------------------------------------------------------------------------------

def test_tie_devices_by_output():
    found = crosscheck.tie_devices(CASES / "tie.spice", "co12t_conb_1")
    assert found["HI"].name == "X1" and found["LO"].name == "X0"


def test_tie_job_loads_each_output_in_its_sense():
    job = crosscheck.tie_job("co12t_conb_1", CASES / "tie.spice", TT, "tie", 10e-6)
    lines = job.deck.splitlines()
    assert "ihi_sink 0 hi_sink_out -1e-05" in lines
    assert "ihi_source 0 hi_source_out 1e-05" in lines
    assert "ilo_source 0 lo_source_out 1e-05" in lines
    assert "ilo_sink 0 lo_sink_out -1e-05" in lines

    # pull-up with its gate on LO at ground, pull-down with its gate on HI
    assert any(line.startswith("xhi_sink hi_sink_out 0 supply supply ") for line in lines)
    assert any(line.startswith("xlo_sink lo_sink_out supply 0 0 ") for line in lines)
    assert "let cotune_0 = -1000 * (v(hi_sink_out) - v(supply))" in lines
    assert "let cotune_2 = 1000 * (v(lo_source_out) - 0)" in lines
    assert job.figures == list(crosscheck.TIE_CASES)


def test_tie_devices_refuse_two_drivers():
    with pytest.raises(CrossError, match="HI is driven by 2 devices"):
        crosscheck.tie_devices(CASES / "tie_two_drivers.spice", "co12t_conb_1")


def test_tie_job_refuses_an_inner_net():
    with pytest.raises(CrossError, match="on n1"):
        crosscheck.tie_job("co12t_conb_1", CASES / "tie_inner_net.spice", TT, "tie", 1e-6)


def test_tie_devices_refuse_a_missing_netlist():
    with pytest.raises(CrossError, match="netlist not found"):
        crosscheck.tie_devices(CASES / "missing.spice", "co12t_conb_1")


def test_tie_devices_refuse_another_cell():
    with pytest.raises(CrossError, match="no subcircuit co12t_conb_1"):
        crosscheck.tie_devices(CASES / "values.csv", "co12t_conb_1")


# ------------------------------------------------------------------------------
# Load of the tie bench
# ------------------------------------------------------------------------------

def test_deck_load_of_the_bench():
    assert crosscheck.deck_load() == pytest.approx(1e-6)


@pytest.mark.parametrize("name, message", [
    ("missing.sp", "file not found"),
    ("no_load.sp", "found 0"),
    ("two_loads.sp", "found 2"),
    ("garbled_load.sp", "is not a current"),
    ("zero_load.sp", "is not positive"),
])
def test_deck_load_refuses(name, message):
    with pytest.raises(CrossError, match=message):
        crosscheck.deck_load(CASES / name)
