# ------------------------------------------------------------------------------
# test_devicemap.py : device leakage map and bin marks
# ------------------------------------------------------------------------------

import re
from dataclasses import replace
from functools import partial
from pathlib import Path

import pytest

from faultcopy import patched_copy, run_python

from cotune import ROOT, devicemap, layout, spice
from cotune.devicemap import (STUDY_TEXT, TERMINALS, diffusion_length, marked, picoamps,
                              render_bins, render_doc, point, survey)
from cotune.kit import kit_bins, kit_path, usable_bins
from cotune.rules import BINS_PATH, Bin, load_bins, load_rules
from cotune.spice import Job, SpiceError

CASES = ROOT / "tests" / "cases" / "devicemap"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
RULES = load_rules()
CORNERS = spice.load_corners()
TT = next(corner for corner in CORNERS if corner.name == "tt")
SS = next(corner for corner in CORNERS if corner.name == "ss")

NARROW = Bin(PFET, 0.42, 0.55, 0.5, 1.0)
WIDE = Bin(PFET, 0.55, 1.0, 0.5, 1.0)
RUN = {"date": "2026-01-01", "sources": "commit 0000000", "ngspice": "ngspice-45",
       "kit": "sky130A"}


def fake_run(failures, log=None, runs_seen=None):
    """A run function that fails a corner's session while it holds a named bin.

    failures maps (corner name, bin) to ngspice's message. The log names the
    first device of that bin where it holds {instance}.
    """
    def run(job, runs):
        if runs_seen is not None:
            runs_seen.append((job.name, job.deck))
        corner = job.name.split("/")[1]
        for (name, entry), message in failures.items():
            tag = next((line.split()[1] for line in job.deck.splitlines()
                        if re.fullmatch(rf"\* b\d+ {re.escape(entry.box)}", line)), None)
            if name != corner or tag is None:
                continue
            if log is not None:
                place = spice.folder(job, runs)
                place.mkdir(parents=True, exist_ok=True)
                (place / "ngspice.err").write_text(log.format(instance=f"x{tag}w0"))
            raise SpiceError(f"build/runs/{job.name}/deck.sp: {message}")
        return {name: 1e-12 for name in job.figures}
    return run


# ------------------------------------------------------------------------------
# Stopped points
# ------------------------------------------------------------------------------

MODEL_STOP = ("Checking parameters for BSIM 4.5 model {instance}:phighvt_model.45\n"
              "Warning: Eta0 = -0.0286127 is negative.\n"
              "Fatal: Dsub = -0.0586198 is negative.\n")
FATAL = "ngspice exited with 1: Fatal: Dsub = -0.0586198 is negative."


@pytest.mark.parametrize("message", [
    FATAL,
    "ngspice said: Fatal: Dsub = -0.0586198 is negative.",
])
@pytest.mark.parametrize("order", [(NARROW, WIDE), (WIDE, NARROW)])
def test_stopped_session_marks_its_bin(tmp_path, message, order):
    seen = []
    run = fake_run({("ss", NARROW): message}, MODEL_STOP, seen)
    points = survey(list(order), RULES, CORNERS, tmp_path, run)
    stopped = {(item.bin, item.corner.name): item.stopped for item in points}
    assert stopped == {(NARROW, "tt"): None,
                       (NARROW, "ss"): "Fatal: Dsub = -0.0586198 is negative.",
                       (WIDE, "tt"): None, (WIDE, "ss"): None}
    assert dict(zip(order, (entry.stops for entry in marked(list(order), points)))) == {
        NARROW: ("ss",), WIDE: ()}
    currents = {(item.bin, item.corner.name): item.currents for item in points}
    assert currents[NARROW, "tt"][0.42] == dict.fromkeys(TERMINALS, 1e-12)
    assert currents[WIDE, "ss"][0.55] == dict.fromkeys(TERMINALS, 1e-12)
    assert currents[NARROW, "ss"] is None

    # ss runs again without the stopping bin, tt once
    assert sorted(name for name, _ in seen) == [
        "devicemap/ss/run1", "devicemap/ss/run2", "devicemap/tt/run1"]
    again = dict(seen)["devicemap/ss/run2"]
    assert NARROW.box not in again and WIDE.box in again


