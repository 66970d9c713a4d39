# ------------------------------------------------------------------------------
# test_devicemap.py : device leakage map and bin marks
# ------------------------------------------------------------------------------

from functools import partial

import pytest

from cotune import ROOT, spice
from cotune.devicemap import STUDY_TEXT, marked, picoamps, render_doc, survey
from cotune.rules import Bin, load_rules
from cotune.spice import SpiceError

CASES = ROOT / "tests" / "cases" / "devicemap"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
RULES = load_rules()
CORNERS = spice.load_corners()
TT = next(corner for corner in CORNERS if corner.name == "tt")

NARROW = Bin(PFET, 0.42, 0.55, 0.5, 1.0)
WIDE = Bin(PFET, 0.55, 1.0, 0.5, 1.0)
RUN = {"date": "2026-01-01", "sources": "commit 0000000", "ngspice": "ngspice-45",
       "kit": "sky130A"}


def fake_run(failures):
    """A run function that fails the named jobs with their message."""
    def run(job, runs):
        for name, message in failures.items():
            if job.name.endswith(name):
                raise SpiceError(f"build/runs/{job.name}/deck.sp: {message}")
        return {name: 1e-12 for name in job.figures}
    return run


# ------------------------------------------------------------------------------
# Stopped sessions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("message", [
    "ngspice exited with 1: Fatal: Dsub = -0.0586198 is negative.",
    "ngspice said: Fatal: Dsub = -0.0586198 is negative.",
])
def test_stopped_session_marks_its_bin(tmp_path, message):
    run = fake_run({"ss/pfet_01v8_hvt_w0.42_l0.5": message})
    sessions = survey([NARROW, WIDE], RULES, CORNERS, tmp_path, run)
    assert [(item.bin, item.corner.name, item.stopped is None) for item in sessions] == [
        (NARROW, "tt", True), (NARROW, "ss", False), (WIDE, "tt", True), (WIDE, "ss", True)]
    assert [entry.stops for entry in marked([NARROW, WIDE], sessions)] == [("ss",), ()]
    assert sessions[0].currents[0.42] == dict.fromkeys(
        ("drain", "gate", "source", "body"), 1e-12)


@pytest.mark.parametrize("message", [
    "figure w0.drain was not printed",
    "line not understood: 'Warning: singular matrix:  check node d0'",
    "ngspice is not installed",
    "ngspice exited with 1: Error on line 9 or its substitute:",
])
def test_other_failure_is_an_error(tmp_path, message):
    run = fake_run({"tt/pfet_01v8_hvt_w0.55_l0.5": message})
    with pytest.raises(SpiceError, match=r"tt/pfet_01v8_hvt_w0\.55_l0\.5/deck\.sp"):
        survey([NARROW, WIDE], RULES, CORNERS, tmp_path, run)


def test_fatal_ngspice(tmp_path):
    run = partial(spice.run, ngspice=str(CASES / "fatal_ngspice"))
    sessions = survey([WIDE], RULES, [TT], tmp_path, run)
    assert sessions[0].stopped == "Fatal: Dsub = -0.0586198 is negative."
    assert marked([WIDE], sessions)[0].stops == ("tt",)


def test_garbled_ngspice(tmp_path):
    run = partial(spice.run, ngspice=str(CASES / "garbled_ngspice"))
    with pytest.raises(SpiceError, match="line not understood: 'Warning: singular"):
        survey([WIDE], RULES, [TT], tmp_path, run)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amps, text", [
    (1.5e-12, "1.50"),
    (-2.2e-14, "-0.0220"),
    (0.33047e-12, "0.330"),
    (1234.5e-12, "1230"),
    (-5.27e-16, "-5.27e-4"),
    (0.0, "0"),
])
def test_picoamps(amps, text):
    assert picoamps(amps) == text


def test_document(tmp_path):
    run = fake_run({"ss/pfet_01v8_hvt_w0.42_l0.5": "ngspice exited with 1: Fatal: x"})
    sessions = survey([Bin(NFET, 0.42, 0.55, 0.15, 0.18), NARROW], RULES, CORNERS,
                      tmp_path, run)
    text = render_doc(sessions, "python -m cotune.devicemap", RUN)
    assert "``python -m cotune.devicemap``" in text
    assert ":Run: 2026-01-01, sources at commit 0000000" in text
    assert "1. Leakage study\n================\n\n" + STUDY_TEXT in text
    assert "2.1 sky130_fd_pr__nfet_01v8\n" in text and f"2.2 {PFET}\n" in text
    assert "0.42-0.55   0.5-1       0.42, 0.48, 0.545  0.5     ss      stops ngspice" in text
    assert "0.42-0.55   0.15-0.18   0.545   0.15    ss      1.00        1.00" in text
    assert text.endswith("0.42-0.55   0.5-1       ss      ``ngspice exited with 1: Fatal: x``\n"
                         "   " + "  ".join("=" * size for size in (27, 10, 10, 6, 35))
                         + "\n")


# ------------------------------------------------------------------------------
# One real run
# ------------------------------------------------------------------------------

def test_off_pfet_leaks_into_its_body(tmp_path):
    # Hand figure: GIDL of the off pfet_01v8_hvt, about 1.5 pA at W 1.0 um,
    # L 0.15 um and tt, almost all of it into the body.
    sessions = survey([Bin(PFET, 1.0, 3.0, 0.15, 0.18)], RULES, [TT], tmp_path)
    currents = sessions[0].currents[1.0]
    drain = -currents["drain"]
    assert 0.75e-12 < drain < 3.0e-12
    assert currents["body"] > 0.9 * drain
