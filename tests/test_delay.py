# ------------------------------------------------------------------------------
# test_delay.py : delay bench and second deck tests
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from cotune import delay
from cotune.delay import DelayError, Edge
from cotune.spice import Corner

CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.8, 25.0)


# ------------------------------------------------------------------------------
# Bench and deck
# ------------------------------------------------------------------------------

def test_inverter_bench_from_an_extraction():
    item = delay.bench("co12t_inv_1", CASES / "leakage")
    assert (item.input, item.output) == ("A", "Y")


def test_two_input_cell_is_refused(tmp_path):
    (tmp_path / "co12t_xor2_1.spice").write_text(
        ".subckt co12t_xor2_1 A B X VPWR VGND VPB VNB\n"
        "X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n"
        ".ends co12t_xor2_1\n")
    with pytest.raises(DelayError, match="expected one of each"):
        delay.bench("co12t_xor2_1", tmp_path)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(DelayError, match="extracted netlist not found"):
        delay.bench("co12t_inv_1", tmp_path)


# 50 ps from 20 % to 80 % is 83.3333 ps from rail to rail.
def test_input_ramps_rail_to_rail():
    wave = delay.input_wave(1.8)[4:-1].split()
    points = [(float(when[:-1]), float(value)) for when, value in zip(wave[::2], wave[1::2])]
    assert points[:3] == [(0.0, 0.0), (100.0, 0.0), (183.3333, 1.8)]
    assert points[3:5] == [(1100.0, 1.8), (1183.3333, 0.0)]
    assert len(points) == 1 + 2 * 2 * delay.CYCLES
    assert points[-1][0] < delay.stop_time() * 1e12


def test_deck_loads_models_once_and_ties_the_wells():
    items = [delay.bench("co12t_inv_1", CASES / "leakage")]
    job = delay.delay_job(items, TT, "case")
    lines = job.deck.splitlines()
    assert sum(line.startswith(".lib ") for line in lines) == 1
    assert "Xc0 c0_a c0_y c0_vdd 0 c0_vdd 0 co12t_inv_1" in lines
    assert "cc0_y c0_y 0 5e-15" in lines
    assert "tran 0.1000p 6100.0000p 0 0.5000p" in lines
    assert len(job.figures) == 10


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def figures(**changes):
    values = {"rest": 1.8, "ramp": 50e-12}
    for cycle in (2, 3):
        values.update({f"rise.delay.c{cycle}": 80e-12, f"fall.delay.c{cycle}": 50e-12,
                       f"rise.transition.c{cycle}": 75e-12,
                       f"fall.transition.c{cycle}": 35e-12})
    values.update({key.replace("_", "."): value for key, value in changes.items()})
    return {f"co12t_inv_1.{key}": value for key, value in values.items()}


ITEM = delay.Bench("co12t_inv_1", ("A", "Y", "VPWR", "VGND", "VPB", "VNB"), "A", "Y", None)


def test_edges_of_the_second_cycle():
    edges = delay.collect(ITEM, TT, figures(rise_delay_c3=80.5e-12))
    assert edges == {"rise": Edge(80e-12, 75e-12), "fall": Edge(50e-12, 35e-12)}


def test_third_cycle_just_past_its_tolerance_fails():
    with pytest.raises(DelayError, match="moves from 50.00 ps to 50.55 ps"):
        delay.collect(ITEM, TT, figures(fall_delay_c3=50.55e-12))


def test_cell_that_does_not_invert_fails():
    with pytest.raises(DelayError, match="does not invert"):
        delay.collect(ITEM, TT, figures(rest=0.0))


def test_wrong_input_ramp_fails():
    with pytest.raises(DelayError, match="input ramp of 83.33 ps"):
        delay.collect(ITEM, TT, figures(ramp=83.33e-12))


def test_delay_outside_its_half_period_fails():
    with pytest.raises(DelayError, match="outside its half period"):
        delay.collect(ITEM, TT, figures(rise_delay_c2=-1e-12, rise_delay_c3=-1e-12))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    results = {"tt": {"rise": Edge(85.6e-12, 78.7e-12), "fall": Edge(50e-12, 36e-12)},
               "ss": {"rise": Edge(114e-12, 110e-12), "fall": Edge(70e-12, 55e-12)}}
    delay.write_table(results, tmp_path / "cell.csv")
    assert delay.read_table(tmp_path / "cell.csv") == results


GOOD = "corner,edge,delay_s,transition_s\ntt,rise,8e-11,7e-11\ntt,fall,5e-11,3e-11\n"


