# ------------------------------------------------------------------------------
# test_corners.py : range corners of the sized cells
# ------------------------------------------------------------------------------

import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from cotune import candidate, corners, layout
from cotune.rules import load_rules

RULES = load_rules()
GRID = Decimal(str(RULES["grid"]))
STAND_INS = Path(__file__).parent / "cases" / "corners"


def copied(tmp_path, cell, old, new):
    shutil.copytree(candidate.CELLS_DIR / cell, tmp_path / cell)
    path = tmp_path / cell / "sizes.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return tmp_path


# Half way from 0.36 to 0.635 um is 0.4975 um, which goes down to 0.495 um.
def test_points_on_the_line_go_down_to_the_grid():
    low = {"wn": Decimal("0.36"), "nfn": Decimal(1)}
    high = {"wn": Decimal("0.635"), "nfn": Decimal(1)}
    assert corners.on_line(low, high, 100, 200, GRID) == {"wn": "0.495", "nfn": "1"}
    assert corners.on_line(low, high, 0, 200, GRID)["wn"] == "0.36"
    assert corners.on_line(low, high, 200, 200, GRID)["wn"] == "0.635"


@pytest.mark.parametrize("cell", ["co12t_inv_1", "co12t_xor2_1", "co12t_cmp1_1"])
def test_committed_ranges_draw_at_both_corners(cell):
    _, _, ranges = candidate.read_table(cell, candidate.CELLS_DIR)
    (low, first, lowest), (high, step, highest) = corners.corners(cell, RULES)
    assert (low, first, high, step) == ("low", 0, "high", corners.STEPS)
    for name, ends in ranges.items():
        assert (lowest[name], highest[name]) == tuple(ends[:2]), name


# With pull-downs allowed up to 0.975 um the all-high corner leaves no met1
# track for the channel. Pull-downs of 0.73 um need the first track at
# 1.19 um, which holds pull-ups to 0.93 um: 0.42 + 121 / 200 x 0.85 = 0.934 um
# goes down to 0.93 um, and step 122 gives 0.935 um.
def test_largest_sizing_on_the_line_is_taken(tmp_path):
    cells = copied(tmp_path, "co12t_xor2_1", "wn     = [0.36, 0.635, 0.025]",
                   "wn     = [0.36, 0.975, 0.005]")
    (_, _, _), (kind, step, sizes) = corners.corners("co12t_xor2_1", RULES, cells=cells)
    assert (kind, step) == ("high", 121)
    assert (sizes["wn"], sizes["wp"]) == (0.73, 0.93)
    low, high = corners.ends("co12t_xor2_1", cells)
    beyond = corners.on_line(low, high, 122, corners.STEPS, GRID)
    assert beyond["wp"] == "0.935"
    assert corners.accepted("co12t_xor2_1", beyond, RULES, cells) is None


def test_refused_low_corner_fails(tmp_path):
    cells = copied(tmp_path, "co12t_xor2_1", "wn_inv = [0.36, 0.635, 0.025]",
                   "wn_inv = [0.415, 0.615, 0.025]")
    with pytest.raises(corners.CornerError, match="all-low corner of its ranges is refused"):
        corners.corners("co12t_xor2_1", RULES, cells=cells)


def test_missing_range_fails(tmp_path):
    cells = copied(tmp_path, "co12t_xor2_1", "\n[range]\n", "\n[unused]\n")
    with pytest.raises(candidate.CandidateError, match="no \\[range\\] table"):
        corners.ends("co12t_xor2_1", cells)


def test_configuration_lists_every_corner_and_the_tap(tmp_path):
    rows = corners.build(["co12t_xor2_1"], tmp_path, RULES)
    assert [(cell, kind) for cell, kind, _, _ in rows] == [("co12t_xor2_1", "low"),
                                                          ("co12t_xor2_1", "high")]
    text = (tmp_path / corners.CONFIG).read_text()
    assert 'cells     = ["co12t_xor2_1_low", "co12t_xor2_1_high", "co12t_tap_1"]' in text
    assert 'tap       = "co12t_tap_1"' in text
    for name in ("co12t_xor2_1_low", "co12t_xor2_1_high", "co12t_tap_1"):
        for folder, suffix in (("gds", "gds"), ("lef", "lef"), ("spice", "spice")):
            assert (tmp_path / folder / f"{name}.{suffix}").is_file()


@pytest.mark.parametrize("stand_in, message", [
    ("failed_signoff", "exited with 1"),
    ("quiet_fail_signoff", "exited with 0"),
    ("no_such_signoff", "is not on PATH"),
])
def test_signoff_that_does_not_pass_fails(tmp_path, stand_in, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.run_signoff(tmp_path, str(STAND_INS / stand_in))


def test_signoff_that_passes(tmp_path):
    output = corners.run_signoff(tmp_path, str(STAND_INS / "partial_signoff"))
    assert output.splitlines()[-1].startswith("SIGNOFF PARTIAL")
