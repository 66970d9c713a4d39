# ------------------------------------------------------------------------------
# test_signoff_config.py : sign-off ports follow the cell table
# ------------------------------------------------------------------------------

import tomllib

import pytest

from cotune import ROOT
from cotune.rules import load_cells

CONFIG = ROOT / "signoff" / "cotune.toml"
LIMITS = ROOT / "signoff" / "cotune.limits.toml"


def config_ports(text):
    return {entry["name"]: tuple(entry["ports"].split())
            for entry in tomllib.loads(text).get("cell", [])}


def port_faults(text, cells):
    ports = config_ports(text)
    faults = [f"{name}: no [[cell]] entry" for name in cells if name not in ports]
    faults += [f"{name}: ports {' '.join(ports[name])} differ from the cell table"
               for name in cells if name in ports and ports[name] != cells[name].ports]
    return faults


def test_ports_equal_cell_table():
    assert port_faults(CONFIG.read_text(), load_cells()) == []


def test_swapped_pair_is_caught():
    text = CONFIG.read_text().replace('"A B GT EQ VPWR', '"B A GT EQ VPWR')
    assert text != CONFIG.read_text()
    assert port_faults(text, load_cells()) == [
        "co12t_cmp1_1: ports B A GT EQ VPWR VGND VPB VNB differ from the cell table"]


def test_missing_entry_is_caught():
    text = CONFIG.read_text().replace('name  = "co12t_tap_1"', 'name  = "co12t_tap_2"')
    assert "co12t_tap_1: no [[cell]] entry" in port_faults(text, load_cells())


def test_limits_cells_equal_cell_table():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    assert sorted(limits["library"]["cells"]) == sorted(load_cells())


def test_garbled_config_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        config_ports('[[cell]]\nname = "co12t_inv_1\n')
