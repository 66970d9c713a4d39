# ------------------------------------------------------------------------------
# test_compare.py : comparison with the kit tests
# ------------------------------------------------------------------------------

import pytest

from cotune import compare
from cotune.compare import CompareError
from cotune.rules import load_cells

CELLS = load_cells()
XNOR = "sky130_fd_sc_hd__xnor2_1"
NOR2B = "sky130_fd_sc_hd__nor2b_1"


def tables(xnor, nor2b):
    return {XNOR: {"tt": {"state": xnor}}, NOR2B: {"tt": {"state": nor2b}}}


def test_comparator_against_xnor2_and_nor2b_state_by_state():
    xnor = {"A=0 B=0": 1.0, "A=0 B=1": 2.0, "A=1 B=0": 3.0, "A=1 B=1": 4.0}
    nor2b = {"A=0 B_N=0": 10.0, "A=0 B_N=1": 20.0, "A=1 B_N=0": 30.0, "A=1 B_N=1": 40.0}
    found = compare.kit_states(CELLS["co12t_cmp1_1"], (XNOR, NOR2B),
                               tables(xnor, nor2b), "tt")

    # nor2b_1 A is driven by B and B_N by A
    assert found == {"A=0 B=0": 11.0, "A=0 B=1": 32.0, "A=1 B=0": 23.0, "A=1 B=1": 44.0}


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