@pytest.mark.parametrize("order", [(NARROW, WIDE), (WIDE, NARROW)])
def test_two_stopping_bins_of_one_corner(tmp_path, order):
    seen = []
    run = fake_run({("ss", NARROW): FATAL, ("ss", WIDE): FATAL}, MODEL_STOP, seen)
    points = survey(list(order), RULES, CORNERS, tmp_path, run)
    assert [entry.stops for entry in marked(list(order), points)] == [("ss",), ("ss",)]
    assert sorted(name for name, _ in seen) == [
        "devicemap/ss/run1", "devicemap/ss/run2", "devicemap/tt/run1"]


@pytest.mark.parametrize("message", [
    "figure b1.w0.drain was not printed",
    "line not understood: 'Warning: singular matrix:  check node db1w0'",
    "ngspice is not installed",
    "ngspice exited with 1: Error on line 9 or its substitute:",
])
def test_other_failure_is_an_error(tmp_path, message):
    run = fake_run({("tt", WIDE): message})
    with pytest.raises(SpiceError, match=r"devicemap/tt/run1/deck\.sp"):
        survey([NARROW, WIDE], RULES, CORNERS, tmp_path, run)


@pytest.mark.parametrize("log", [
    None,
    "Fatal: Dsub = -0.0586198 is negative.\n",
    "Checking parameters for BSIM 4.5 model {instance}:phighvt_model.45\n"
    "Fatal: cannot allocate memory\n",
    "Error on line 9\nChecking parameters for BSIM 4.5 model {instance}:phighvt_model.45\n",
    "Checking parameters for BSIM 4.5 model x0:phighvt_model.45\n"
    "Fatal: Dsub = -0.0586198 is negative.\n",
    "Checking parameters for BSIM 4.5 model xb7w0:phighvt_model.45\n"
    "Fatal: Dsub = -0.0586198 is negative.\n",
], ids=["no log", "no model check", "not a model message", "no Fatal line",
        "instance of no bin", "bin not in the session"])
def test_fatal_that_is_not_the_model_check_is_an_error(tmp_path, log):
    run = fake_run({("tt", WIDE): FATAL}, log)
    with pytest.raises(SpiceError, match=r"devicemap/tt/run1/deck\.sp"):
        survey([NARROW, WIDE], RULES, CORNERS, tmp_path, run)


# The fault keeps a stopping bin in its session, so ngspice stops on it again
# in every run. The fake run gives up after 50 sessions, so a survey without
# its bound fails here instead of running on.
STUCK = f"""
import sys
sys.path.insert(0, {str(Path(__file__).parent)!r})
import test_devicemap as case
from cotune import devicemap
from cotune.spice import SpiceError

sessions = []
stopping = case.fake_run({{("tt", case.NARROW): case.FATAL}}, case.MODEL_STOP)

def run(job, runs):
    sessions.append(job.name)
    if len(sessions) > 50:
        raise RuntimeError("the survey ran more than 50 sessions")
    return stopping(job, runs)

try:
    devicemap.survey([case.NARROW, case.WIDE], case.RULES, [case.TT], "runs", run)
except SpiceError as error:
    print(error)
print(" ".join(sessions))
"""


def test_stop_that_never_clears_fails(tmp_path):
    root = patched_copy(tmp_path, "devicemap_stop_kept.patch")
    done = run_python(root, STUCK)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "devicemap: tt still stopped after 2 runs, one for each bin",
        "devicemap/tt/run1 devicemap/tt/run2"]


