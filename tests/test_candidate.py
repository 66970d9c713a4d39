# ------------------------------------------------------------------------------
# test_candidate.py : candidate sizings, views and extraction
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib
from decimal import Decimal
from pathlib import Path

import gdstk
import pytest

from cotune import ROOT, layout
from cotune.candidate import CandidateError, Refused, candidate_name, candidate_sizes, \
    extract, write_config, write_views
from cotune.netlist import CELLS_DIR, read_sizes, schematic_devices, spice_lines
from cotune.rules import RULES_PATH, RuleError, load_rules

CASES = ROOT / "tests" / "cases" / "candidate"
RULES = load_rules()
GRID = Decimal(str(RULES["grid"]))
SIZED = ["co12t_inv_1", "co12t_xor2_1", "co12t_xnor2_1", "co12t_cmp1_1"]
PULL_DOWN = RULES["devices"]["pull_down"]
SPECIAL = RULES["devices"]["narrow_pull_down"]
MISNAMED = (f"finger W=0.415 um is extracted as {PULL_DOWN}, which has no bin there "
            f"(signoff/pending, sizing:narrow_pull_down)")
MISNAMED_LINE = re.compile(r"^misnamed_pull_down\s*=\s*\[[^\]]*\]$", re.MULTILINE)


def committed(cell):
    with open(CELLS_DIR / cell / "sizes.toml", "rb") as handle:
        return tomllib.load(handle)


def copied_cell(tmp_path, cell, edit):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS_DIR / cell, cells / cell)
    path = cells / cell / "sizes.toml"
    path.write_text(edit(path.read_text()))
    return cells


def rule_table(folder, widths):
    """A copy of the rule table with its own list of misnamed widths."""
    text = RULES_PATH.read_text()
    assert len(MISNAMED_LINE.findall(text)) == 1
    path = folder / "co12t.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(MISNAMED_LINE.sub(f"misnamed_pull_down  = [{', '.join(widths)}]", text))
    return path


def tree_status():
    return subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"],
                          cwd=ROOT, capture_output=True, text=True, check=True).stdout


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("number, name", [
    (0, "co12t_xor2_1_c000"), (17, "co12t_xor2_1_c017"), (1234, "co12t_xor2_1_c1234"),
])
def test_name(number, name):
    assert candidate_name("co12t_xor2_1", number) == name


@pytest.mark.parametrize("number", [-1, 1.0, "3", True, None])
def test_name_refused(number):
    with pytest.raises(CandidateError, match="co12t_xor2_1: candidate number"):
        candidate_name("co12t_xor2_1", number)


@pytest.mark.parametrize("cell", ["Co12t inv", "", "co12t_inv_1/..", None])
def test_name_of_no_cell_refused(cell):
    with pytest.raises(CandidateError, match="is not a cell name"):
        candidate_name(cell, 0)


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", SIZED)
def test_default_sizes_are_the_committed_table(cell):
    sizes = candidate_sizes(cell, {})
    table = read_sizes(cell, CELLS_DIR / cell / "sizes.toml")
    assert [(name, type(value), value) for name, value in sizes.items()] == \
           [(name, type(value), value) for name, value in table.items()]


@pytest.mark.parametrize("cell, settings, expected", [
    ("co12t_xor2_1", {"wn": "0.5"}, {"wn": 0.5}),
    ("co12t_xor2_1", {"wn": 0.42, "wp": "1.27"}, {"wn": 0.42, "wp": 1.27}),
    ("co12t_xor2_1", {"wn": "0.41", "wn_inv": 0.36}, {"wn": 0.41, "wn_inv": 0.36}),
    ("co12t_cmp1_1", {"wn_gt": "0.36", "wn_inv": 0.41}, {"wn_gt": 0.36, "wn_inv": 0.41}),
    ("co12t_inv_1", {"wn": "0.36"}, {"wn": 0.36}),
    ("co12t_xor2_1", {"ln": 0.995}, {"ln": 0.995}),
    ("co12t_cmp1_1", {"lp_gt": "0.495", "wp_gt": 0.42}, {"lp_gt": 0.495, "wp_gt": 0.42}),
    ("co12t_inv_1", {"wp": "1.325", "nfn": "1"}, {"wp": 1.325, "nfn": 1}),
])
def test_inside_a_range(cell, settings, expected):
    sizes = candidate_sizes(cell, settings)
    assert {name: sizes[name] for name in expected} == expected
    assert type(sizes.get("nfn", 1)) is int
    defaults = committed(cell)["size"]
    assert all(sizes[name] == defaults[name] for name in defaults if name not in settings)


