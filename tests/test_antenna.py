# ------------------------------------------------------------------------------
# test_antenna.py : antenna areas of signal pins
# ------------------------------------------------------------------------------

import pytest

from cotune import ROOT, antenna, layout, lef
from cotune.antenna import AntennaError, areas, compare, extracted_areas, lef_areas
from cotune.rules import Cell, load_cells, load_rules

CASES = ROOT / "tests" / "cases" / "antenna"
RULES = load_rules()
CELLS = load_cells()
SIZES = {"wn": 0.52, "ln": 0.15, "wp": 1.00, "lp": 0.18}
INVERTER = Cell("inv2", ("Y = !A",), ("A", "Y", "VPWR", "VGND", "VPB", "VNB"), True, ())


# ------------------------------------------------------------------------------
# Drawn geometry
# ------------------------------------------------------------------------------

# A drives both gates: 0.52 x 0.15 + 1.00 x 0.18 = 0.258 um2. The drain contact
# sits 0.18 / 2 + 0.055 + 0.085 = 0.23 um right of the gate centre, and the
# diffusion ends 0.125 um beyond it, so the nfet drain runs 0.355 - 0.075 =
# 0.28 um and the pfet drain 0.355 - 0.09 = 0.265 um from the gate edge. Y
# holds 0.52 x 0.28 + 1.00 x 0.265 = 0.4106 um2.
def test_inverter_hand_figures():
    canvas = layout.draw("co12t_inv_1", RULES, dict(SIZES))
    assert areas(canvas) == {"A": (0.258, 0.0), "Y": (0.0, 0.4106)}
    text = lef.macro_text(canvas, CELLS["co12t_inv_1"])
    assert "ANTENNAGATEAREA 0.258000 ;" in text.split("END A")[0]
    assert "ANTENNADIFFAREA 0.410600 ;" in text.split("END A")[1].split("END Y")[0]


# Core pair 0.52 and 0.84 um, inverter pair 0.42 and 0.42 um, all 0.15 um long,
# as the hand-sized default has them.
def test_xor_input_drives_core_and_inverter():
    default = ROOT / "cells" / "co12t_xor2_1" / "default.toml"
    canvas = layout.draw("co12t_xor2_1", RULES, layout.load_sizes("co12t_xor2_1", default))
    found = areas(canvas)
    assert found["A"] == (pytest.approx((0.52 + 0.84 + 0.42 + 0.42) * 0.15), 0.0)
    assert found["B"] == found["A"]


def test_net_names_on_shapes_are_not_trusted():
    canvas = layout.draw("co12t_inv_1", RULES, dict(SIZES))
    for shape in canvas.shapes:
        if shape.layer == "licon1.drawing":
            shape.net = "A" if shape.net == "Y" else "Y"
    assert areas(canvas) == {"A": (0.258, 0.0), "Y": (0.0, 0.4106)}


def test_cut_strap_loses_the_drain():
    canvas = layout.draw("co12t_inv_1", RULES, dict(SIZES))
    canvas.shapes = [shape for shape in canvas.shapes
                     if not (shape.layer == "licon1.drawing" and shape.net == "Y"
                             and shape.box[1] < 1.0)]
    assert areas(canvas)["Y"] == (0.0, pytest.approx(1.00 * 0.265))


def test_pin_without_li1_fails():
    canvas = layout.draw("co12t_inv_1", RULES, dict(SIZES))
    canvas.shapes = [shape for shape in canvas.shapes
                     if not (shape.layer == "li1.drawing" and shape.net == "A")]
    with pytest.raises(AntennaError, match="pin A lies on no li1"):
        areas(canvas)


def test_pin_reaching_nothing_fails():
    canvas = layout.draw("co12t_inv_1", RULES, dict(SIZES))
    canvas.shapes = [shape for shape in canvas.shapes
                     if not (shape.layer == "licon1.drawing" and shape.net == "A")]
    with pytest.raises(ValueError, match="pin A reaches no gate and no diffusion"):
        lef.macro_text(canvas, CELLS["co12t_inv_1"])


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

