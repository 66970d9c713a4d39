# ------------------------------------------------------------------------------
# test_rules.py : rule table and cell table readers
# ------------------------------------------------------------------------------

import pytest

from cotune import layout
from cotune.rules import (BINS_PATH, CELLS_PATH, RULES_PATH, Bin, RuleError, load_bins,
                          load_cells, load_rules)

PFET = "sky130_fd_pr__pfet_01v8_hvt"
MISNAMED = "misnamed_pull_down  = [0.415]\n"
PINS = 'kit_pins = { sky130_fd_sc_hd__nor2b_1 = { A = "B", B_N = "A" } }'
BIN_TEXT = f"""\
[[bin]]
model = "{PFET}"
w_min = 0.420
w_max = 0.550
l_min = 0.500
l_max = 1.000
stops = ["ss"]

[[bin]]
model = "{PFET}"
w_min = 0.550
w_max = 1.000
l_min = 0.500
l_max = 1.000
stops = []
"""


def misnamed(value):
    def edit(text):
        assert text.count(MISNAMED) == 1
        return text.replace(MISNAMED, f"misnamed_pull_down  = {value}\n")
    return edit


def test_tables_load():
    rules = load_rules()
    assert rules["row"]["height"] == pytest.approx(12 * rules["row"]["track_pitch"])
    assert len(load_cells()) == 11


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("height      = 4.08", "height      = 4.083"), "off the"),
    (lambda text: text.replace("height      = 4.08", "height      = 4.42"), "tracks times"),
    (lambda text: text.replace("nwell_bottom", "nwell_base"), "missing key 'nwell_bottom'"),
    (lambda text: text.replace("max_length", "max_gate"), "missing key 'max_length'"),
    (lambda text: text.replace("[row]", "[row"), "co12t.toml"),
    (misnamed("0.415"), "misnamed_pull_down must be a list"),
    (misnamed("[0.355]"), "0.355 is not a narrow pull-down width"),
    (misnamed("[0.42]"), "0.42 is not a narrow pull-down width"),
    (misnamed("[0.413]"), "0.413 is off the 0.005 um grid"),
    (misnamed('["0.415"]'), "'0.415' is not a width"),
    (misnamed("[true]"), "True is not a width"),
    (misnamed("[0.415, 0.36, 0.415]"), "0.415 is listed twice"),
    (misnamed("[0.415"), "co12t.toml"),
    (lambda text: text.replace(MISNAMED, ""), "missing key 'misnamed_pull_down'"),
])
def test_bad_rule_table_fails(edit, message, tmp_path):
    path = tmp_path / "co12t.toml"
    path.write_text(edit(RULES_PATH.read_text()))
    with pytest.raises(RuleError, match=message):
        load_rules(path)


@pytest.mark.parametrize("widths, loaded", [
    ("[]", []), ("[0.36]", [0.36]), ("[0.415, 0.36]", [0.415, 0.36])])