@pytest.mark.parametrize("text, message", [
    ("", "not a delay table"),
    ("corner,edge,delay\ntt,rise,8e-11\n", "not a delay table"),
    ("corner,edge,delay_s,transition_s\n", "no rows"),
    (GOOD.replace("8e-11", "fast"), "'fast' is not a number"),
    (GOOD.replace("8e-11", "nan"), "not a positive figure"),
    (GOOD.replace("5e-11", "-5e-11"), "not a positive figure"),
    (GOOD.replace("tt,fall", "tt,up"), "unknown edge 'up'"),
    (GOOD.replace("tt,fall,5e-11,3e-11\n", ""), "has no fall row"),
    (GOOD + "tt,rise,8e-11,7e-11\n", "given twice"),
    (GOOD.replace(",3e-11", ""), "3 fields"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "cell.csv"
    path.write_text(text)
    with pytest.raises(DelayError, match=message):
        delay.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DelayError, match="file not found"):
        delay.read_table(tmp_path / "cell.csv")


# ------------------------------------------------------------------------------
# Second deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ours, second", [(80e-12, 80e-12), (82.39e-12, 80e-12),
                                          (77.61e-12, 80e-12)])
def test_agreement_just_inside(ours, second):
    assert delay.agreement(ours, second) <= 0.03


# 3 % of 80 ps is 2.4 ps, so 82.41 ps and 77.59 ps lie just past it.
@pytest.mark.parametrize("ours, second", [(82.41e-12, 80e-12), (77.59e-12, 80e-12),
                                          (160e-12, 80e-12), (50e-12, 80e-12)])
def test_agreement_just_past_fails(ours, second):
    with pytest.raises(DelayError, match="apart"):
        delay.agreement(ours, second)


@pytest.mark.parametrize("ours, second", [(None, 80e-12), ("8e-11", 80e-12),
                                          (math.nan, 80e-12), (80e-12, 0.0),
                                          (80e-12, -80e-12)])
def test_agreement_of_garbled_figures_fails(ours, second):
    with pytest.raises(DelayError, match="not a"):
        delay.agreement(ours, second)


def wave(rows):
    return "".join(f" {time:.8e} {vin:.8e} {time:.8e} {vout:.8e}\n"
                   for time, vin, vout in rows)


# The input falls through 0.9 V at 1.5 and 11.5, and the output rises through
# 0.9 V at 3.0 and 13.25, so the second rise delay is 13.25 - 11.5 = 1.75.
SMALL = [(0, 1.8, 0), (1, 1.2, 0), (2, 0.6, 0), (3, 0, 0.9), (4, 0, 1.8),
         (6, 1.8, 1.8), (7, 1.8, 0), (10, 1.8, 0), (11, 1.2, 0), (12, 0.6, 0.3),
         (13, 0, 0.8), (14, 0, 1.2), (15, 0, 1.8)]


def test_second_delay_of_a_small_wave(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(wave(SMALL))
    assert delay.second_delay(path) == pytest.approx(1.75)


def test_crossing_in_each_direction():
    times, values = [0, 1, 2, 3, 4], [0, 1, 0, 1, 0]
    assert delay.crossing(times, values, 0.25, rising=True, count=2) == 2.25
    assert delay.crossing(times, values, 0.25, rising=False, count=1) == 1.75
    with pytest.raises(DelayError, match="no rising crossing 3"):
        delay.crossing(times, values, 0.25, rising=True, count=3)


@pytest.mark.parametrize("text, message", [
    (None, "file not found"),
    ("", "no waveform"),
    (" 0 1.8 0 0\n 1 x 1 0\n", "not a row of numbers"),
    (" 0 1.8 0\n", "3 columns"),
    (" 0 1.8 0 0\n 1 1.8 2 0\n", "time columns differ"),
    (" 0 1.8 0 0\n 0 1.8 0 0\n", "does not increase"),
])
def test_garbled_wave_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DelayError, match=message):
        delay.read_wave(path)


def test_wave_with_one_cycle_only_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(wave(SMALL[:7]))
    with pytest.raises(DelayError, match="no falling crossing 2"):
        delay.second_delay(path)


def test_committed_second_deck_is_filled_in():
    job = delay.second_job(extracted=CASES / "leakage")
    assert "@" not in job.deck
    assert job.deck.splitlines()[0].startswith("* co12t_inv_1")
    assert job.figures == []


def test_second_deck_without_its_tokens_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* case\n.lib \"/nokit\" tt\n.end\n")
    with pytest.raises(DelayError, match="no @LIBRARY@"):
        delay.second_job(deck, CASES / "leakage")
    with pytest.raises(DelayError, match="file not found"):
        delay.second_job(tmp_path / "none.sp", CASES / "leakage")


@pytest.mark.parametrize("text, message", [
    (None, "file not found"),
    ("deck,cell\n", "not a second-deck record"),
    ("deck,cell,corner,edge,module_s,second_s,difference\n"
     "a.sp,co12t_inv_1,tt,rise,8e-11,x,0\n", "not a row of numbers"),
])
def test_garbled_second_record_fails(tmp_path, text, message):
    path = tmp_path / "second.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DelayError, match=message):
        delay.read_second(path)


def test_model_library_follows_the_kit_variable(monkeypatch):
    assert delay.model_library().parts[-4] == "sky130A"
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(DelayError, match="nokit/libs.tech/combined/sky130.lib.spice: model library not found"):
        delay.model_library()