# A: 2 x 0.5 x 0.15 + 1.0 x 0.25 = 0.4 um2. Y: drain of X0 (0.1), source of
# X1 (0.05) and drain of X2 (0.3), 0.45 um2.
def test_extracted_hand_figures():
    found = extracted_areas(CASES / "inverter.spice", INVERTER)
    assert found == {"A": (0.4, 0.0), "Y": (0.0, 0.45)}


@pytest.mark.parametrize("name, message", [
    ("garbled_area.spice", "ad=0.1u0 is not a number"),
    ("no_source_area.spice", "X1: no as"),
    ("resistor.spice", "resistors in the netlist are not traced"),
    ("no_port.spice", "no_port.spice: A is not a port"),
    ("empty.spice", "no subcircuit inv2"),
    ("missing.spice", "netlist not found"),
])
def test_unreadable_netlists_fail(name, message):
    with pytest.raises(AntennaError, match=message):
        extracted_areas(CASES / name, INVERTER)


# ------------------------------------------------------------------------------
# Written LEF against extraction
# ------------------------------------------------------------------------------

def test_lef_reader():
    assert lef_areas(CASES / "inverter.lef", INVERTER) == {"A": (0.4, 0.0), "Y": (0.0, 0.45)}


@pytest.mark.parametrize("old, new, message", [
    ("ANTENNAGATEAREA 0.400000 ;", "ANTENNAGATEAREA 0.4O0000 ;", "unreadable line"),
    ("ANTENNAGATEAREA 0.400000 ;", "ANTENNAGATEAREA 0.400000", "unreadable line"),
    ("  PIN Y\n", "  PIN Z\n", "no pin Y"),
])
def test_garbled_lef_fails(old, new, message, tmp_path):
    path = tmp_path / "inverter.lef"
    path.write_text((CASES / "inverter.lef").read_text().replace(old, new))
    with pytest.raises(AntennaError, match=message):
        lef_areas(path, INVERTER)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(AntennaError, match="file not found"):
        lef_areas(tmp_path / "inverter.lef", INVERTER)


@pytest.mark.parametrize("step, faults", [(0.9e-4, 0), (1.1e-4, 1)])
def test_tolerance_edge(step, faults):
    stated = {"A": (0.4, 0.0), "Y": (0.0, 0.45)}
    for moved in ({"A": (0.4 + step, 0.0), "Y": (0.0, 0.45)},
                  {"A": (0.4, 0.0), "Y": (0.0, 0.45 - step)}):
        assert len(compare(stated, moved, INVERTER)) == faults
        assert len(compare(moved, stated, INVERTER)) == faults


def test_pin_with_no_area_is_a_fault():
    empty = {"A": (0.0, 0.0), "Y": (0.0, 0.45)}
    assert compare(empty, empty, INVERTER) == ["inv2: A has no antenna area"]


def test_command_on_the_cases(tmp_path, monkeypatch, capsys):
    table = dict(CELLS, inv2=INVERTER)
    monkeypatch.setattr(antenna, "load_cells", lambda: table)
    (tmp_path / "inv2.lef").write_text((CASES / "inverter.lef").read_text())
    (tmp_path / "inv2.spice").write_text((CASES / "inverter.spice").read_text())
    arguments = ["inv2", "--lef", str(tmp_path), "--netlists", str(tmp_path)]
    assert antenna.main(arguments) == 0
    (tmp_path / "inv2.lef").write_text(
        (CASES / "inverter.lef").read_text().replace("0.450000", "0.900000"))
    assert antenna.main(arguments) == 1
    assert "Y diffusion area 0.9000 in the LEF, 0.4500 extracted" in capsys.readouterr().err
    assert antenna.main(["co12t_nokit_1"]) == 1
