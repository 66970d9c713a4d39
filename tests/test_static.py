# ------------------------------------------------------------------------------
# test_static.py : static node check tests
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from cotune import static
from cotune.netlist import netlist
from cotune.rules import SUPPLIES, Cell, RuleError, load_cells

CASES = Path(__file__).parent / "cases" / "static"
CELLS = load_cells()


def made_cell(name, function, signals):
    return Cell(name, (function,), tuple(signals.split()) + SUPPLIES, False, ())


NAND2 = made_cell("co12t_nand2_1", "Y = !(A & B)", "A B Y")
EINV = made_cell("co12t_einv_1", "Z = !A", "A TE_B Z")
LATCH = Cell("co12t_latch_1", ("Q = Q", "QN = !Q"), ("Q", "QN") + SUPPLIES, False, ())
RING = made_cell("co12t_ring_1", "X = !X", "X")


def ties(count):
    functions = sum(((f"HI{k} = 1", f"LO{k} = 0") for k in range(1, count + 1)), ())
    ports = sum(((f"HI{k}", f"LO{k}") for k in range(1, count + 1)), ())
    return Cell(f"co12t_ties{count}_1", functions, ports + SUPPLIES, False, ())


def levels_without_inputs(path, cell):
    net, switches = static.read_cell(path, cell)
    driven = {net["VPWR"]: {1}, net["VGND"]: {0}}
    return static.evaluate(sorted(set(net.values())), switches, driven)


# ------------------------------------------------------------------------------
# Static cells
# ------------------------------------------------------------------------------

def test_inverter_schematic(tmp_path):
    path = netlist("co12t_inv_1", output=tmp_path)
    assert static.check(path, CELLS["co12t_inv_1"]) == ([], 2)


def test_tap_has_nothing_to_check(tmp_path):
    path = netlist("co12t_tap_1", output=tmp_path)
    assert static.check(path, CELLS["co12t_tap_1"]) == ([], 0)


@pytest.mark.parametrize("name", ["co12t_xor2_1", "co12t_xnor2_1", "co12t_cmp1_1"])
def test_library_schematics(name, tmp_path):
    path = netlist(name, output=tmp_path)
    assert static.check(path, CELLS[name]) == ([], 4)


def test_twelve_transistor_xor():
    assert static.check(CASES / "xor2.spice", CELLS["co12t_xor2_1"]) == ([], 4)


def test_extracted_net_in_two_pieces():
    net, switches = static.read_cell(CASES / "extracted.spice", CELLS["co12t_buf_2"])
    assert net["x1_n.2"] == "x1_n"
    assert [switch.conducts for switch in switches] == [1, 0, 1, 0]
    assert static.check(CASES / "extracted.spice", CELLS["co12t_buf_2"]) == ([], 2)


# ------------------------------------------------------------------------------
# Nets decided through feedback
# ------------------------------------------------------------------------------

def test_tie_schematic(tmp_path):
    path = netlist("co12t_conb_1", output=tmp_path)
    assert static.check(path, CELLS["co12t_conb_1"]) == ([], 1)
    state = levels_without_inputs(path, CELLS["co12t_conb_1"])
    assert (state.value["HI"], state.value["LO"]) == (1, 0)
    assert (state.assumed, state.consistent) == (("HI", "LO"), 1)


def test_latch_holds_two_states():
    faults, _ = static.check(CASES / "latch.spice", LATCH)
    assert faults == [
        "co12t_latch_1: no inputs: node Q is undecided "
        "(gate QN has no value, 2 of 4 assignments hold)",
        "co12t_latch_1: no inputs: node QN is undecided "
        "(gate Q has no value, 2 of 4 assignments hold)"]


def test_ring_holds_no_state():
    faults, _ = static.check(CASES / "ring.spice", RING)
    assert faults == ["co12t_ring_1: no inputs: node X is undecided (gate b has no value)",
                      "co12t_ring_1: no inputs: node a is undecided (gate X has no value)",
                      "co12t_ring_1: no inputs: node b is undecided (gate a has no value)"]
    state = levels_without_inputs(CASES / "ring.spice", RING)
    assert (state.assumed, state.consistent) == (("X", "a", "b"), 0)


