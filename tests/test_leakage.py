# ------------------------------------------------------------------------------
# test_leakage.py : leakage study tests
# ------------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import pytest

from cotune import leakage
from cotune.leakage import LeakageError
from cotune.spice import Corner
from faultcopy import patched_copy, run_python

CASES = Path(__file__).parent / "cases" / "leakage"
TT = Corner("tt", "tt", 1.8, 25.0)
PARAMETERS = leakage.DEVICE_PARAMETERS


def device(**values):
    return {key: values.get(key, 0.0) for key in PARAMETERS}


# Operating points printed by ngspice 45 for the kit's models at tt, with the
# currents that the bench's own sources carried in the same runs.
PFET_FORWARD = device(id=5.231044e-15, ibd=-5.98077e-16, ibs=3.079109e-25,
                      isub=3.015864e-20, igidl=1.466103e-12, vds=1.8)
NFET_REVERSE = device(id=6.517142e-14, ibd=-1.76352e-25, ibs=-5.44912e-16,
                      isub=4.698898e-17, vds=-1.8)
PFET_REVERSE = device(id=5.231044e-15, ibd=3.07915e-25, ibs=-5.98077e-16,
                      isub=3.015864e-20, igisl=1.466103e-12, vds=-1.8)
NFET_ON = device(id=1e-22, vds=1e-9)


# ------------------------------------------------------------------------------
# Worst, least and mean
# ------------------------------------------------------------------------------

def test_worst_least_unequal_in_order():
    assert leakage.summary({0: 1e-12, 1: 3e-12}) == (1, 0, 2e-12)


def test_worst_least_unequal_in_reverse_order():
    assert leakage.summary({0: 3e-12, 1: 1e-12}) == (0, 1, 2e-12)


def test_worst_least_with_the_worst_in_the_middle():
    worst, least, mean = leakage.summary({0: 2e-12, 1: 5e-12, 2: 1e-12, 3: 4e-12})
    assert (worst, least) == (1, 2)
    assert mean == pytest.approx(3e-12, rel=1e-6, abs=0)


def test_worst_least_of_a_single_state():
    assert leakage.summary({0: 7e-13}) == (0, 0, 7e-13)


def test_worst_least_of_equal_states():
    assert leakage.summary({0: 2e-12, 1: 2e-12, 2: 2e-12}) == (0, 0, 2e-12)


def test_worst_least_of_zero_states():
    assert leakage.summary({0: 0.0}) == (0, 0, 0.0)


@pytest.mark.parametrize("values, message", [
    ({}, "no states"),
    ({0: 1e-12, 1: None}, "not a number"),
    ({0: 1e-12, 1: "2.0e-12"}, "not a number"),
    ({0: 1e-12, 1: True}, "not a number"),
    ({0: 1e-12, 1: math.nan}, "leakage is nan"),
    ({0: 1e-12, 1: -1e-30}, "negative"),
])
def test_worst_least_refuses_bad_values(values, message):
    with pytest.raises(LeakageError, match=message):
        leakage.summary(values)


# ------------------------------------------------------------------------------
# Device terminal currents
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("parameters, pfet, expected", [
    (PFET_FORWARD, True, {"drain": -1.471932e-12, "source": 5.23019e-15,
                          "body": 1.46668e-12}),
    (NFET_REVERSE, False, {"drain": -6.517142e-14, "source": 6.57634e-14,
                           "body": -5.919007e-16}),
    (PFET_REVERSE, True, {"drain": 5.23019e-15, "source": -1.471932e-12,
                          "body": 1.46669e-12}),
])
def test_terminal_currents_match_the_bench_sources(parameters, pfet, expected):
    currents = leakage.terminal_currents(parameters, pfet)
    for terminal, value in expected.items():
        assert currents[terminal] == pytest.approx(value, rel=1e-3, abs=0)
    assert currents["gate"] == 0
    assert abs(sum(currents.values())) < 1e-25


