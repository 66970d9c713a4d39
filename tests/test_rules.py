# ------------------------------------------------------------------------------
# test_rules.py : rule table and cell table readers
# ------------------------------------------------------------------------------

import pytest

from cotune import layout
from cotune.rules import CELLS_PATH, RULES_PATH, RuleError, load_cells, load_rules


def test_tables_load():
    rules = load_rules()
    assert rules["row"]["height"] == pytest.approx(12 * rules["row"]["track_pitch"])
    assert len(load_cells()) == 11


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("height      = 4.08", "height      = 4.083"), "off the"),
    (lambda text: text.replace("height      = 4.08", "height      = 4.42"), "tracks times"),
    (lambda text: text.replace("nwell_bottom", "nwell_base"), "missing key 'nwell_bottom'"),
    (lambda text: text.replace("[row]", "[row"), "co12t.toml"),
])
def test_bad_rule_table_fails(edit, message, tmp_path):
    path = tmp_path / "co12t.toml"
    path.write_text(edit(RULES_PATH.read_text()))
    with pytest.raises(RuleError, match=message):
        load_rules(path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('"A Y VPWR VGND VPB VNB"', '"A Y VGND VPWR VPB VNB"', 1),
     "must end with"),
    (lambda text: text.replace('name     = "co12t_inv_4"', 'name     = "co12t_inv_1"'),
     "listed twice"),
    (lambda text: text.replace('["Y = !A"]', '["Z = !A"]', 1), "output Z is not a port"),
    (lambda text: text.replace("[[cell]]", "[[cell]", 1), "cells.toml"),
    (lambda text: "", "no \\[\\[cell\\]\\] entries"),
])
def test_bad_cell_table_fails(edit, message, tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(edit(CELLS_PATH.read_text()))
    with pytest.raises(RuleError, match=message):
        load_cells(path)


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
