# ------------------------------------------------------------------------------
# test_spice.py : simulation engine tests
# ------------------------------------------------------------------------------

import importlib
import inspect
import os
import pkgutil
import subprocess
import sys
from pathlib import Path

import pytest

import cotune
from cotune import ROOT, spice
from cotune.spice import Figures, Job, SpiceError


def divider(extra=(), figures=None):
    """A 3k over 6k divider from 1.8 V, with its figures."""
    figures = figures or Figures()
    control = ["op"]
    if not figures.names:
        control += figures.add("mid", "v(mid)")
        control += figures.add("supply", "-i(v1)")
    lines = ["* divider", "v1 top 0 1.8", "r1 top mid 3k", "r2 mid 0 6k",
             ".control", *control, *extra, ".endc", ".end", ""]
    return Job("divider", "\n".join(lines), figures.names)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_divider_against_hand_figures(tmp_path):
    [figures] = spice.run_all([divider()], runs=tmp_path, count=1)
    assert figures["mid"] == pytest.approx(1.2, rel=1e-5)
    assert figures["supply"] == pytest.approx(1.8 / 9e3, rel=1e-5)
    assert (tmp_path / "divider" / "deck.sp").is_file()


def test_jobs_run_in_a_pool_in_job_order(tmp_path):
    jobs = []
    for number, volts in enumerate((1.0, 2.0, 3.0)):
        job = divider()
        job.name = f"pool/{number}"
        job.deck = job.deck.replace("v1 top 0 1.8", f"v1 top 0 {volts}")
        jobs.append(job)
    results = spice.run_all(jobs, runs=tmp_path, count=2)
    assert [result["mid"] for result in results] == pytest.approx([2 / 3, 4 / 3, 2.0], rel=1e-5)


def test_ngspice_error_names_the_deck(tmp_path):
    figures = Figures()
    control = figures.add("lost", "v(nowhere)")
    job = divider(control, figures)
    with pytest.raises(SpiceError, match=r"divider/deck\.sp: ngspice said"):
        spice.run(job, runs=tmp_path)


def test_missing_figure_fails(tmp_path):
    job = divider()
    job.figures = job.figures + ["gain"]
    with pytest.raises(SpiceError, match="figure gain was not printed"):
        spice.run(job, runs=tmp_path)


def test_unexpected_figure_fails(tmp_path):
    job = divider()
    job.figures = job.figures[:1]
    with pytest.raises(SpiceError, match="figure supply was printed but not expected"):
        spice.run(job, runs=tmp_path)


def test_unparsed_line_fails(tmp_path):
    job = divider(["print v(mid)"])
    with pytest.raises(SpiceError, match=r"line not understood: 'v\(mid\) = "):
        spice.run(job, runs=tmp_path)


def test_failed_measure_fails(tmp_path):
    lines = ["* ramp", "v1 top 0 pwl(0 0 1n 1)", "r1 top 0 1k", ".control", "tran 10p 1n",
             "meas tran late when v(top)=2 rise=1", ".endc", ".end", ""]
    with pytest.raises(SpiceError, match="late"):
        spice.run(Job("measure", "\n".join(lines), []), runs=tmp_path)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(SpiceError, match="is not installed"):
        spice.run(divider(), runs=tmp_path, ngspice="nokit-ngspice")


def test_every_failure_is_named(tmp_path):
    good, bad = divider(), divider(["print v(mid)"])
    good.name, bad.name = "good", "bad"
    with pytest.raises(SpiceError, match=r"bad/deck\.sp") as caught:
        spice.run_all([good, bad, divider(["print v(top)"])], runs=tmp_path, count=2)
    assert "good" not in str(caught.value)
    assert str(caught.value).count("deck.sp") == 2


def test_two_jobs_in_one_folder_fail(tmp_path):
    with pytest.raises(SpiceError, match="share one run folder"):
        spice.run_all([divider(), divider()], runs=tmp_path)