def test_gate_currents_balance():
    currents = leakage.terminal_currents(device(igs=1e-15, igd=2e-15, igb=3e-15,
                                                vds=1.0), False)
    assert currents["gate"] == pytest.approx(6e-15, rel=1e-6, abs=0)
    assert sum(currents.values()) == pytest.approx(0, abs=1e-30)


def test_model_of_neither_kind_is_refused():
    with pytest.raises(LeakageError, match="neither"):
        leakage.is_pfet("sky130_fd_pr__res_generic_po")


# ------------------------------------------------------------------------------
# The inverter case
# ------------------------------------------------------------------------------

def inverter():
    return leakage.subject("co12t_inv_1", extracted=CASES)


def inverter_figures(vpb_lost=False, move=0.0, moved_variant="gmin10"):
    """Figures of a study run on the inverter case at tt, with every state of
    one variant moved by a share."""
    supplies = {
        0: {"VPWR": 6.57625e-14, "VPB": 0.0, "VGND": -6.57625e-14, "VNB": 0.0,
            "A": 0.0},
        1: {"VPWR": 5.23019e-15, "VPB": 1.46668e-12, "VGND": -1.471932e-12, "VNB": 0.0,
            "A": 0.0},
    }
    devices = {
        0: {"X0": NFET_ON, "X1": device(id=6.57625e-14, vds=1e-9)},
        1: {"X0": NFET_ON, "X1": PFET_FORWARD},
    }
    if vpb_lost:
        supplies[1]["VPB"] = 0.0
    figures = {}
    for variant in leakage.VARIANTS:
        scale = 1 + move if variant == moved_variant else 1
        for number, currents in supplies.items():
            for port, value in currents.items():
                figures[f"co12t_inv_1.{variant}.s{number}.{port}"] = value * scale
    for number, found in devices.items():
        for name, parameters in found.items():
            for key, value in parameters.items():
                figures[f"co12t_inv_1.nominal.s{number}.{name}.{key}"] = value
    return figures


def test_inverter_states_and_worst():
    result = leakage.collect(inverter(), TT, inverter_figures())
    assert [row[0] for row in result.rows] == ["A=0", "A=1"]
    assert (result.worst, result.least) == (1, 0)
    assert result.rows[1][2] == pytest.approx(1.8 * (5.23019e-15 + 1.46668e-12), rel=1e-6, abs=0)
    assert result.accounting < 1e-4
    assert result.solver == 0


def test_bench_that_loses_vpb_fails_the_accounting():
    item = inverter()
    result = leakage.collect(item, TT, inverter_figures(vpb_lost=True))
    assert result.accounting > 100
    assert any("device terminals differ" in problem
               for problem in leakage.problems(item, result))


MOVES = [(0.0098, False), (0.0102, True), (-0.0098, False), (-0.0102, True)]


@pytest.mark.parametrize("variant", ["gmin10", "abstol10"])
@pytest.mark.parametrize("move, fails", MOVES)
def test_solver_move_limit(variant, move, fails):
    item = inverter()
    result = leakage.collect(item, TT, inverter_figures(move=move, moved_variant=variant))
    assert result.solver == pytest.approx(abs(move), rel=1e-3, abs=0)
    assert any("tenfold" in problem for problem in leakage.problems(item, result)) == fails


def two_input_cell():
    """Four states and no devices, so collect reads nothing but the figures."""
    ports = ("A", "B", "Y", "VPWR", "VGND", "VPB", "VNB")
    return leakage.Subject("co12t_xor2_1", ports, ("A", "B"), CASES / "unread.spice", ())


def two_input_figures(moved_variant, moved_state, move):
    """Four states with s1 the worst and s3 the least, one state of one variant
    moved by a share."""
    values = {0: 1e-12, 1: 3e-12, 2: 2e-12, 3: 0.5e-12}
    figures = {}
    for variant in leakage.VARIANTS:
        for number, value in values.items():
            scale = 1 + move if (variant, number) == (moved_variant, moved_state) else 1
            current = value * scale / TT.vdd
            supplies = {"VPWR": 0.25 * current, "VPB": 0.75 * current,
                        "VGND": -current, "VNB": 0.0, "A": 0.0, "B": 0.0}
            for port, level in supplies.items():
                figures[f"co12t_xor2_1.{variant}.s{number}.{port}"] = level
    return figures


