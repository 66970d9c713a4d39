# ------------------------------------------------------------------------------
# test_kit.py : tests of the kit readers
# ------------------------------------------------------------------------------

import pytest

from cotune import ROOT
from cotune.kit import kit_bins, kit_path, latchup_reach, read_bins, render_bins
from cotune.rules import BINS_PATH, Bin, RuleError

CASES = ROOT / "tests" / "cases" / "kit"
NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"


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
    assert BINS_PATH.read_text() == render_bins(kit_bins(), kit_path().name)



def test_unset_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        latchup_reach()