def test_misnamed_widths_at_their_limits_load(widths, loaded, tmp_path):
    path = tmp_path / "co12t.toml"
    path.write_text(misnamed(widths)(RULES_PATH.read_text()))
    assert load_rules(path)["devices"]["misnamed_pull_down"] == loaded


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('"A Y VPWR VGND VPB VNB"', '"A Y VGND VPWR VPB VNB"', 1),
     "must end with"),
    (lambda text: text.replace('name     = "co12t_inv_4"', 'name     = "co12t_inv_1"'),
     "listed twice"),
    (lambda text: text.replace('["Y = !A"]', '["Z = !A"]', 1), "output Z is not a port"),
    (lambda text: text.replace("[[cell]]", "[[cell]", 1), "cells.toml"),
    (lambda text: "", "no \\[\\[cell\\]\\] entries"),
    (lambda text: text.replace(PINS, 'kit_pins = "A"'), "kit_pins must be a table"),
    (lambda text: text.replace(PINS, PINS.replace("nor2b_1", "nor2b_2")),
     "kit_pins names sky130_fd_sc_hd__nor2b_2, which is not in kit"),
    (lambda text: text.replace(PINS, 'kit_pins = { sky130_fd_sc_hd__nor2b_1 = {} }'),
     "must be a table of kit pins"),
    (lambda text: text.replace(PINS, PINS.replace('B_N = "A"', 'B_N = "GT"')),
     "B_N = 'GT', which is not an input"),
])
def test_bad_cell_table_fails(edit, message, tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(edit(CELLS_PATH.read_text()))
    with pytest.raises(RuleError, match=message):
        load_cells(path)


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# The met3 entry is replaced by one of made-up values, so that no test types
# the platform's tracks. The li1 and met1 entries must follow the row.
def track(entry):
    def edit(text):
        lines = [line for line in text.splitlines(keepends=True) if line.startswith("met3 ")]
        assert len(lines) == 1
        return text.replace(lines[0], f"met3 = {entry}\n" if entry else "")
    return edit


MADE_UP = "x_offset = 0.10, x_pitch = 0.40, y_offset = 0.20, y_pitch = 0.30"


def made_up(value="0.10", into="0.10", more=""):
    return "{ " + MADE_UP.replace(value, into) + more + " }"


@pytest.mark.parametrize("entry, loaded", [
    (made_up(), (0.10, 0.40, 0.20, 0.30)),
    ("{ x_offset = 0.395, x_pitch = 0.40, y_offset = 0, y_pitch = 0.30 }",
     (0.395, 0.40, 0, 0.30)),
])
def test_tracks_at_their_limits_load(entry, loaded, tmp_path):
    path = tmp_path / "co12t.toml"
    path.write_text(track(entry)(RULES_PATH.read_text()))
    assert tuple(load_rules(path)["tracks"]["met3"].values()) == loaded


@pytest.mark.parametrize("entry, message", [
    ("", "\\[tracks\\]: missing key 'met3'"),
    ("0.10", "\\[tracks\\] met3 must be a table"),
    ("{ x_offset = 0.10, x_pitch = 0.40, y_offset = 0.20 }", "met3: missing key 'y_pitch'"),
    (made_up(more=", z_pitch = 0.30"), "met3: unknown key 'z_pitch'"),
    (made_up("0.10", "0.40"), "x_offset must lie from 0 to below x_pitch"),
    (made_up("0.20", "-0.005"), "y_offset must lie from 0 to below y_pitch"),
    (made_up("0.30", "0"), "y_pitch must be above 0"),
    (made_up("0.10", "0.102"), "x_offset = 0.102 is off the 0.005 um"),
    (made_up("0.10", '"0.10"'), "x_offset = '0.10' is not a length"),
    (made_up("0.10", "true"), "x_offset = True is not a length"),
])
def test_bad_tracks_fail(entry, message, tmp_path):
    path = tmp_path / "co12t.toml"
    path.write_text(track(entry)(RULES_PATH.read_text()))
    with pytest.raises(RuleError, match=message):
        load_rules(path)


# A row of made-up sites and pitches must bring its li1 and met1 tracks along.
@pytest.mark.parametrize("old, new, message", [
    ("site_width  = ", "site_width  = 0.5 #", "li1: x tracks must run every 0.5 um from 0.25 um"),
])
def test_tracks_follow_the_row(old, new, message, tmp_path):
    text = RULES_PATH.read_text()
    assert text.count(old) == 1
    path = tmp_path / "co12t.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(RuleError, match=message):
        load_rules(path)


def test_met1_tracks_follow_the_row(tmp_path):
    text = RULES_PATH.read_text()
    line = next(line for line in text.splitlines() if line.startswith("met1 "))
    path = tmp_path / "co12t.toml"
    path.write_text(text.replace(line, "met1 = { x_offset = 0.10, x_pitch = 0.40, "
                                      "y_offset = 0.10, y_pitch = 0.40 }"))
    with pytest.raises(RuleError, match="met1: y tracks must run every"):
        load_rules(path)


def test_tracks_table_is_required(tmp_path):
    path = tmp_path / "co12t.toml"
    text = RULES_PATH.read_text()
    assert text.count("[tracks]\n") == 1
    path.write_text(text.replace("[tracks]\n", ""))
    with pytest.raises(RuleError, match="missing key 'tracks'"):
        load_rules(path)


def test_kit_pins_reach_the_cell_record():
    cells = load_cells()
    assert cells["co12t_cmp1_1"].drivers("sky130_fd_sc_hd__nor2b_1") == {"A": "B", "B_N": "A"}
    assert cells["co12t_cmp1_1"].drivers("sky130_fd_sc_hd__xnor2_1") == {}
    assert [name for name, cell in cells.items() if cell.kit_pins] == ["co12t_cmp1_1"]


def test_missing_tables_fail(tmp_path):
    with pytest.raises(RuleError, match="file not found"):
        load_rules(tmp_path / "co12t.toml")
    with pytest.raises(RuleError, match="file not found"):
        load_cells(tmp_path / "cells.toml")


def test_layout_command_names_the_cell(tmp_path, capsys):
    status = layout.main(["co12t_xor9_1", "--gds", str(tmp_path), "--lef", str(tmp_path)])
    assert status == 1
    assert "co12t_xor9_1: not in the cell table" in capsys.readouterr().err
    assert not (tmp_path / "co12t_xor9_1.gds").exists()


# ------------------------------------------------------------------------------
# Model bins
# ------------------------------------------------------------------------------

def test_bins_load(tmp_path):
    path = tmp_path / "bins.toml"
    path.write_text(BIN_TEXT)
    assert load_bins(path) == [Bin(PFET, 0.42, 0.55, 0.5, 1.0, ("ss",)),
                               Bin(PFET, 0.55, 1.0, 0.5, 1.0, ())]
    assert all(entry.stops in ((), ("ss",)) for entry in load_bins(BINS_PATH))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('stops = ["ss"]', 'stops = "ss"'),
     "stops must be a list of corner names"),
    (lambda text: text.replace('stops = ["ss"]', "stops = [1]"),
     "stops must be a list of corner names"),
    (lambda text: text.replace('stops = ["ss"]', 'stops = ["nokit_corner"]'),
     "'nokit_corner', which is not a library corner"),
    (lambda text: text.replace('stops = ["ss"]', 'stops = ["ss", "ss"]'),
     "names a corner twice"),
    (lambda text: text.replace("stops = []\n", ""), r"\[\[bin\]\] 2: missing key 'stops'"),
    (lambda text: text.replace("stops = []", "stops = ["), "bins.toml"),
])
def test_garbled_bins_fail(edit, message, tmp_path):
    path = tmp_path / "bins.toml"
    path.write_text(edit(BIN_TEXT))
    with pytest.raises(RuleError, match=message):
        load_bins(path)