@pytest.mark.parametrize("variant", ["gmin10", "abstol10"])
@pytest.mark.parametrize("move, fails", MOVES)
def test_solver_move_in_one_state_alone(variant, move, fails):
    item = two_input_cell()
    result = leakage.collect(item, TT, two_input_figures(variant, 2, move))
    assert (result.worst, result.least) == (1, 3)
    assert result.solver == pytest.approx(abs(move), rel=1e-3, abs=0)
    assert any("tenfold" in problem for problem in leakage.problems(item, result)) == fails


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_accounting_limit(share, fails):
    item = inverter()
    result = leakage.collect(item, TT, inverter_figures())
    result.accounting = share
    assert any("terminals" in problem for problem in leakage.problems(item, result)) == fails


def test_inverter_levels():
    item = inverter()
    net, _, levels = leakage.net_levels(item, (0,))
    assert levels[net["Y"]] == 1
    assert (levels[net["VPB"]], levels[net["VNB"]]) == (1, 0)
    net, _, levels = leakage.net_levels(item, (1,))
    assert levels[net["Y"]] == 0


def inverter_alone(result, ratios):
    """Devices-alone figures of the inverter case, each state at a ratio to the study."""
    devices = {0: "X0", 1: "X1"}
    return {f"co12t_inv_1.s{number}.{devices[number]}": ratio * result.rows[number][2] / TT.vdd
            for number, ratio in ratios.items()}


# The worst state is A=1, so a move at A=0 is missed by a check of the worst
# state, and a move at A=1 by a check of state 0.
@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("ratio, fails", [(0.951, False), (0.949, True),
                                          (1.049, False), (1.051, True)])
def test_device_alone_limit_in_each_state(state, ratio, fails):
    item = inverter()
    result = leakage.collect(item, TT, inverter_figures())
    assert result.worst == 1
    ratios = {0: 1.0, 1: 1.0}
    ratios[state] = ratio
    result.device, result.device_state = leakage.device_check(
        item, result, inverter_alone(result, ratios))
    assert result.device == pytest.approx(abs(ratio - 1), rel=1e-6, abs=0)
    assert result.device_state == state
    found = [problem for problem in leakage.problems(item, result) if "alone" in problem]
    assert bool(found) == fails
    if fails:
        assert f"state A={state} differs from its devices alone" in found[0]


@pytest.mark.parametrize("ratios, state", [
    ({0: 1.03, 1: 0.96}, 1),
    ({0: 0.96, 1: 1.03}, 0),
])
def test_device_alone_names_the_state_of_the_largest_difference(ratios, state):
    item = inverter()
    result = leakage.collect(item, TT, inverter_figures())
    result.device, result.device_state = leakage.device_check(
        item, result, inverter_alone(result, ratios))
    assert result.device_state == state
    assert result.device == pytest.approx(0.04, rel=1e-6, abs=0)
    assert leakage.report({"co12t_inv_1": [result]}).splitlines()[1].endswith(
        f"4.00%  A={state}")


@pytest.mark.parametrize("value", [math.nan, math.inf, "6.6e-14", None, True])
def test_device_alone_figure_that_is_not_a_number(value):
    item = inverter()
    result = leakage.collect(item, TT, inverter_figures())
    alone = inverter_alone(result, {0: 1.0, 1: 1.0})
    alone["co12t_inv_1.s0.X0"] = value
    with pytest.raises(LeakageError, match="A=0: X0 alone reads .* not a number"):
        leakage.device_check(item, result, alone)


def test_device_deck_biases_each_device_at_its_state():
    job = leakage.device_job([inverter()], TT, "alone")
    deck = job.deck

    # the on devices have drain, source and body at one level, so they are left out
    assert job.figures == ["co12t_inv_1.s0.X0", "co12t_inv_1.s1.X1"]
    assert "vc0s0_x0_drain c0s0_x0_drain 0 1.8" in deck
    assert "vc0s1_x1_gate c0s1_x1_gate 0 1.8" in deck
    assert "vc0s1_x1_drain c0s1_x1_drain 0 0" in deck
    assert "-(i(vc0s0_x0_drain))" in deck
    assert "-(i(vc0s1_x1_source) + i(vc0s1_x1_body))" in deck
    assert "w=0.84 l=0.15" in deck