@pytest.mark.parametrize("name", ["../outside", "a b", ""])
def test_job_name_must_be_a_folder(name, tmp_path):
    job = divider()
    job.name = name
    with pytest.raises(SpiceError, match="is not a folder name"):
        spice.run(job, runs=tmp_path)


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def parsed(text, errors="", figures=("x",)):
    return spice.parse(text, errors, Job("case", "", list(figures)), "case/deck.sp")


def test_figure_and_chatter():
    text = ("Circuit: case\n\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
            "No. of Data Rows : 1\ncotune x -1.46668E-12\n")
    assert parsed(text) == {"x": -1.46668e-12}


@pytest.mark.parametrize("value", ["", "failed", "nan", "1.2.3", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(SpiceError, match="figure x"):
        parsed(f"cotune x {value}\n")


def test_figure_printed_twice_fails():
    with pytest.raises(SpiceError, match="printed twice"):
        parsed("cotune x 1\ncotune x 2\n")


def test_kit_model_warning_passes():
    errors = ("\nChecking parameters for BSIM 4.5 model x1:nshort_model.48\n"
              "Warning: Eta0 = -0.0286127 is negative.\n")
    assert parsed("cotune x 1\n", errors) == {"x": 1.0}


@pytest.mark.parametrize("errors", [
    "Checking parameters for BSIM 4.5 model x2:phighvt_model.45\n"
    "Fatal: Dsub = -0.0586198 is negative.\n",
    "Warning: Eta0 = -0.0286127 is negative.\n",
    "Error: no such vector v(nowhere)\n",
])
def test_model_fatal_or_stray_message_fails(errors):
    with pytest.raises(SpiceError, match="ngspice said"):
        parsed("cotune x 1\n", errors)


def test_completed_gmin_stepping_passes():
    errors = ("Checking parameters for BSIM 4.5 model x1:nshort_model.48\n"
              "Warning: Eta0 = -0.0286127 is negative.\n"
              "Note: Starting dynamic gmin stepping\n"
              "Note: Dynamic gmin stepping completed\n"
              "Note: Starting dynamic gmin stepping\n"
              "Note: Dynamic gmin stepping completed\n")
    assert parsed("cotune x 1\n", errors) == {"x": 1.0}


# The chain that the leakage study of every drawn cell met at fed7436: the
# first operating point at gmin 1e-18 came only through source stepping.
def test_source_stepping_after_failed_gmin_steppings_passes():
    errors = ("Note: Starting dynamic gmin stepping\n"
              "Warning: Dynamic gmin stepping failed\n"
              "Note: Starting true gmin stepping\n"
              "Warning: True gmin stepping failed\n"
              "Note: Starting source stepping\n"
              "Note: Source stepping completed\n"
              "Checking parameters for BSIM 4.5 model x1:nshort_model.48\n"
              "Warning: Eta0 = -0.0286127 is negative.\n")
    assert parsed("cotune x 1\n", errors) == {"x": 1.0}


@pytest.mark.parametrize("errors", [
    "Note: Starting dynamic gmin stepping\n",
    "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n",
    "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    "Note: Starting true gmin stepping\n",
    "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
    "Note: Starting source stepping\nWarning: source stepping failed\n",
    "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    "Warning: Eta0 = -0.0286127 is negative.\n",
    "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    "Note: Starting true gmin stepping\nNote: Source stepping completed\n",
    "Warning: Dynamic gmin stepping failed\n",
    "Note: Starting source stepping\nNote: Dynamic gmin stepping completed\n",
    "Note: Starting dynamic gmin stepping\nWarning: Eta0 = -0.0286127 is negative.\n"
    "Note: Dynamic gmin stepping completed\n",
    "Note: Dynamic gmin stepping completed\n",
])
def test_gmin_stepping_that_does_not_complete_fails(errors):
    with pytest.raises(SpiceError, match="ngspice said"):
        parsed("cotune x 1\n", errors)


# ------------------------------------------------------------------------------
# Figures, workers and corners
# ------------------------------------------------------------------------------

def test_figure_names():
    figures = Figures()
    figures.add("cell.s0.VPWR", "-i(v1)")
    with pytest.raises(SpiceError, match="printed twice"):
        figures.add("cell.s0.VPWR", "-i(v2)")
    with pytest.raises(SpiceError, match="cannot be printed"):
        figures.add("a b", "v(a)")


@pytest.mark.parametrize("value, count", [("1", 1), ("3", 3)])
def test_workers_from_the_variable(monkeypatch, value, count):
    monkeypatch.setenv("COTUNE_JOBS", value)
    assert spice.workers() == count


@pytest.mark.parametrize("value", ["0", "-2", "two", ""])
def test_garbled_workers_fail(monkeypatch, value):
    monkeypatch.setenv("COTUNE_JOBS", value)
    with pytest.raises(SpiceError, match="COTUNE_JOBS"):
        spice.workers()


def test_workers_from_the_machine(monkeypatch):
    monkeypatch.delenv("COTUNE_JOBS", raising=False)
    assert spice.workers() >= 1


def test_library_corners():
    corners = {entry.name: entry for entry in spice.load_corners()}
    assert corners["tt"] == spice.Corner("tt", "tt", 1.8, 25.0)
    assert corners["ss"] == spice.Corner("ss", "ss", 1.6, 100.0)


@pytest.mark.parametrize("text, message", [
    (None, "file not found"),
    ("[[corner]\nname = 'tt'\n", "line 1"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.8\n", "lacks temp"),
    ("kind = 'cells'\n", "no \\[\\[corner\\]\\] entries"),
])
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.load_corners(path)


def test_model_lines_name_the_kit_library(monkeypatch, tmp_path):
    lines = spice.model_lines(spice.corner("ss"))
    assert lines[0].endswith('combined/sky130.lib.spice" ss')
    assert lines[1] == ".temp 100"
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SpiceError, match="model library not found"):
        spice.model_lines(spice.corner("tt"))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.model_lines(spice.corner("tt"))


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def imported_runs(environment):
    """spice.RUNS as a fresh interpreter sets it."""
    done = subprocess.run([sys.executable, "-c", "from cotune import spice; print(spice.RUNS)"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return Path(done.stdout.strip())


def test_runs_from_the_variable(tmp_path):
    environment = dict(os.environ, COTUNE_RUNS=str(tmp_path / "runs"))
    assert imported_runs(environment) == tmp_path / "runs"


@pytest.mark.parametrize("value", [None, ""])
def test_runs_without_the_variable(value):
    environment = {name: text for name, text in os.environ.items() if name != "COTUNE_RUNS"}
    if value is not None:
        environment["COTUNE_RUNS"] = value
    assert imported_runs(environment) == ROOT / "build" / "runs"


# Each default is bound when its module is imported, so a module imported
# before tests/conftest.py set COTUNE_RUNS would still name build/runs.
def test_every_default_run_folder_is_the_workers_own():
    own = ROOT / "build" / "test-runs" / os.environ.get("PYTEST_XDIST_WORKER", "main")
    assert spice.RUNS == own
    assert spice.folder(Job("tt", "")) == own / "tt"

    defaults = {}
    for module in pkgutil.iter_modules(cotune.__path__, "cotune."):
        for name, function in inspect.getmembers(importlib.import_module(module.name),
                                                 inspect.isfunction):
            parameter = inspect.signature(function).parameters.get("runs")
            if parameter is not None and parameter.default is not parameter.empty:
                defaults[f"{function.__module__}.{name}"] = parameter.default
    assert {"cotune.spice.run_all", "cotune.arcs.measure", "cotune.leakage.study",
            "cotune.devicemap.survey", "cotune.crosscheck.check"} <= set(defaults)
    assert {name: default for name, default in defaults.items() if default != own} == {}


# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------

def test_run_record():
    assert spice.version().startswith("ngspice-")
    assert spice.sources().startswith("commit ")


def test_run_record_without_its_tools():
    with pytest.raises(SpiceError, match="is not installed"):
        spice.version("nokit-ngspice")
    with pytest.raises(SpiceError, match="failed"):
        spice.command_output(["git", "rev-parse", "--verify", "nokit-branch"])