@pytest.mark.parametrize("cell, settings, message", [
    ("co12t_xor2_1", {"wx": 0.5}, "'wx' is not a size in [size]"),
    ("co12t_xor2_1", {"nfn": 1}, "'nfn' is not a size in [size]"),
    ("co12t_xor2_1", {"wn": "0.503"}, "wn = 0.503 um is off the 0.005 um grid"),
    ("co12t_xor2_1", {"wn": 0.5201}, "wn = 0.5201 um is off the 0.005 um grid"),
    ("co12t_xor2_1", {"wn": 0.64}, "wn = 0.64 lies outside its range 0.36 to 0.635"),
    ("co12t_xor2_1", {"wn_inv": "0.355"}, "wn_inv = 0.355 lies outside its range 0.36 to"),
    ("co12t_xor2_1", {"wn": 0.415}, f"wn = 0.415, ln = 0.15: XMN1 {MISNAMED}"),
    ("co12t_xor2_1", {"wn_inv": "0.415"}, f"wn_inv = 0.415, ln_inv = 0.15: XMNIA {MISNAMED}"),
    ("co12t_cmp1_1", {"wn_gt": "0.415"}, f"wn_gt = 0.415, ln_gt = 0.15: XMN5 {MISNAMED}"),
    ("co12t_inv_1", {"wn": 0.415}, f"wn = 0.415, ln = 0.15, nfn = 1: XMN {MISNAMED}"),
    ("co12t_xor2_1", {"wp_inv": "1.275"}, "wp_inv = 1.275 lies outside its range"),
    ("co12t_xor2_1", {"wp_inv": "0.415"}, "wp_inv = 0.415 lies outside its range"),
    ("co12t_xnor2_1", {"ln": 1.0}, "ln = 1.0 lies outside its range 0.15 to 0.995"),
    ("co12t_xnor2_1", {"ln": 0.145}, "ln = 0.145 lies outside its range"),
    ("co12t_inv_1", {"wn": "1.33"}, "wn = 1.33 lies outside its range 0.36 to 1.325"),
    ("co12t_inv_1", {"nfp": 2}, "nfp = 2 lies outside its range 1 to 1"),
    ("co12t_inv_1", {"nfp": "1.5"}, "nfp = 1.5 is not a finger count"),
    ("co12t_cmp1_1", {"lp_gt": 0.5, "wp_gt": 0.42}, "wp_gt = 0.42, lp_gt = 0.5: XMP"),
    ("co12t_xor2_1", {"wp_inv": "0.42", "lp_inv": "0.5"}, "wp_inv = 0.42, lp_inv = 0.5: XMPIA "
     "finger W=0.42 "
     "L=0.5 um lies in bin sky130_fd_pr__pfet_01v8_hvt W 0.42-0.55 L 0.5-1 um of "
     "tech/bins.toml, which stops ngspice at ss"),
    ("co12t_xor2_1", {"wn": 0.4, "ln": 0.2}, "wn = 0.4, ln = 0.2: XMN1 finger W=0.4 L=0.2 um "
     f"lies in no {SPECIAL} bin of tech/bins.toml"),
    ("co12t_xor2_1", {"wn": 0.36, "ln": 0.25}, "wn = 0.36, ln = 0.25: XMN1 finger W=0.36 L=0.25 "
     f"um lies in no {SPECIAL} bin of tech/bins.toml"),
    ("co12t_xor2_1", {"wn_inv": 0.36, "ln_inv": "0.18"}, "wn_inv = 0.36, ln_inv = 0.18: XMNIA "
     f"finger W=0.36 L=0.18 um lies in no {SPECIAL} bin"),
    ("co12t_xor2_1", {"wn": "abc"}, "wn = 'abc' is not a number"),
    ("co12t_xor2_1", {"wn": "nan"}, "wn = 'nan' is not a number"),
    ("co12t_xor2_1", {"wn": ""}, "wn = '' is not a number"),
    ("co12t_xor2_1", {"wn": True}, "wn = True is not a number"),
    ("co12t_xor2_1", {"wn": None}, "wn = None is not a number"),
])
def test_refused(cell, settings, message):
    with pytest.raises(CandidateError) as error:
        candidate_sizes(cell, settings)
    assert str(error.value).startswith(f"{cell}: {message}")