@pytest.mark.parametrize("state, device", [(0, "X0"), (1, "X1")])
def test_devices_alone_miss_a_figure(state, device):
    item = inverter()
    result = leakage.collect(item, TT, inverter_figures())
    alone = inverter_alone(result, {0: 1.0, 1: 1.0})
    del alone[f"co12t_inv_1.s{state}.{device}"]
    with pytest.raises(LeakageError, match=f"A={state}: no figure of {device} alone"):
        leakage.device_check(item, result, alone)


def test_study_deck_covers_every_state_and_variant():
    job = leakage.study_job([inverter()], TT, "study")
    assert job.deck.count("\nop\n") == 2 * len(leakage.VARIANTS)
    assert "alter vc0_a dc=1.8" in job.deck
    assert "option gmin=1e-17 abstol=1e-20 vntol=1e-15" in job.deck
    # only the pfet has a terminal on VPWR or VPB
    assert len(job.figures) == 3 * 2 * 5 + 2 * 1 * len(PARAMETERS)


def test_zero_leakage_of_a_cell_with_devices_fails():
    figures = inverter_figures()
    for port in ("VPWR", "VPB"):
        figures[f"co12t_inv_1.nominal.s0.{port}"] = 0.0
    with pytest.raises(LeakageError, match="not positive"):
        leakage.collect(inverter(), TT, figures)


# ------------------------------------------------------------------------------
# Cells and tables
# ------------------------------------------------------------------------------

def test_missing_netlist(tmp_path):
    with pytest.raises(LeakageError, match="extracted netlist not found"):
        leakage.subject("co12t_inv_1", extracted=tmp_path)


def test_netlist_from_a_relative_folder_is_absolute(monkeypatch):
    monkeypatch.chdir(CASES.parent)
    item = leakage.subject("co12t_inv_1", extracted=Path("leakage"))
    assert item.netlist == CASES / "co12t_inv_1.spice"


def test_ports_that_differ_from_the_cell_table():
    with pytest.raises(LeakageError, match="differ from"):
        leakage.subject("co12t_xor2_1", extracted=CASES)


def test_unknown_cell():
    with pytest.raises(LeakageError, match="neither a co12t cell nor a kit cell"):
        leakage.subject("sky130_fd_sc_hd__nokit_1", extracted=CASES)


