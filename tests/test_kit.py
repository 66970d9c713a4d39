# ------------------------------------------------------------------------------
# test_kit.py : tests of the kit readers
# ------------------------------------------------------------------------------

from dataclasses import replace

import pytest

from cotune import ROOT, kit_name
from cotune.kit import (finger_spans, kit_bins, latchup_reach, read_bins, usable,
                        usable_bins, widths)
from cotune.rules import Bin, RuleError, load_bins, load_rules

CASES = ROOT / "tests" / "cases" / "kit"
NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
RULES = load_rules()


# ------------------------------------------------------------------------------
# Latchup rules
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, reach", [
    ("lu2_low_first.tech", 14.0),
    ("lu3_low_last.tech", 14.5),
    ("lu3_low_first.tech", 13.5),
    ("lu2_low_last.tech", 12.5),
])
def test_smaller_rule_in_either_order(name, reach):
    assert latchup_reach(path=CASES / name) == reach


def test_kit_reach():
    assert latchup_reach() == 15.0


def test_missing_rule():
    with pytest.raises(RuleError, match=r"no_lu3\.tech: rule LU\.3 not found"):
        latchup_reach(path=CASES / "no_lu3.tech")


def test_garbled_value():
    with pytest.raises(RuleError, match=r"garbled\.tech: no value in rule LU\.3"):
        latchup_reach(path=CASES / "garbled.tech")


def test_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "nokit"))
    with pytest.raises(RuleError, match=r"nokit.*sky130A\.tech: file not found"):
        latchup_reach()
    with pytest.raises(RuleError, match=r"nokit.*models_fet\.spice: file not found"):
        kit_bins()


# ------------------------------------------------------------------------------
# Model bins
# ------------------------------------------------------------------------------

def test_fake_bins():
    assert read_bins(CASES / "models.spice", "fake_nfet") == [
        Bin("fake_nfet", 0.42, 0.55, 0.15, 0.18),
        Bin("fake_nfet", 0.42, 0.55, 0.18, 0.25),
    ]
    assert read_bins(CASES / "models.spice", "fake_pfet") == [
        Bin("fake_pfet", 1.0, 1010.0, 0.15, 20.2),
    ]


@pytest.mark.parametrize("model, message", [
    ("no_bins", "has no model bins"),
    ("no_lmax", "missing lmax"),
    ("off_grid", "off the 0.005 um grid"),
    ("bad_value", "is not a number"),
    ("absent", "no .subckt absent"),
])
def test_faulty_bins(model, message):
    with pytest.raises(RuleError, match=message):
        read_bins(CASES / "models_broken.spice", model)


def test_kit_bins():
    bins = kit_bins()
    special = [(entry.w_min, entry.w_max, entry.l_min, entry.l_max)
               for entry in bins if entry.model == SPECIAL_NFET]
    assert (0.36, 0.39, 0.15, 0.18) in special
    assert (0.39, 0.42, 0.15, 0.18) in special
    assert any(entry.w_min == 0.42 for entry in bins if entry.model == NFET)


def test_bins_file_is_current():
    committed = load_bins()
    assert [replace(entry, stops=()) for entry in committed] == usable_bins(kit_bins())


# ------------------------------------------------------------------------------
# Bins the row can draw
# ------------------------------------------------------------------------------

def test_finger_spans():
    assert finger_spans(RULES) == {PFET: (0.42, 1.67), NFET: (0.42, 1.33),
                                   SPECIAL_NFET: (0.36, 0.415)}
    assert RULES["devices"]["max_length"] == 1.0


@pytest.mark.parametrize("entry, expected", [
    (Bin(PFET, 0.30, 0.425, 0.15, 0.18), True),
    (Bin(PFET, 0.30, 0.420, 0.15, 0.18), False),
    (Bin(PFET, 1.67, 3.0, 0.15, 0.18), True),
    (Bin(PFET, 1.675, 3.0, 0.15, 0.18), False),
    (Bin(NFET, 0.30, 0.425, 0.15, 0.18), True),
    (Bin(NFET, 0.30, 0.420, 0.15, 0.18), False),
    (Bin(NFET, 1.33, 3.0, 0.15, 0.18), True),
    (Bin(NFET, 1.335, 3.0, 0.15, 0.18), False),
    (Bin(SPECIAL_NFET, 0.30, 0.365, 0.15, 0.18), True),
    (Bin(SPECIAL_NFET, 0.30, 0.360, 0.15, 0.18), False),
    (Bin(SPECIAL_NFET, 0.415, 0.55, 0.15, 0.18), True),
    (Bin(SPECIAL_NFET, 0.42, 0.55, 0.15, 0.18), False),
    (Bin(PFET, 1.0, 3.0, 0.995, 2.0), True),
    (Bin(PFET, 1.0, 3.0, 1.0, 2.0), False),
    (Bin("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.55, 0.15, 0.18), False),
])
def test_usable_at_each_limit(entry, expected):
    assert usable(entry, RULES) is expected


def test_kit_usable_bins():
    bins = usable_bins(kit_bins())
    assert len(bins) == 26
    assert {entry.model for entry in bins} == {NFET, PFET, SPECIAL_NFET}
    assert max(entry.l_min for entry in bins) == 0.5
    assert not any(entry.w_min == 3.0 for entry in bins)


@pytest.mark.parametrize("entry, expected", [
    (Bin(PFET, 1.0, 3.0, 0.15, 0.18), (1.0, 1.335, 1.67)),
    (Bin(NFET, 0.42, 0.55, 0.15, 0.18), (0.42, 0.48, 0.545)),
    (Bin(SPECIAL_NFET, 0.39, 0.42, 0.15, 0.18), (0.39, 0.4, 0.415)),
    (Bin(SPECIAL_NFET, 0.30, 0.365, 0.15, 0.18), (0.36,)),
    (Bin(NFET, 0.30, 0.43, 0.15, 0.18), (0.42, 0.425)),
])
def test_widths_across_a_bin(entry, expected):
    assert widths(entry, RULES) == expected


def test_bin_without_a_drawable_width():
    with pytest.raises(RuleError, match="no finger width of the row"):
        widths(Bin(PFET, 1.68, 3.0, 0.15, 0.18), RULES)


def test_unset_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        latchup_reach()


@pytest.mark.parametrize("value, name", [(None, "sky130A"), ("", "sky130A"), ("nokit", "nokit")])
def test_kit_name_from_the_variable(monkeypatch, value, name):
    if value is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", value)
    assert kit_name() == name