def test_fatal_ngspice(tmp_path):
    run = partial(spice.run, ngspice=str(CASES / "fatal_ngspice"))
    points = survey([WIDE], RULES, [TT], tmp_path, run)
    assert points[0].stopped == "Fatal: Dsub = -0.0586198 is negative."
    assert marked([WIDE], points)[0].stops == ("tt",)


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
    run = fake_run({("ss", NARROW): FATAL}, MODEL_STOP)
    points = survey([Bin(NFET, 0.42, 0.55, 0.15, 0.18), NARROW], RULES, CORNERS,
                      tmp_path, run)
    text = render_doc(points, "python -m cotune.devicemap", RUN)
    assert "``python -m cotune.devicemap``" in text
    assert ":Run: 2026-01-01, sources at commit 0000000" in text
    assert "1. Leakage study\n================\n\n" + STUDY_TEXT in text
    assert "2.1 sky130_fd_pr__nfet_01v8\n" in text and f"2.2 {PFET}\n" in text
    assert "0.42-0.55   0.5-1       0.42, 0.48, 0.545  0.5     ss      stops ngspice" in text
    assert "0.42-0.55   0.15-0.18   0.545   0.15    ss      1.00        1.00" in text
    assert text.endswith("0.42-0.55   0.5-1       ss      ``Fatal: Dsub = -0.0586198 is negative.``\n"
                         "   " + "  ".join("=" * size for size in (27, 10, 10, 6, 41))
                         + "\n")


# ------------------------------------------------------------------------------
# Diffusion length
# ------------------------------------------------------------------------------

def end_diffusions(cell):
    """Diffusion past the gate on either side of every device the generator draws."""
    shapes = layout.draw(cell).shapes
    ends = []
    for diffusion in (shape.box for shape in shapes if shape.layer == "diff.drawing"):
        gates = [shape.box for shape in shapes if shape.layer == "poly.drawing"
                 and shape.box[1] <= diffusion[1] and shape.box[3] >= diffusion[3]
                 and shape.box[0] > diffusion[0] and shape.box[2] < diffusion[2]]
        assert len(gates) == 1
        ends += [round(gates[0][0] - diffusion[0], 3), round(diffusion[2] - gates[0][2], 3)]
    return ends


@pytest.mark.parametrize("cell", ["co12t_inv_1", "co12t_conb_1"])
def test_shortest_drawn_end_is_the_map_diffusion(cell):
    # co12t_inv_1's nfet ends are 0.015 um longer, because its 0.15 um gate
    # shares the contact columns of the 0.18 um pfet gate.
    assert min(end_diffusions(cell)) == diffusion_length() == 0.265


def test_map_diffusion_follows_the_contact_rules(monkeypatch):
    entry = Bin(PFET, 1.0, 3.0, 0.15, 0.18)
    deck = "\n".join(point(entry, TT, RULES).lines)
    assert "W=1 L=0.15 nf=1 ad=0.265 as=0.265 pd=2.53 ps=2.53" in deck

    monkeypatch.setattr(layout, "LICON_DIFF_SIDE", 0.06)
    deck = "\n".join(point(entry, TT, RULES).lines)
    assert "W=1 L=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57" in deck
    assert "W=1.67 L=0.15 nf=1 ad=0.47595 as=0.47595 pd=3.91 ps=3.91" in deck


# ------------------------------------------------------------------------------
# Second deck
# ------------------------------------------------------------------------------

SECOND_DECK = CASES / "off_pair.sp"
AGREEMENT = 0.02
SECOND_DEVICES = {"pfet": (Bin(PFET, 1.0, 3.0, 0.15, 0.18), 1.0),
                  "nfet": (Bin(NFET, 0.55, 1.0, 0.15, 0.18), 0.55)}


def second_job(corner, path=SECOND_DECK):
    text = path.read_text()
    for token in ("@CORNER@", "@VDD@"):
        if text.count(token) != 1:
            raise SpiceError(f"{path}: {token} must stand exactly once")
    text = (text.replace("@CORNER@", "\n".join(spice.model_lines(corner)))
                .replace("@VDD@", f"{corner.vdd:g}"))
    figures = [f"{device}.{terminal}"
               for device in SECOND_DEVICES for terminal in TERMINALS]
    return Job(f"second/{corner.name}", text, figures)


def agrees(ours, second):
    """Within 2 % of the second deck's figure, with no floor below it."""
    return abs(ours - second) <= AGREEMENT * abs(second)


@pytest.fixture(scope="module")
def both_decks(tmp_path_factory):
    """Map and second-deck currents of each device, terminal and corner."""
    runs = tmp_path_factory.mktemp("second")
    corners = [TT, SS]
    points = survey([entry for entry, _ in SECOND_DEVICES.values()], RULES, corners, runs)
    second = dict(zip(corners, spice.run_all([second_job(corner) for corner in corners],
                                             runs)))
    figures = {}
    for item in points:
        device, width = next((device, width) for device, (entry, width)
                             in SECOND_DEVICES.items() if entry == item.bin)
        for terminal in TERMINALS:
            figures[item.corner.name, device, terminal] = (
                item.currents[width][terminal], second[item.corner][f"{device}.{terminal}"])
    return figures