def test_table_round_trip(tmp_path):
    item = inverter()
    result = leakage.collect(item, TT, inverter_figures())
    path = tmp_path / "co12t_inv_1.csv"
    leakage.write_table(item, [result], path)
    table = leakage.read_table(path)
    assert table["tt"]["worst"][0] == "A=1"
    assert table["tt"]["least"][0] == "A=0"
    assert table["tt"]["mean"][1] == pytest.approx(result.mean, rel=1e-5, abs=0)
    assert set(table["tt"]["state"]) == {"A=0", "A=1"}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("2.64", "2.x4", 1), "is not a number"),
    (lambda text: text.replace(",mean,", ",median,"), "unknown entry"),
    (lambda text: "\n".join(line for line in text.splitlines()
                            if ",worst," not in line) + "\n", "has no worst row"),
    (lambda text: text.replace("tt,state,A=0,", "tt,state,A=0,1,", 1), "fields"),
    (lambda text: "", "not a leakage table"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    item = inverter()
    path = tmp_path / "co12t_inv_1.csv"
    leakage.write_table(item, [leakage.collect(item, TT, inverter_figures())], path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(LeakageError, match=message):
        leakage.read_table(path)


def test_missing_table(tmp_path):
    with pytest.raises(LeakageError, match="file not found"):
        leakage.read_table(tmp_path / "co12t_inv_1.csv")


def test_devices_alone_gate_only_the_inverter():
    item = replace(inverter(), name="co12t_xor2_1")
    result = leakage.collect(inverter(), TT, inverter_figures())
    result.device, result.device_state = 0.6, 1
    assert not any("alone" in problem for problem in leakage.problems(item, result))
    assert any("alone" in problem for problem in leakage.problems(inverter(), result))
    assert "60.00%*" in leakage.report({"co12t_xor2_1": [result]})


def test_quiet_devices():
    item = inverter()
    net, _, levels = leakage.net_levels(item, (0,))
    on, off = item.transistors[1], item.transistors[0]
    assert leakage.quiet(on, net, levels)
    assert not leakage.quiet(off, net, levels)


# ------------------------------------------------------------------------------
# Tie, with every device quiet
# ------------------------------------------------------------------------------

BOUND = leakage.QUIET_BOUND


def tie():
    return leakage.subject("co12t_conb_1", extracted=CASES)


def tie_figures(value=0.0, moved=None, terminals=0.0):
    """Figures of a study run on the tie case at tt, its state drawing value W."""
    figures = {}
    for variant in leakage.VARIANTS:
        current = value if variant != "gmin10" or moved is None else moved
        supplies = {"VPWR": current / TT.vdd, "VPB": 0.0, "VGND": -current / TT.vdd,
                    "VNB": 0.0}
        for port, level in supplies.items():
            figures[f"co12t_conb_1.{variant}.s0.{port}"] = level

    # Only the pfet has terminals on VPWR or VPB. Its drawn drain is VPWR.
    for key, level in device(id=-terminals / TT.vdd, vds=1e-16).items():
        figures[f"co12t_conb_1.nominal.s0.X1.{key}"] = level
    return figures


def test_tie_levels():
    item = tie()
    net, _, levels = leakage.net_levels(item, ())
    assert (levels[net["HI"]], levels[net["LO"]]) == (1, 0)
    assert all(leakage.quiet(transistor, net, levels) for transistor in item.transistors)
    assert leakage.all_quiet(item, ())
    assert not leakage.all_quiet(inverter(), (0,))


def test_quiet_state_at_zero_passes():
    result = leakage.collect(tie(), TT, tie_figures())
    assert [row[0] for row in result.rows] == ["none"]
    assert (result.worst, result.least, result.mean) == (0, 0, 0.0)
    assert (result.accounting, result.solver) == (0.0, 0.0)


@pytest.mark.parametrize("share", [0.99, -0.99])
def test_quiet_state_within_the_bound_is_reported_as_read(share):
    result = leakage.collect(tie(), TT, tie_figures(share * BOUND, terminals=share * BOUND))
    assert result.rows[0][2] == pytest.approx(share * BOUND, rel=1e-6, abs=0)
    assert result.mean == pytest.approx(share * BOUND, rel=1e-6, abs=0)
    assert leakage.problems(tie(), result) == []


def test_quiet_state_just_past_the_bound_fails():
    with pytest.raises(LeakageError, match="not positive, beyond the 1e-15 W of a quiet state"):
        leakage.collect(tie(), TT, tie_figures(-1.01 * BOUND))


def test_state_that_is_not_quiet_fails_at_zero_and_below():
    for value in (0.0, -1e-20):
        figures = inverter_figures()
        figures["co12t_inv_1.nominal.s1.VPWR"] = value / TT.vdd
        figures["co12t_inv_1.nominal.s1.VPB"] = 0.0
        with pytest.raises(LeakageError, match="A=1: leakage .* W is not positive$"):
            leakage.collect(inverter(), TT, figures)


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True),
                                          (-0.99, False), (-1.01, True)])
def test_quiet_state_solver_move_against_the_bound(share, fails):
    item = tie()
    result = leakage.collect(item, TT, tie_figures(moved=share * BOUND))
    assert any("tenfold" in problem for problem in leakage.problems(item, result)) == fails


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_quiet_state_accounting_against_the_bound(share, fails):
    item = tie()
    result = leakage.collect(item, TT, tie_figures(terminals=share * BOUND))
    assert any("terminals" in problem for problem in leakage.problems(item, result)) == fails


