# ------------------------------------------------------------------------------
# test_lef.py : reading cell abstracts back and counting access points
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from cotune import layout, lef
from cotune.rules import load_cells, load_rules

RULES = load_rules()
CELLS = load_cells()
CASES = Path(__file__).parent / "cases" / "lef"
MADE_UP = (CASES / "two_points.lef").read_text()


def test_made_up_cell():
    macro = lef.parse_macro(MADE_UP)
    assert (macro.name, macro.width, macro.height) == ("made_up_1", 0.92, 4.08)
    assert macro.pins["A"] == {"li1": [(0.145, 1.105, 0.775, 1.275)]}
    assert macro.obstructions == {"met1": [(0.805, 3.0, 0.9, 3.1)]}
    assert len(macro.boxes("met1")) == 3
    assert lef.access_counts(macro, ["A", "Y"], RULES) == {"A": 2, "Y": 1}


# The obstruction grows toward the point (0.69, 1.19): its landing ends at
# 0.85 um, so an obstruction from 0.99 um keeps the met1 space and one from
# 0.985 um does not.
@pytest.mark.parametrize("left, expected", [(0.99, 2), (0.985, 1)])
def test_obstruction_just_past_the_space(left, expected):
    text = MADE_UP.replace("RECT 0.805 3.000 0.900 3.100 ;",
                           f"RECT {left:.3f} 1.100 1.200 1.300 ;")
    macro = lef.parse_macro(text)
    assert lef.access_counts(macro, ["A"], RULES) == {"A": expected}


@pytest.mark.parametrize("cell", sorted(layout.GENERATORS))
def test_counts_of_drawn_cells_match_the_generator(cell, tmp_path):
    canvas = layout.draw(cell, RULES)
    path = tmp_path / f"{cell}.lef"
    lef.write_macro(canvas, CELLS[cell], path)
    macro = lef.read_macro(path)
    signals = CELLS[cell].signals
    assert lef.access_counts(macro, signals, RULES) == \
        {net: len(layout.pin_points(canvas, net)) for net in signals}


@pytest.mark.parametrize("old, new, message", [
    ("RECT 0.145 1.105 0.775 1.275 ;", "RECT 0.145 1.105 0.775 ;", "four numbers"),
    ("RECT 0.145 1.105 0.775 1.275 ;", "RECT 0.145 1.105 0.775 x ;", "is not a number"),
    ("RECT 0.145 1.105 0.775 1.275 ;", "RECT 0.775 1.105 0.145 1.275 ;", "is empty"),
    ("RECT 0.145 1.105 0.775 1.275 ;", "RECT 0.145 1.105 0.775 nan ;", "is not a number"),
    ("  SIZE 0.920 BY 4.080 ;\n", "", "has no SIZE"),
    ("  SIZE 0.920 BY 4.080 ;", "  SIZE 0.920 4.080 ;", "SIZE W BY H"),
    ("END made_up_1\n", "", "END LIBRARY does not close"),
    ("    END\n  END A", "  END A", "does not close"),
    ("  CLASS CORE ;", "  PROPERTY x ;", "PROPERTY is not read"),
    ("  PIN Y\n", "  PIN A\n", "PIN needs one new name"),
], ids=["three", "word", "empty", "nan", "no_size", "bad_size", "no_end", "unclosed",
        "unknown", "twice"])
def test_garbled_abstract_fails(old, new, message):
    assert old in MADE_UP
    with pytest.raises(lef.LefError, match=message):
        lef.parse_macro(MADE_UP.replace(old, new, 1))


def test_missing_pin_and_file_fail(tmp_path):
    macro = lef.parse_macro(MADE_UP)
    with pytest.raises(lef.LefError, match="no PIN B"):
        lef.access_counts(macro, ["A", "B"], RULES)
    with pytest.raises(lef.LefError, match="no li1 box"):
        lef.access_counts(macro, ["VPWR"], RULES)
    with pytest.raises(lef.LefError, match="gone.lef"):
        lef.read_macro(tmp_path / "gone.lef")