@pytest.mark.parametrize("ours, second, expected", [
    (1.0199e-12, 1.0e-12, True),
    (1.0201e-12, 1.0e-12, False),
    (0.9801e-12, 1.0e-12, True),
    (0.9799e-12, 1.0e-12, False),
    (-1.0201e-12, -1.0e-12, False),
    (-0.9801e-12, -1.0e-12, True),
    (1.0e-12, -1.0e-12, False),
    (0.0, 0.0, True),
    (0.0, 1e-18, False),
    (1e-18, 0.0, False),
])
def test_agreement_at_its_limit(ours, second, expected):
    assert agrees(ours, second) is expected


def test_second_deck_without_its_tokens_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(SECOND_DECK.read_text().replace("@VDD@", "1.8"))
    with pytest.raises(SpiceError, match="@VDD@ must stand exactly once"):
        second_job(TT, deck)


# Every terminal is held to 2 % of its own second-deck figure with no absolute
# floor, so a terminal far below the others, such as the pfet source at tt
# near 0.005 pA, is held as tightly as the drain. abstol (1e-20 A) lies far
# below 2 % of the smallest non-zero figure, the nfet body at tt near 7e-16 A.
# The kit's models give the gates no current, so both decks read 0 there.
#
# The tests on both_decks share one worker under pytest-xdist, so that the
# survey and the second deck are simulated once and not on every worker.
@pytest.mark.xdist_group("second_deck")
@pytest.mark.parametrize("terminal", TERMINALS)
@pytest.mark.parametrize("device", SECOND_DEVICES)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_map_agrees_with_second_deck(both_decks, corner, device, terminal):
    ours, second = both_decks[corner, device, terminal]
    assert agrees(ours, second), (f"{device} {terminal} at {corner}: map {ours:.6g} A, "
                                  f"second deck {second:.6g} A")


@pytest.mark.xdist_group("second_deck")
def test_off_pfet_leaks_into_its_body(both_decks):
    # Hand figure: GIDL of the off pfet_01v8_hvt, about 1.5 pA at W 1.0 um,
    # L 0.15 um and tt, almost all of it into the body.
    drain = -both_decks["tt", "pfet", "drain"][0]
    assert 0.75e-12 < drain < 3.0e-12
    assert both_decks["tt", "pfet", "body"][0] > 0.9 * drain


# ------------------------------------------------------------------------------
# Bins file
# ------------------------------------------------------------------------------

def test_bins_file_is_rendered_by_the_map():
    # The marks themselves are held by 'make devicemap', because a run of
    # every bin at every corner is too slow for the unit tests.
    assert BINS_PATH.read_text() == render_bins(load_bins(), kit_path().name)


def test_marks_rendered():
    text = render_bins([Bin(PFET, 0.42, 0.55, 0.5, 1.0, ("ss",)),
                        Bin(PFET, 0.55, 1.0, 0.5, 1.0)], "sky130A")
    assert "# Generated by 'python -m cotune.devicemap' from the model files of sky130A\n" \
        in text
    assert 'l_max = 1.000\nstops = ["ss"]\n' in text
    assert text.endswith('l_max = 1.000\nstops = []\n')


# ------------------------------------------------------------------------------
# Check against the committed table
# ------------------------------------------------------------------------------

STOPPING = {("ss", NARROW): FATAL}


@pytest.fixture
def checked(tmp_path, monkeypatch, capsys):
    """Runs the check on a fake map against a committed table edited as given."""
    monkeypatch.setattr(devicemap, "BUILD", tmp_path / "build")
    monkeypatch.setattr(devicemap, "survey",
                        partial(survey, runs=tmp_path / "runs", run=fake_run(STOPPING, MODEL_STOP)))
    bins = usable_bins(kit_bins())
    assert NARROW in bins
    fresh = render_bins([replace(entry, stops=("ss",)) if entry == NARROW else entry
                         for entry in bins], kit_path().name)

    def check(edit=lambda text: text):
        table = tmp_path / "bins.toml"
        text = edit(fresh)
        if text is not None:
            table.write_text(text)
        monkeypatch.setattr(devicemap, "BINS_PATH", table)
        status = devicemap.main(["--check"])
        return status, capsys.readouterr()
    return check