# With A=0 B=1 the joined inputs are driven to both levels, so the inverter's
# gate has no value. It is no feedback net, and the tie beside it must still
# be decided.
def test_tie_beside_inputs_driven_to_both_levels():
    cell = Cell("co12t_tieinv_1", ("Y = !A", "HI = 1", "LO = 0"),
                ("A", "B", "Y", "HI", "LO") + SUPPLIES, False, ())
    faults, vectors = static.check(CASES / "tie_beside_shorted_inputs.spice", cell)
    assert vectors == 4
    assert faults == ["co12t_tieinv_1: A=0 B=1: node Y is undecided (gate A has no value)",
                      "co12t_tieinv_1: A=0 B=1: short (B against A)",
                      "co12t_tieinv_1: A=1 B=0: node Y is undecided (gate A has no value)",
                      "co12t_tieinv_1: A=1 B=0: short (A against B)"]

    net, switches = static.read_cell(CASES / "tie_beside_shorted_inputs.spice", cell)
    driven = {net["VPWR"]: {1}, net["VGND"]: {0}, net["A"]: {0, 1}}
    state = static.evaluate(sorted(set(net.values())), switches, driven)
    assert (state.value["HI"], state.value["LO"]) == (1, 0)
    assert (state.assumed, state.consistent) == (("HI", "LO"), 1)


# Four ties leave 8 gate nets without a value, which is the limit. Five leave
# 10, and they are not tried although exactly one assignment would hold.
def test_ties_at_the_limit_are_decided():
    assert static.ASSUMED_LIMIT == 8
    faults, _ = static.check(CASES / "ties4.spice", ties(4))
    assert faults == []


def test_ties_past_the_limit_fail():
    faults, _ = static.check(CASES / "ties5.spice", ties(5))
    assert len(faults) == 10
    assert faults[0] == ("co12t_ties5_1: no inputs: node HI1 is undecided (10 gate nets "
                         "have no value, more than the 8 that are tried)")
    state = levels_without_inputs(CASES / "ties5.spice", ties(5))
    assert len(state.assumed) == 10 and state.consistent is None


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_nand_stack_node_floats():
    faults, _ = static.check(CASES / "nand2.spice", NAND2)
    assert faults == ["co12t_nand2_1: A=0 B=0: node m floats"]


def test_pseudo_nmos_fights():
    faults, _ = static.check(CASES / "pseudo_nmos.spice", CELLS["co12t_inv_1"])
    assert faults == ["co12t_inv_1: A=1: node Y fights (VPWR against VGND)"]


def test_three_state_output_floats():
    faults, _ = static.check(CASES / "three_state.spice", EINV)
    output = [fault for fault in faults if "node Z" in fault]
    assert output == ["co12t_einv_1: A=0 TE_B=1: node Z floats",
                      "co12t_einv_1: A=1 TE_B=1: node Z floats"]


def test_node_behind_floating_gate_is_undecided():
    faults, _ = static.check(CASES / "undecided.spice", CELLS["co12t_buf_2"])
    assert faults == ["co12t_buf_2: A=0: node X is undecided (gate n has no value)",
                      "co12t_buf_2: A=0: node n floats"]


def test_input_shorted_to_rail():
    cell = made_cell("co12t_short_1", "Y = !A", "A B Y")
    path = CASES / "shorted_input.spice"
    faults, _ = static.check(path, cell)
    assert faults == ["co12t_short_1: A=1 B=1: short through XMS (A against VGND)"]


# ------------------------------------------------------------------------------
# Netlists that cannot be checked
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "garbled.spice:7: not a transistor line"),
    ("garbled_resistor.spice", "garbled_resistor.spice:8: not a resistor line"),
    ("no_devices.spice", "has inputs but no transistor"),
    ("missing.spice", "missing.spice: netlist not found"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(RuleError, match=message):
        static.check(CASES / name, CELLS["co12t_inv_1"])


def test_wrong_subcircuit_fails():
    with pytest.raises(RuleError, match="xor2.spice: no subcircuit co12t_inv_1"):
        static.check(CASES / "xor2.spice", CELLS["co12t_inv_1"])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_passes(tmp_path, capsys):
    netlist("co12t_inv_1", output=tmp_path)
    netlist("co12t_tap_1", output=tmp_path)
    code = static.main(["co12t_inv_1", "co12t_tap_1", "--netlists", str(tmp_path)])
    assert code == 0
    summary = capsys.readouterr().out
    assert "2 cells (1 with nothing to check), 2 input vectors" in summary


def test_command_fails_on_fault(tmp_path, capsys):
    shutil.copyfile(CASES / "pseudo_nmos.spice", tmp_path / "co12t_inv_1.spice")
    assert static.main(["co12t_inv_1", "--netlists", str(tmp_path)]) == 1
    assert "node Y fights" in capsys.readouterr().err


def test_command_fails_on_missing_netlist(tmp_path, capsys):
    assert static.main(["co12t_inv_1", "--netlists", str(tmp_path)]) == 1
    assert "co12t_inv_1.spice: netlist not found" in capsys.readouterr().err