# An off pfet_01v8_hvt of W 0.42 um stops ngspice at ss from L 0.43 um (Dsub
# negative, seen in a probe), inside the bin of L 0.25 to 0.5 um, which the
# device map runs at its lower corner only and leaves unmarked.
@pytest.mark.xfail(strict=True, reason="listed miss: a bin that stops ngspice inside its "
                                       "box is not marked (signoff/pending "
                                       "devicemap:stops_inside_a_bin)")
def test_pull_up_that_stops_at_ss_is_refused():
    with pytest.raises(CandidateError, match="ss"):
        candidate_sizes("co12t_xor2_1", {"wp": "0.42", "lp": "0.43"})


def test_bin_edge_below_the_stop():
    sizes = candidate_sizes("co12t_xor2_1", {"lp_inv": "0.495"})
    assert sizes["lp_inv"] == 0.495


def test_size_unused_by_the_schematic(tmp_path):
    cells = copied_cell(tmp_path, "co12t_xor2_1", lambda text: text
                        .replace("[size]\n", "[size]\nwx = 0.5\n")
                        .replace("[range]\n", "[range]\nwx = [0.36, 0.635, 0.025]\n"))
    assert candidate_sizes("co12t_xor2_1", {}, cells=cells)["wx"] == 0.5
    with pytest.raises(CandidateError, match="co12t_xor2_1: size wx is not used by "
                                             "co12t_xor2_1.sch"):
        candidate_sizes("co12t_xor2_1", {"wx": 0.5}, cells=cells)


def replaced(old, new):
    return lambda text: text.replace(old, new)


RANGE = "wn     = [0.36, 0.635, 0.025]"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.split("\n[range]")[0], "has no [range] table"),
    (replaced(RANGE, "wn     = [0.635, 0.025]"), "wn has no range"),
    (replaced(RANGE, "wn     = [0.36, 0.635]"), "wn has no range"),
    (replaced(RANGE, "wn     = [0.635, 0.36, 0.025]"), "wn has no range"),
    (replaced(RANGE, 'wn     = [0.36, "x", 0.025]'), "wn has no range"),
    (replaced(RANGE, "wn     = [0.36, 0.635, 0]"), "wn has no range"),
    (replaced(RANGE, "wn     = [0.36, 0.635, -0.025]"), "wn has no range"),
    (replaced(RANGE, "wn     = [0.36, 0.635, 0.0125]"), "wn has no range"),
    (replaced(RANGE, "wn     = [0.36, 0.635, 0.05]"), "wn has no range"),
    (replaced(RANGE, "wn     = [0.36, 0.6355, 0.025]"), "wn has no range"),
    (replaced(RANGE + "\n", ""), "wn has no range"),
    (replaced(RANGE, "wn     = [0.36, 0.635"), "is garbled"),
    (lambda text: re.sub(r"^wn     = .*$", "wn     = 0.64", text, count=1, flags=re.M),
     "wn = 0.64 lies outside"),
], ids=["no_table", "two_values", "no_step", "reversed", "text_end", "zero_step",
        "negative_step", "step_off_grid", "step_past_the_end", "end_off_grid", "no_entry",
        "garbled", "default_outside"])
def test_garbled_table(tmp_path, edit, message):
    cells = copied_cell(tmp_path, "co12t_xor2_1", edit)
    with pytest.raises(CandidateError) as error:
        candidate_sizes("co12t_xor2_1", {}, cells=cells)
    assert str(error.value).startswith("co12t_xor2_1: ")
    assert message in str(error.value)


def test_missing_table(tmp_path):
    with pytest.raises(CandidateError, match="co12t_xor2_1: .*sizes.toml not found"):
        candidate_sizes("co12t_xor2_1", {}, cells=tmp_path)


def test_misnamed_widths_come_from_the_rule_table(tmp_path):
    rules = rule_table(tmp_path, [])
    assert candidate_sizes("co12t_xor2_1", {"wn": "0.415"}, rules=rules)["wn"] == 0.415

    rules = rule_table(tmp_path, ["0.36", "0.41"])
    for width in ("0.36", "0.41"):
        with pytest.raises(CandidateError, match=rf"XMN1 finger W={width} um is extracted as"):
            candidate_sizes("co12t_xor2_1", {"wn": width}, rules=rules)
    for width in ("0.365", "0.405", "0.415"):
        assert str(candidate_sizes("co12t_xor2_1", {"wn": width}, rules=rules)["wn"]) == width