def split_first_bin(text):
    """The text before the first bin, the first bin and the rest."""
    first = text.index("[[bin]]")
    second = text.index("[[bin]]", first + 1)
    return text[:first], text[first:second], text[second:]


def test_check_passes_on_an_equal_table(checked, tmp_path):
    status, output = checked()
    assert status == 0, output.err
    assert "every box and stop mark agrees with the map" in output.out
    assert (tmp_path / "build" / "bins.toml").is_file()
    assert (tmp_path / "build" / "leakage.rst").is_file()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("stops = []", 'stops = ["tt"]', 1),
     "W 0.42-0.55 L 0.15-0.18 um: stops tt in the table, none in the map"),
    (lambda text: text.replace('stops = ["ss"]', "stops = []"),
     "W 0.42-0.55 L 0.5-1 um: stops none in the table, ss in the map"),
    (lambda text: split_first_bin(text)[0] + split_first_bin(text)[2],
     "nfet_01v8 W 0.42-0.55 L 0.15-0.18 um: in the map, not in the table"),
    (lambda text: text + split_first_bin(text)[1].replace("w_max = 0.550", "w_max = 0.560"),
     "nfet_01v8 W 0.42-0.56 L 0.15-0.18 um: in the table, not in the map"),
    (lambda text: text + "\n" + split_first_bin(text)[1],
     "nfet_01v8 W 0.42-0.55 L 0.15-0.18 um: listed twice in the table"),
])
def test_check_fails_on_a_difference(checked, edit, message):
    status, output = checked(edit)
    assert status == 1
    assert message in output.err
    assert len(output.err.splitlines()) == 2


@pytest.mark.parametrize("edit, message", [
    (lambda text: None, "bins.toml: file not found"),
    (lambda text: text.replace("stops = []", "stops = [", 1), "bins.toml"),
    (lambda text: text.replace('stops = ["ss"]', 'stops = ["nokit_corner"]'),
     "not a library corner"),
])
def test_check_fails_on_a_broken_table(checked, edit, message):
    status, output = checked(edit)
    assert status == 1
    assert message in output.err and output.err.startswith("error: ")


def test_check_fails_on_a_failed_run(checked, monkeypatch, tmp_path):
    failing = dict(STOPPING)
    failing["tt", Bin(NFET, 0.55, 1.0, 0.15, 0.18)] = "figure b9.w0.drain was not printed"
    monkeypatch.setattr(devicemap, "survey", partial(
        survey, runs=tmp_path / "runs", run=fake_run(failing, MODEL_STOP)))
    status, output = checked()
    assert status == 1
    assert "devicemap/tt/run1/deck.sp: figure b9.w0.drain was not printed" in output.err
    assert not (tmp_path / "build" / "bins.toml").exists()


def test_command_writes_both_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(devicemap, "BINS_PATH", tmp_path / "tech" / "bins.toml")
    monkeypatch.setattr(devicemap, "DOC_PATH", tmp_path / "leakage.rst")
    monkeypatch.setattr(devicemap, "survey",
                        partial(survey, runs=tmp_path / "runs", run=fake_run(STOPPING, MODEL_STOP)))
    assert devicemap.main([]) == 0, capsys.readouterr().err

    table = (tmp_path / "tech" / "bins.toml").read_text()
    bins = usable_bins(kit_bins())
    assert table == render_bins([replace(entry, stops=("ss",)) if entry == NARROW else entry
                                 for entry in bins], kit_path().name)
    doc = (tmp_path / "leakage.rst").read_text()
    assert ":Generated: by ``python -m cotune.devicemap``, do not edit" in doc
    assert "0.42-0.55   0.5-1       ss      ``Fatal: Dsub = -0.0586198 is negative.``" in doc
    assert "every box and stop mark" not in capsys.readouterr().out


def test_check_fails_without_the_kit(checked, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "nokit"))
    status, output = checked()
    assert status == 1
    assert "nokit" in output.err
