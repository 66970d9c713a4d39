# ------------------------------------------------------------------------------
# test_inputs.py : input pins drive gates only
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from cotune import inputs
from cotune.rules import RuleError, load_cells

CASES = Path(__file__).parent / "cases" / "inputs"
CELLS = load_cells()


def test_inverter_through_wire_resistance():
    assert inputs.check(CASES / "inverter.spice", CELLS["co12t_inv_1"]) == []


def test_pass_gate_input_reaches_drains():
    faults = inputs.check(CASES / "pass_gate.spice", CELLS["co12t_xor2_1"])
    assert any("input B reaches the source of X4" in fault for fault in faults)
    assert any("input B reaches the source of X5" in fault for fault in faults)
    assert not any("input A" in fault for fault in faults)


def test_input_with_no_gate():
    faults = inputs.check(CASES / "open_input.spice", CELLS["co12t_inv_1"])
    assert faults == ["co12t_inv_1: input A drives no gate"]


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "unexpected element"),
    ("unterminated.spice", "has no .ends"),
    ("missing.spice", "netlist not found"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(RuleError, match=message):
        inputs.check(CASES / name, CELLS["co12t_inv_1"])


def test_wrong_subcircuit_fails():
    with pytest.raises(RuleError, match="no subcircuit co12t_xor2_1"):
        inputs.check(CASES / "inverter.spice", CELLS["co12t_xor2_1"])