def range_corner(table, pick):
    sizes = dict(table["size"])
    for name, ends in table["range"].items():
        if not name.startswith("nf"):
            sizes[name] = pick(name, ends[:2])
    return sizes


def draws(cell, sizes):
    try:
        layout.draw(cell, RULES, sizes)
    except RuleError:
        return False
    return True


# The ranges are found together, so both corners of the box draw, and the box
# cannot grow: one grid step more on every pull-down, or on every pull-up,
# with the rest at the top, leaves the channel without a met1 track.
@pytest.mark.parametrize("cell", SIZED)
def test_ranges_are_one_box_that_draws(cell):
    table = committed(cell)
    _, _, devices = schematic_devices(cell)
    pull_downs = {device.parameters["W"] for device in devices
                  if device.model == PULL_DOWN}
    assert pull_downs and pull_downs <= set(table["range"])
    maximum = Decimal(str(RULES["devices"]["max_length"]))
    for name, (low, high, _) in table["range"].items():
        if name.startswith("nf"):
            assert low == high == table["size"][name] == 1
        elif name in pull_downs:
            assert Decimal(str(low)) == Decimal(str(RULES["devices"]["min_width_pull_down"]))
        elif name.startswith("l"):
            assert Decimal(str(high)) + GRID == maximum, name
    assert draws(cell, range_corner(table, lambda name, ends: ends[0]))
    assert draws(cell, range_corner(table, lambda name, ends: ends[1]))
    for kind in ("wn", "wp"):
        def beyond(name, ends, kind=kind):
            step = GRID if name.startswith(kind) else 0
            return float(Decimal(str(ends[1])) + step)
        assert not draws(cell, range_corner(table, beyond)), kind


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def test_write_views(tmp_path):
    before = tree_status()
    name = candidate_name("co12t_xor2_1", 3)
    built = {path: path.stat().st_mtime_ns for path in ROOT.glob(f"build/**/{name}*")}
    sites = write_views("co12t_xor2_1", name, candidate_sizes("co12t_xor2_1", {}), tmp_path)
    assert tree_status() == before
    assert {path: path.stat().st_mtime_ns
            for path in ROOT.glob(f"build/**/{name}*")} == built

    assert type(sites) is int and sites == layout.draw("co12t_xor2_1").sites
    files = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*"))
    assert files == ["gds", f"gds/{name}.gds", "lef", f"lef/{name}.lef",
                     "sizes", f"sizes/{name}.toml", "spice", f"spice/{name}.spice"]

    with open(tmp_path / "sizes" / f"{name}.toml", "rb") as handle:
        assert tomllib.load(handle)["size"] == committed("co12t_xor2_1")["size"]
    spice = (tmp_path / "spice" / f"{name}.spice").read_text()
    assert f".subckt {name} A B X VPWR VGND VPB VNB\n" in spice
    (top,) = gdstk.read_gds(tmp_path / "gds" / f"{name}.gds").top_level()
    assert top.name == name
    lef = (tmp_path / "lef" / f"{name}.lef").read_text()
    assert f"MACRO {name}\n" in lef and f"END {name}\n" in lef


def test_write_views_of_a_sizing(tmp_path):
    name = candidate_name("co12t_inv_1", 1)
    sizes = candidate_sizes("co12t_inv_1", {"wp": 1.325, "lp": 0.15})
    write_views("co12t_inv_1", name, sizes, tmp_path)
    spice = (tmp_path / "spice" / f"{name}.spice").read_text()
    assert "sky130_fd_pr__pfet_01v8_hvt W=1.325 L=0.15" in spice


@pytest.mark.parametrize("folder, name, message", [
    (ROOT / "lef", "co12t_inv_1_c000", "must lie below build/"),
    (ROOT, "co12t_inv_1_c000", "must lie below build/"),
    (ROOT / "build", "co12t_inv_1_c000", "must lie below build/"),
    (None, "co12t_inv_1", "must not carry a library cell's name"),
    (None, "co12t inv", "is not a candidate name"),
])
def test_write_views_refused(tmp_path, folder, name, message):
    before = tree_status()
    with pytest.raises(CandidateError, match=message):
        write_views("co12t_inv_1", name, candidate_sizes("co12t_inv_1", {}),
                    folder or tmp_path)
    assert tree_status() == before
    assert not list(tmp_path.iterdir())


