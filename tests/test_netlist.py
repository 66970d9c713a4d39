# ------------------------------------------------------------------------------
# test_netlist.py : schematic netlister tests
# ------------------------------------------------------------------------------

import re

import pytest

from cotune import ROOT
from cotune.netlist import CELLS_DIR, NetlistError, main, netlist
from cotune.rules import RULES_PATH

CASES = ROOT / "tests" / "cases" / "netlist"
BINS = CASES / "bins.toml"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"


MISNAMED = ("finger W=0.415 um is extracted as sky130_fd_pr__nfet_01v8, which has no bin "
            "there (signoff/pending, sizing:narrow_pull_down)")


def run(tmp_path, cell="co12t_inv_1", cells=CELLS_DIR, sizes=None, rules=RULES_PATH):
    sizes = CASES / "sizes" / f"{sizes}.toml" if sizes else None
    path = netlist(cell, cells=cells, output=tmp_path, sizes=sizes, rules=rules, bins=BINS)
    return path.read_text().splitlines()


def without_misnamed_widths(folder):
    """A copy of the rule table with an empty list of misnamed widths."""
    text, count = re.subn(r"^misnamed_pull_down\s*=\s*\[[^\]]*\]$",
                          "misnamed_pull_down  = []", RULES_PATH.read_text(),
                          flags=re.MULTILINE)
    assert count == 1
    path = folder / "co12t.toml"
    path.write_text(text)
    return path


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


# ------------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------------

def test_inverter(tmp_path):
    lines = run(tmp_path)
    assert lines[0].startswith("* co12t_inv_1")
    assert lines[1] == ".subckt co12t_inv_1 A Y VPWR VGND VPB VNB"
    assert lines[-1] == ".ends"
    assert {tuple(words[1:5]) for words in devices(lines)} == {
        ("Y", "A", "VPWR", "VPB"), ("Y", "A", "VGND", "VNB")}


def test_tap(tmp_path):
    assert run(tmp_path, "co12t_tap_1")[1:] == [
        ".subckt co12t_tap_1 VPWR VGND VPB VNB", ".ends"]


# ------------------------------------------------------------------------------
# Fingers and models
# ------------------------------------------------------------------------------

def test_folded_nfet(tmp_path):
    fingers = [words for words in devices(run(tmp_path, sizes="folded"))
               if words[3] == "VGND"]
    assert [words[0] for words in fingers] == ["XMN_1", "XMN_2"]
    assert all(words[5:] == [SPECIAL, "W=0.4", "L=0.15"] for words in fingers)


# The misnamed widths are taken out of the rule table, so that the model
# change itself is seen at 0.415 um.
@pytest.mark.parametrize("sizes, model, width", [
    ("edge", "sky130_fd_pr__nfet_01v8", "W=0.42"),
    ("narrow", SPECIAL, "W=0.415"),
])
def test_narrow_limit(tmp_path, sizes, model, width):
    rules = without_misnamed_widths(tmp_path)
    pull_down = [words for words in devices(run(tmp_path, sizes=sizes, rules=rules))
                 if words[3] == "VGND"]
    assert [words[5:7] for words in pull_down] == [[model, width]]


def test_folded_misnamed_fingers_without_the_refusal(tmp_path):
    rules = without_misnamed_widths(tmp_path)
    fingers = [words for words in devices(run(tmp_path, sizes="folded_misnamed", rules=rules))
               if words[3] == "VGND"]
    assert [words[5:] for words in fingers] == [[SPECIAL, "W=0.415", "L=0.15"]] * 2


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, cells, sizes, file, message", [
    ("co12t_inv_1", CELLS_DIR, "long", "long.toml", f"no {SPECIAL} bin"),
    ("co12t_inv_1", CELLS_DIR, "narrow", "narrow.toml", f"XMN {MISNAMED}"),
    ("co12t_inv_1", CELLS_DIR, "folded_misnamed", "folded_misnamed.toml", f"XMN {MISNAMED}"),
    ("co12t_inv_1", CELLS_DIR, "offgrid", "offgrid.toml", "off the 0.005 um grid"),
    ("co12t_inv_1", CELLS_DIR, "missing", "missing.toml", "'wn' (W of XMN) has no value"),
    ("co12t_inv_1", CELLS_DIR, "garbled", "garbled.toml", "garbled"),
    ("co12t_inv_1", CELLS_DIR, "absent", "absent.toml", "file not found"),
    ("swapped", CASES / "cells", None, "swapped.sch", "differs from"),
    ("unordered", CASES / "cells", None, "unordered.sym", "not listed in pinnumber order"),
    ("garbled", CASES / "cells", None, "garbled.sch", "not an xschem file"),
    ("co12t_none_1", CELLS_DIR, None, "co12t_none_1.sch", "file not found"),
])
def test_refused(tmp_path, cell, cells, sizes, file, message):
    stale = tmp_path / f"{cell}.spice"
    stale.write_text("stale\n")
    with pytest.raises(NetlistError) as error:
        run(tmp_path, cell, cells, sizes)
    assert str(error.value).startswith(f"{cell}: ")
    assert file in str(error.value) and message in str(error.value)
    assert not stale.exists()


@pytest.mark.parametrize("stops", ["", '"ss"'])
def test_bin_marks(tmp_path, stops):
    # The inverter's pfet finger lies in this bin, at its lower W edge.
    box = "w_min = 1.000\nw_max = 1.020\nl_min = 0.180\nl_max = 0.250\n"
    text = BINS.read_text()
    assert text.count(box + "stops = []") == 1
    bins = tmp_path / "bins.toml"
    bins.write_text(text.replace(box + "stops = []", box + f"stops = [{stops}]"))

    if not stops:
        path = netlist("co12t_inv_1", output=tmp_path, bins=bins)
        assert "XMP Y A VPWR VPB" in path.read_text()
        return
    with pytest.raises(NetlistError) as error:
        netlist("co12t_inv_1", output=tmp_path, bins=bins)
    assert ("XMP finger W=1 L=0.18 um lies in bin sky130_fd_pr__pfet_01v8_hvt "
            "W 1-1.02 L 0.18-0.25 um") in str(error.value)
    assert str(error.value).endswith("which stops ngspice at ss")


def test_command_line_fails(tmp_path, capsys):
    assert main(["co12t_none_1", "-o", str(tmp_path)]) == 1
    assert "co12t_none_1" in capsys.readouterr().err


# The output goes to the test's own folder, because a failed netlist removes
# the one it would have written.
def test_xschemrc_follows_the_kit_variable(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(NetlistError, match="nokit/libs.tech/xschem/xschemrc: kit xschemrc not found"):
        netlist("co12t_inv_1", output=tmp_path)