def test_quiet_state_above_the_bound_is_measured_as_any_other():
    item = tie()
    result = leakage.collect(item, TT, tie_figures(2 * BOUND, moved=2.1 * BOUND,
                                                   terminals=2 * BOUND))
    assert result.solver == pytest.approx(0.05, rel=1e-6, abs=0)
    assert result.accounting == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("values, worst, least", [
    ({0: -0.5 * BOUND, 1: 2e-12}, 1, 0),
    ({0: 2e-12, 1: -0.5 * BOUND}, 0, 1),
])
def test_worst_least_with_a_quiet_state_below_zero(values, worst, least):
    quiet = {number for number, value in values.items() if value < 0}
    assert leakage.summary(values, quiet)[:2] == (worst, least)


@pytest.mark.parametrize("values, silent", [
    ({0: -0.5 * BOUND, 1: 2e-12}, set()),
    ({0: -1.01 * BOUND, 1: 2e-12}, {0}),
    ({0: -0.5 * BOUND, 1: 2e-12}, {1}),
])
def test_worst_least_refuses_negative_states_that_are_not_quiet(values, silent):
    with pytest.raises(LeakageError, match="negative"):
        leakage.summary(values, silent)


def test_tie_adds_nothing_to_the_devices_alone():
    assert leakage.device_job([tie()], TT, "alone").figures == []
    both = leakage.device_job([inverter(), tie()], TT, "alone")
    assert both.figures == leakage.device_job([inverter()], TT, "alone").figures
    assert "c1s0" not in both.deck
    result = leakage.collect(tie(), TT, tie_figures())
    assert leakage.device_check(tie(), result, {}) == (None, None)
    assert leakage.problems(tie(), result) == []


def test_study_of_the_tie_alone_runs_no_device_deck(monkeypatch, tmp_path):
    decks = []

    def run_all(jobs, runs):
        decks.extend(job.name for job in jobs)
        return [tie_figures() for _ in jobs]

    monkeypatch.setattr(leakage.spice, "run_all", run_all)
    results, found = leakage.study(["co12t_conb_1"], [TT], extracted=CASES,
                                   output=tmp_path, runs=tmp_path)
    assert decks == ["leakage/tt"]
    assert results["co12t_conb_1"][0].device is None
    assert results["co12t_conb_1"][0].device_state is None
    assert found == []
    assert "co12t_conb_1" in leakage.report(results)
    assert leakage.read_table(tmp_path / "co12t_conb_1.csv")["tt"]["worst"] == ("none", 0.0)


def test_study_misses_a_figure_of_a_device_that_is_not_quiet(monkeypatch, tmp_path):
    def run_all(jobs, runs):
        return [inverter_figures() if job.name == "leakage/tt" else {} for job in jobs]

    monkeypatch.setattr(leakage.spice, "run_all", run_all)
    with pytest.raises(LeakageError, match="A=0: no figure of X0 alone"):
        leakage.study(["co12t_inv_1"], [TT], extracted=CASES, output=tmp_path,
                      runs=tmp_path)


# ------------------------------------------------------------------------------
# Test bugs on a copy
# ------------------------------------------------------------------------------

STUDY = """
import sys
from pathlib import Path
from cotune import leakage, spice

results, found = leakage.study(["co12t_inv_1"], [spice.corner("tt")],
                               extracted=Path("tests/cases/leakage").resolve(),
                               output=Path("build/leakage").resolve(),
                               runs=Path("build/runs").resolve())
result = results["co12t_inv_1"][0]
print("worst", result.rows[result.worst][0])
for problem in found:
    print("problem", problem)
sys.exit(1 if found else 0)
"""


def test_lost_vpb_fails_the_devices_alone(tmp_path):
    root = patched_copy(tmp_path, "leakage_lost_vpb.patch",
                        ("cotune", "tech", "signoff", "tests/cases/leakage"))
    done = run_python(root, STUDY)
    assert done.returncode == 1, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "worst A=0"
    assert len(lines) == 2
    assert lines[1].startswith("problem co12t_inv_1 tt: state A=1 differs from its "
                               "devices alone by ")