DEFAULTS = committed("co12t_xor2_1")["size"]


@pytest.mark.parametrize("sizes, message", [
    (dict(DEFAULTS, wn=0.975, wp=1.27), "devices do not fit the row"),
    ({name: value for name, value in DEFAULTS.items() if name != "wn"},
     "size name 'wn' (W of XMN1) has no value"),
    (dict(DEFAULTS, wn="x"), "wn = 'x' is not a length in um"),
], ids=["unfit", "missing", "garbled"])
def test_write_views_leaves_nothing_of_a_failure(tmp_path, sizes, message):
    name = candidate_name("co12t_xor2_1", 4)
    write_views("co12t_xor2_1", name, DEFAULTS, tmp_path)
    with pytest.raises(CandidateError, match=re.escape(message)) as error:
        write_views("co12t_xor2_1", name, sizes, tmp_path)
    assert isinstance(error.value, Refused) == (message == "devices do not fit the row")
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


# The output line of co12t_xor2_1 holds two access points at its default
# sizing. An obstruction over the landing of one of them, written into the
# abstract, leaves one, and the candidate is refused before it is simulated.
def test_pin_short_of_access_points_is_refused(tmp_path):
    from cotune import candidate, lef, pins
    name = candidate_name("co12t_xor2_1", 5)
    write_views("co12t_xor2_1", name, DEFAULTS, tmp_path)
    path = tmp_path / "lef" / f"{name}.lef"
    counts = candidate.reachable(name, path, ["A", "B", "X"], RULES)
    assert counts["X"] == 2
    macro = lef.read_macro(path)
    points = pins.access_points(macro.pins["X"]["li1"], macro.boxes("met1"), macro.width,
                                macro.height, RULES)
    x, y = points[0]
    cover = f"        RECT {x - 0.05:.3f} {y - 0.02:.3f} {x + 0.05:.3f} {y + 0.02:.3f} ;\n"
    text = path.read_text()
    assert "  OBS\n      LAYER li1 ;\n" in text
    path.write_text(text.replace("  OBS\n", "  OBS\n      LAYER met1 ;\n" + cover, 1))
    with pytest.raises(Refused, match=f"{name}: refused, its LEF leaves pin X with 1 access "
                                      f"point on the met1 tracks, 2 are needed"):
        candidate.reachable(name, path, ["A", "B", "X"], RULES)
    path.write_text("MACRO garbled\n")
    with pytest.raises(CandidateError, match="no complete MACRO") as error:
        candidate.reachable(name, path, ["A", "B", "X"], RULES)
    assert not isinstance(error.value, Refused)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_write_config(tmp_path):
    names = ["co12t_xor2_1_c000", "co12t_cmp1_1_c001"]
    path = write_config(tmp_path, names)
    assert path == tmp_path / "signoff" / "candidates.toml"
    text = path.read_text()
    assert "generated by cotune.candidate" in "".join(text.splitlines()[:3])
    table = tomllib.loads(text)
    with open(ROOT / "signoff" / "kit.toml", "rb") as handle:
        kit = tomllib.load(handle)
    assert (table["kind"], table["kit"]) == (kit["kind"], kit["kit"])
    assert table["library"] == {"cells": names, "layout": "gds/{cell}.gds",
                                "schematic": "spice/{cell}.spice"}


# A string is refused even when its letters would pass as names.
@pytest.mark.parametrize("names", [[], ["co12t_inv_1_c000"] * 2, ["co12t inv"], "co12t_inv"])
def test_write_config_refused(tmp_path, names):
    with pytest.raises(CandidateError):
        write_config(tmp_path, names)
    assert not list(tmp_path.iterdir())


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def views(folder, count):
    names = [candidate_name("co12t_inv_1", number) for number in range(count)]
    sizes = candidate_sizes("co12t_inv_1", {})
    for name in names:
        write_views("co12t_inv_1", name, sizes, folder)
    write_config(folder, names)
    return names


