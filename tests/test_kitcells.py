# ------------------------------------------------------------------------------
# test_kitcells.py : kit cells cut for the leakage study
# ------------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

import gdstk
import pytest

from cotune import ROOT, kit_name
from cotune.kitcells import (LIBRARY, KitError, kit_cells, kit_ports,
                             library_file, main, write_cells)

INVERTER = "sky130_fd_sc_hd__inv_1"
NOKIT = "sky130_fd_sc_hd__nokit_1"
VIEWS = ("gds", "lef", "spice")
GARBLE = "sky130_fd_sc_hd__inv_1 is cut by cotune.kitcells\n" * 4


def kit_copy(root, missing=None, garbled=None):
    """A PDK root linking the kit's views, with one left out or garbled."""
    for view in VIEWS:
        path = Path(root, kit_name(), "libs.ref", LIBRARY, view, f"{LIBRARY}.{view}")
        path.parent.mkdir(parents=True)
        if view == garbled:
            path.write_text(GARBLE)
        elif view != missing:
            path.symlink_to(library_file(view))
    return root


# ------------------------------------------------------------------------------
# Cells and views
# ------------------------------------------------------------------------------

def test_kit_cells_of_central_cells():
    assert kit_cells() == (
        "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__tapvpwrvgnd_1",
        "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xnor2_1",
        "sky130_fd_sc_hd__nor2b_1")


def test_signoff_config_lists_kit_cells():
    with open(ROOT / "signoff" / "kit.toml", "rb") as handle:
        config = tomllib.load(handle)
    assert tuple(config["library"]["cells"]) == kit_cells()


def test_cut_cell_reads_back(tmp_path):
    write_cells([INVERTER], tmp_path)
    (cell,) = gdstk.read_gds(tmp_path / f"{INVERTER}.gds").top_level()
    assert cell.name == INVERTER
    assert cell.get_polygons(layer=65, datatype=20)
    netlist = (tmp_path / f"{INVERTER}.spice").read_text()
    assert f".subckt {INVERTER} A VGND VNB VPB VPWR Y\n" in netlist
    assert netlist.count("sky130_fd_pr__") == 2


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def test_inverter_ports():
    ports = kit_ports(INVERTER)
    assert ports.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert (ports.inputs, ports.outputs) == (("A",), ("Y",))
    assert ports.supplies == ("VGND", "VNB", "VPB", "VPWR")


def test_nor2b_ports():
    ports = kit_ports("sky130_fd_sc_hd__nor2b_1")
    assert ports.ports == ("A", "B_N", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert (ports.inputs, ports.outputs) == (("A", "B_N"), ("Y",))


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        write_cells([INVERTER], tmp_path)


def test_wrong_kit_fails():
    with pytest.raises(KitError, match="nokit/.*file not found"):
        kit_ports(INVERTER, kit="nokit")


@pytest.mark.parametrize("view", VIEWS)
def test_missing_view_fails(monkeypatch, tmp_path, view):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path / "pdk", missing=view)))
    with pytest.raises(KitError, match=rf"\.{view}: file not found"):
        write_cells([INVERTER], tmp_path / "kit")
    assert not (tmp_path / "kit").exists()


@pytest.mark.parametrize("view, message", [
    ("gds", "not a readable GDS file"),
    ("lef", "no MACRO, not a LEF file"),
    ("spice", "no .subckt, not a SPICE netlist"),
])
def test_garbled_view_fails(monkeypatch, tmp_path, view, message):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path / "pdk", garbled=view)))
    with pytest.raises(KitError, match=message):
        write_cells([INVERTER], tmp_path / "kit")


def test_cell_not_in_kit_fails(tmp_path):
    with pytest.raises(KitError, match=f"no cell {NOKIT}"):
        write_cells([INVERTER, NOKIT], tmp_path)
    assert os.listdir(tmp_path) == []
    with pytest.raises(KitError, match=f"no .subckt {NOKIT}"):
        kit_ports(NOKIT)


def test_command_fails_cell_not_in_kit(capsys):
    assert main([NOKIT]) == 1
    assert capsys.readouterr().err.startswith("error: ")


def test_kit_views_follow_the_kit_variable(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert library_file("gds").parts[-5:-3] == ("nokit", "libs.ref")
    with pytest.raises(KitError):
        kit_ports(INVERTER)