def test_extract(tmp_path):
    (name,) = views(tmp_path, 1)
    found = extract(tmp_path, [name])
    assert found == {name: tmp_path / "build" / "extracted" / f"{name}.spice"}
    assert f".subckt {name} A Y VPWR VGND VPB VNB\n" in found[name].read_text()


def test_extract_batch_with_a_damaged_layout(tmp_path):
    first, second = views(tmp_path, 2)
    (tmp_path / "gds" / f"{second}.gds").write_bytes(b"garbage\n" * 8)
    found = extract(tmp_path, [first, second])
    assert found[first] == tmp_path / "build" / "extracted" / f"{first}.spice"
    assert f".subckt {first} " in found[first].read_text()
    assert isinstance(found[second], CandidateError)
    assert f"signoff extract signoff/candidates.toml {second} exited with 1" in str(found[second])
    assert f"{second}.gds" in str(found[second])


def test_extract_without_signoff(tmp_path):
    (name,) = views(tmp_path, 1)
    found = extract(tmp_path, [name], signoff="nosuchsignoff")
    assert isinstance(found[name], CandidateError)
    assert "nosuchsignoff is not on PATH" in str(found[name])


def test_extract_without_configuration(tmp_path):
    (name,) = views(tmp_path, 1)
    (tmp_path / "signoff" / "candidates.toml").unlink()
    found = extract(tmp_path, [name], signoff=str(CASES / "failing_signoff"))
    assert isinstance(found[name], CandidateError)
    assert "candidates.toml not found" in str(found[name])


@pytest.mark.parametrize("program, message", [
    ("failing_signoff", "exited with 1:\nFAIL  co12t_inv_1_c000: stand-in failure"),
    ("silent_signoff", "wrote no build/extracted/co12t_inv_1_c000.spice"),
    ("renaming_signoff", "holds no .subckt co12t_inv_1_c000"),
])
def test_extract_failures(tmp_path, program, message):
    (name,) = views(tmp_path, 1)

    # A netlist of an earlier run must not pass for this one.
    stale = tmp_path / "build" / "extracted" / f"{name}.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text(f".subckt {name} A Y VPWR VGND VPB VNB\n.ends\n")

    found = extract(tmp_path, [name], signoff=str(CASES / program))
    assert isinstance(found[name], CandidateError)
    assert message in str(found[name])


# ------------------------------------------------------------------------------
# Models named by the extraction
# ------------------------------------------------------------------------------

def pull_down_fingers(text):
    """(model, W) of every device on VNB in an extracted netlist."""
    fingers = []
    for line in spice_lines(text):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        if words[4] == "VNB":
            parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            fingers.append((words[5], Decimal(parameters["w"])))
    return fingers


# signoff extract names a pull-down finger of a width in misnamed_pull_down
# nfet_01v8, which has no bin there, and every other width below narrow_below
# special_nfet_01v8. Seen on candidates of co12t_xor2_1 with these widths, so a
# change in Magic's naming fails here. The views are written under a rule
# table without the refusal, because the candidate check refuses the
# misnamed widths.
def test_extracted_pull_down_models(tmp_path):
    low = Decimal(str(RULES["devices"]["min_width_pull_down"]))
    high = Decimal(str(RULES["devices"]["narrow_below"]))
    widths = [low + step * GRID for step in range(int((high - low) / GRID))]
    assert len(widths) == 12
    misnamed = {Decimal(str(width)) for width in RULES["devices"]["misnamed_pull_down"]}
    rules = rule_table(tmp_path / "rules", [])
    folder = tmp_path / "candidates"

    names = {}
    for number, width in enumerate(widths):
        name = candidate_name("co12t_xor2_1", number)
        sizes = candidate_sizes("co12t_xor2_1", {"wn": str(width), "wn_inv": str(width)},
                                rules=rules)
        write_views("co12t_xor2_1", name, sizes, folder, rules=rules)
        names[name] = width
    write_config(folder, list(names))
    found = extract(folder, list(names))

    seen, expected = {}, {}
    for name, width in names.items():
        assert isinstance(found[name], Path), found[name]
        fingers = pull_down_fingers(found[name].read_text())
        assert len(fingers) == 6 and {finger for _, finger in fingers} == {width}, name
        seen[str(width)] = sorted({model for model, _ in fingers})
        expected[str(width)] = [PULL_DOWN if width in misnamed else SPECIAL]
    assert seen == expected
