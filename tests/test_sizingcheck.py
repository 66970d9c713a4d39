# ------------------------------------------------------------------------------
# test_sizingcheck.py : sizing acceptance check tests
# ------------------------------------------------------------------------------

import csv
import math
import shutil
from decimal import Decimal

import pytest

from cotune import ROOT, arcs, pareto, sizing, sizingcheck, spice
from cotune.arcs import Arc, Result
from cotune.evaluate import AtCorner, Outcome
from cotune.lef import Macro
from cotune.sizingcheck import CheckError, Chosen, Figures, Paths

CASES = ROOT / "tests" / "cases" / "sizing"
CELL = "co12t_xor2_1"
OTHER = "co12t_xnor2_1"
CORNERS = ("tt", "ss")
SITE = 0.46
TT_SS = [spice.Corner("tt", "tt", 1.8, 25.0), spice.Corner("ss", "ss", 1.6, 100.0)]

# Figures of the chosen row co12t_xor2_1_c002 of the case
RECORDED = {"tt": {"delay": 8.5e-11, "energy": 1.2e-14, "capacitance": 1.5e-15,
                   "leakage_worst": 2.4e-12, "leakage_mean": 1.1e-12},
            "ss": {"delay": 1.6e-10, "energy": 1e-14, "capacitance": 1.45e-15,
                   "leakage_worst": 3.1e-11, "leakage_mean": 1.5e-11}}
DEFAULT = {"tt": {"delay": 8e-11, "energy": 1.25e-14, "capacitance": 1.6e-15,
                  "leakage_worst": 3e-12, "leakage_mean": 1.3e-12},
           "ss": {"delay": 1.5e-10, "energy": 1.05e-14, "capacitance": 1.55e-15,
                  "leakage_worst": 4e-11, "leakage_mean": 1.8e-11}}
CHOSEN_SIZES = {"wn": "0.5", "ln": "0.15", "wp": "0.74", "lp": "0.15", "wn_inv": "0.36",
                "ln_inv": "0.15", "wp_inv": "0.42", "lp_inv": "0.15"}


def figures(table=RECORDED, width=12, corner=None, key=None, factor=1.0):
    """Figures of a table, one of them scaled."""
    found = {name: dict(values) for name, values in table.items()}
    if key is not None:
        found[corner][key] *= factor
    return Figures(width, found)


# ------------------------------------------------------------------------------
# Files of a cell
# ------------------------------------------------------------------------------

def write_flow(folder, cell, flow):
    """Leakage table, arc table and LEF of the ordinary flow for a cell."""
    with open(folder / "leakage" / f"{cell}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "entry", "state", "leakage_W"])
        for corner, values in flow.corners.items():
            least = values["leakage_worst"] / 10
            writer.writerow([corner, "state", "A=0 B=0", f"{least:.6g}"])
            writer.writerow([corner, "state", "A=1 B=1", f"{values['leakage_worst']:.6g}"])
            writer.writerow([corner, "worst", "A=1 B=1", f"{values['leakage_worst']:.6g}"])
            writer.writerow([corner, "least", "A=0 B=0", f"{least:.6g}"])
            writer.writerow([corner, "mean", "", f"{values['leakage_mean']:.6g}"])
    results = []
    for corner, values in flow.corners.items():
        slow = Arc("X", "A", "rise", "B=0", "rise", values["delay"], 5e-11, 1e-14,
                   values["capacitance"])
        fast = Arc("X", "B", "fall", "A=1", "rise", values["delay"] / 2, 4e-11, 1e-14,
                   values["capacitance"] / 2)
        results.append(Result(corner, [fast, slow], slow, values["energy"],
                              {"A": values["capacitance"] / 2, "B": values["capacitance"]}))
    arcs.write_table(results, folder / "arcs" / f"{cell}.csv")
    width = flow.width * SITE
    (folder / "lef" / f"{cell}.lef").write_text(
        f"VERSION 5.7 ;\n\nMACRO {cell}\n  CLASS CORE ;\n  SIZE {width:.3f} BY 4.080 ;\n"
        f"END {cell}\n\nEND LIBRARY\n")


def setup(tmp_path, cells=(CELL,), flow=None):
    """Paths of a run with the case's sizing.csv and sizes.toml under each cell name."""
    for part in ("cells", "leakage", "arcs", "lef"):
        (tmp_path / part).mkdir(exist_ok=True)
    for cell in cells:
        shutil.copytree(CASES / CELL, tmp_path / "cells" / cell)
        write_flow(tmp_path, cell, flow or figures())
    return Paths(tmp_path / "cells", tmp_path / "leakage", tmp_path / "arcs",
                 tmp_path / "lef")


def records_path(paths, cell=CELL):
    return paths.cells / cell / sizing.RECORDS


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count
    path.write_text(text.replace(old, new, count))


def measured(table=DEFAULT):
    return lambda cell: figures(table)


def run(paths, cells=(CELL,), measure=None):
    return sizingcheck.run(list(cells), paths, CORNERS, measure or measured())


# ------------------------------------------------------------------------------
# Chosen point
# ------------------------------------------------------------------------------

def test_case_header_is_that_of_the_loop():
    lines = (CASES / CELL / sizing.RECORDS).read_text().splitlines()
    header = next(line for line in lines if not line.startswith("#"))
    assert header.split(",") == sizing.header(CORNERS, list(CHOSEN_SIZES))


def test_chosen_point_of_the_case():
    chosen = sizingcheck.chosen_point(CELL, CASES / CELL / sizing.RECORDS)
    assert chosen.name == "co12t_xor2_1_c002"
    assert chosen.sizes == {name: Decimal(value) for name, value in CHOSEN_SIZES.items()}
    assert chosen.figures == figures()


def test_missing_records_fail(tmp_path):
    with pytest.raises(CheckError, match=rf"{CELL}: .*sizing.csv not found"):
        sizingcheck.chosen_point(CELL, tmp_path / sizing.RECORDS)


@pytest.mark.parametrize("old, new, message", [
    ("candidate,origin,status", "name,origin,status",
     "its header is not that of a sizing record"),
    ("co12t_xor2_1_c003,round 1,measured,no,no,yes,no,12,", "co12t_xor2_1_c003,round 1,",
     r"sizing.csv:19: 27 fields, 33 expected"),
    (",1.6e-10,1e-14,", ",1.6e-10,1e-l4,", r"energy_ss_J = '1e-l4' is not a number"),
    (",1.6e-10,1e-14,", ",1.6e-10,,", r"energy_ss_J = '' is not a number"),
    (",1.6e-10,1e-14,", ",1.6e-10,inf,", r"energy_ss_J = inf is not finite"),
    ("measured,no,yes,yes,yes,12,", "measured,no,no,yes,yes,12,",
     "0 rows are marked chosen, one expected"),
    ("round 1,measured,no,no,", "round 1,measured,no,yes,",
     "2 rows are marked chosen, one expected"),
    ("round 1,measured,no,no,", "round 1,measured,no,Yes,",
     "co12t_xor2_1_c003: chosen = 'Yes', yes or no expected"),
    ("measured,no,yes,yes,yes,12,", "measured,no,yes,yes,yes,12.5,",
     "width '12.5' is not a whole number of sites"),
    ("0.5,0.15,0.74,", "0.5,0.15,0.7x4,", "chosen row co12t_xor2_1_c002: wp = '0.7x4' is "
     "not a number"),
    ("sample,measured,no,yes", "sample,failed,no,yes",
     "chosen row co12t_xor2_1_c002 has status failed"),
    ("# run: test case\n", "", "names no run"),
])
def test_garbled_records_fail(tmp_path, old, new, message):
    path = tmp_path / sizing.RECORDS
    shutil.copy(CASES / CELL / sizing.RECORDS, path)
    edit(path, old, new)
    with pytest.raises(CheckError, match=f"{CELL}: .*{message}"):
        sizingcheck.chosen_point(CELL, path)


def test_records_without_a_corner_fail(tmp_path):
    chosen = sizingcheck.chosen_point(CELL, CASES / CELL / sizing.RECORDS)
    recorded = Figures(12, {"tt": chosen.figures.corners["tt"]})
    with pytest.raises(CheckError, match=f"{CELL}: sizing.csv gives no ss worst-arc delay"):
        sizingcheck.compare(CELL, recorded, figures(), CORNERS)


def test_records_with_a_corner_the_check_does_not_run_fail():
    recorded = figures()
    recorded.corners["ff"] = dict(RECORDED["tt"])
    with pytest.raises(CheckError, match=f"{CELL}: sizing.csv records ff, a corner"):
        sizingcheck.compare(CELL, recorded, figures(), CORNERS)


# ------------------------------------------------------------------------------
# Committed sizes
# ------------------------------------------------------------------------------

def chosen_with(sizes):
    return Chosen("co12t_xor2_1_c002", {name: Decimal(value) for name, value in sizes.items()},
                  figures())


def test_sizes_equal_as_decimals_pass():
    committed = {name: Decimal(value + "0") for name, value in CHOSEN_SIZES.items()}
    assert sizingcheck.held_sizes(CELL, chosen_with(CHOSEN_SIZES), committed) == []


@pytest.mark.parametrize("committed", ["0.525", "0.475"])
def test_sizes_that_differ_fail(committed):
    sizes = {name: Decimal(value) for name, value in CHOSEN_SIZES.items()}
    sizes["wn"] = Decimal(committed)
    misses = sizingcheck.held_sizes(CELL, chosen_with(CHOSEN_SIZES), sizes)
    assert misses == [f"{CELL}: sizes.toml does not hold the chosen point co12t_xor2_1_c002: "
                      f"wn = {committed} against 0.5"]


def test_sizes_with_other_names_fail():
    sizes = {name: Decimal(value) for name, value in CHOSEN_SIZES.items() if name != "lp"}
    misses = sizingcheck.held_sizes(CELL, chosen_with(CHOSEN_SIZES), sizes)
    assert len(misses) == 1 and "does not hold the chosen point" in misses[0]


def test_committed_sizes_off_the_chosen_point_fail_the_run(tmp_path, capsys):
    paths = setup(tmp_path)
    edit(paths.cells / CELL / "sizes.toml", "wp     = 0.74", "wp     = 0.84")
    assert run(paths) == 1
    error = capsys.readouterr().err
    assert (f"{CELL}: sizes.toml does not hold the chosen point co12t_xor2_1_c002: "
            f"wp = 0.84 against 0.74") in error


# ------------------------------------------------------------------------------
# Recorded figures against the ordinary flow
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", list(sizingcheck.NAMES))
@pytest.mark.parametrize("factor, passes", [(1.0199, True), (1.0201, False),
                                            (0.9801, True), (0.9799, False)])
def test_figure_within_two_percent(corner, key, factor, passes):
    flow = figures(corner=corner, key=key, factor=factor)
    rows = sizingcheck.compare(CELL, figures(), flow, CORNERS)
    misses = [row.miss for row in rows if row.miss]
    assert len(rows) == 2 * len(sizingcheck.NAMES) + 1
    if passes:
        assert misses == []
        return
    name = sizingcheck.NAMES[key]
    assert len(misses) == 1
    assert misses[0].startswith(f"{CELL} {corner}: {name} ")
    assert sizingcheck.shown_value(key, RECORDED[corner][key]) in misses[0]
    assert sizingcheck.shown_value(key, RECORDED[corner][key] * factor) in misses[0]
    assert f"{100 * abs(factor - 1):.3f} % apart (limit 2 %)" in misses[0]


@pytest.mark.parametrize("width", [11, 13])
def test_width_that_differs_fails(width):
    rows = sizingcheck.compare(CELL, figures(), figures(width=width), CORNERS)
    misses = [row.miss for row in rows if row.miss]
    assert misses == [f"{CELL}: width {width} sites in the LEF against 12 recorded in "
                      f"sizing.csv, 1 site apart"]


def test_flow_figure_past_the_tolerance_fails_the_run(tmp_path, capsys):
    paths = setup(tmp_path, flow=figures(corner="ss", key="leakage_mean", factor=1.025))
    assert run(paths) == 1
    output = capsys.readouterr()
    assert f"{CELL} ss: mean leakage 15.375 pW in the ordinary flow against 15 pW" \
        in output.err
    assert "2.500 % apart" in output.err


def test_lef_width_off_the_sites_fails(tmp_path, capsys):
    paths = setup(tmp_path)
    edit(paths.lef / f"{CELL}.lef", "SIZE 5.520", "SIZE 5.600")
    assert run(paths) == 1
    assert "the LEF width 5.6 um is not a whole number of 0.46 um sites" \
        in capsys.readouterr().err


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_input_capacitance_is_the_largest(order):
    arc = Arc("X", "A", "rise", "B=0", "rise", 1e-10, 5e-11, 1e-14, 2e-15)
    values = {"A": 2e-15, "B": 1e-15}
    result = Result("tt", [arc], arc, 1e-14, {pin: values[pin] for pin in order})
    stored = {"tt": {"worst": ("A=1", 2e-12), "mean": ("", 1e-12)}}
    found = sizingcheck.flow_figures(CELL, stored, {"tt": result}, Macro(CELL, 5.52, 4.08),
                                     SITE, ["tt"])
    assert found == Figures(12, {"tt": {"delay": 1e-10, "energy": 1e-14,
                                        "capacitance": 2e-15, "leakage_worst": 2e-12,
                                        "leakage_mean": 1e-12}})


@pytest.mark.parametrize("part, message", [
    ("leakage", "not a leakage table"),
    ("arcs", "not an arc table"),
    ("lef", "garbled outside a MACRO"),
])
def test_garbled_flow_tables_fail(tmp_path, capsys, part, message):
    paths = setup(tmp_path)
    path = next(getattr(paths, part).iterdir())
    path.write_text("garbled\n")
    assert run(paths) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("part", ["leakage", "arcs", "lef"])
def test_missing_flow_tables_fail(tmp_path, capsys, part):
    paths = setup(tmp_path)
    next(getattr(paths, part).iterdir()).unlink()
    assert run(paths) == 1
    error = capsys.readouterr().err
    assert f"sizing-check: {CELL}: " in error and f"{CELL}.{'lef' if part == 'lef' else 'csv'}" \
        in error


def test_flow_without_a_corner_fails():
    arc = Arc("X", "A", "rise", "B=0", "rise", 1e-10, 5e-11, 1e-14, 2e-15)
    stored = {"tt": {"worst": ("A=1", 2e-12), "mean": ("", 1e-12)}}
    with pytest.raises(CheckError, match="the leakage table has no ss rows"):
        sizingcheck.flow_figures(CELL, stored, {"tt": Result("tt", [arc], arc, 1e-14,
                                                             {"A": 2e-15})},
                                 Macro(CELL, 5.52, 4.08), SITE, CORNERS)


# ------------------------------------------------------------------------------
# Chosen point against the default
# ------------------------------------------------------------------------------

def judged_misses(chosen):
    return [row.miss for row in sizingcheck.judge(CELL, chosen, figures(DEFAULT)) if row.miss]


def test_bounds_of_the_case_pass():
    rows = sizingcheck.judge(CELL, figures(), figures(DEFAULT))
    assert [(row.corner, row.figure) for row in rows] == [
        ("tt", "worst-state leakage"), ("tt", "worst-arc delay"),
        ("ss", "worst-state leakage"), ("ss", "worst-arc delay")]
    assert all(row.miss is None for row in rows)


@pytest.mark.parametrize("corner", pareto.BOUNDS)
def test_leakage_equal_to_the_default_passes(corner):
    chosen = figures()
    chosen.corners[corner]["leakage_worst"] = DEFAULT[corner]["leakage_worst"]
    assert judged_misses(chosen) == []


@pytest.mark.parametrize("corner", pareto.BOUNDS)
def test_leakage_just_above_the_default_fails(corner):
    chosen = figures()
    bound = DEFAULT[corner]["leakage_worst"]
    chosen.corners[corner]["leakage_worst"] = math.nextafter(bound, math.inf)
    misses = judged_misses(chosen)
    assert len(misses) == 1
    assert misses[0].startswith(f"{CELL} {corner}: worst-state leakage ")
    assert f"of the chosen point is above the default's " \
           f"{sizingcheck.shown_value('leakage_worst', bound)}" in misses[0]


@pytest.mark.parametrize("corner", pareto.BOUNDS)
def test_delay_at_the_bound_passes(corner):
    chosen = figures()
    chosen.corners[corner]["delay"] = pareto.DELAY * DEFAULT[corner]["delay"]
    assert judged_misses(chosen) == []


@pytest.mark.parametrize("corner", pareto.BOUNDS)
def test_delay_just_past_the_bound_fails(corner):
    chosen = figures()
    bound = pareto.DELAY * DEFAULT[corner]["delay"]
    chosen.corners[corner]["delay"] = math.nextafter(bound, math.inf)
    misses = judged_misses(chosen)
    assert len(misses) == 1
    assert misses[0].startswith(f"{CELL} {corner}: worst-arc delay ")
    assert f"is above 1.2 times the default's " \
           f"{sizingcheck.shown_value('delay', DEFAULT[corner]['delay'])}" in misses[0]


def test_default_without_a_corner_fails():
    default = Figures(12, {"tt": dict(DEFAULT["tt"])})
    with pytest.raises(CheckError, match=f"{CELL}: the default gives no ss"):
        sizingcheck.judge(CELL, figures(), default)


def test_default_figures_of_an_outcome():
    outcome = Outcome("co12t_xor2_1_c000", CELL, width=12)
    for corner, values in DEFAULT.items():
        outcome.corners[corner] = AtCorner(values["delay"], "A rise under B=0 to X rise",
                                           values["energy"], values["capacitance"],
                                           values["leakage_worst"], "A=1 B=1",
                                           values["leakage_mean"])
    assert sizingcheck.outcome_figures(outcome) == figures(DEFAULT)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_passing_run_prints_every_figure(tmp_path, capsys):
    paths = setup(tmp_path)
    assert run(paths) == 0
    output = capsys.readouterr()
    lines = output.out.splitlines()
    assert len(lines) == 11 + 4 + 2
    assert all(line.endswith("pass") for line in lines[:15])
    assert lines[15].startswith(f"{CELL}: 11 figures compared, the largest difference ")
    assert lines[15].endswith("4 bounds against the default, passed")
    assert lines[16] == "sizing-check: 1 cells passed"
    assert output.err == ""


def test_default_that_fails_to_measure_fails(tmp_path, capsys):
    def measure(cell):
        raise CheckError(f"{cell}: the default of default.toml failed to measure: tt: no "
                         f"delay")

    assert run(setup(tmp_path), measure=measure) == 1
    error = capsys.readouterr().err
    assert f"{CELL}: the default of default.toml failed to measure: tt: no delay" in error


def test_default_with_a_lower_delay_fails_the_run(tmp_path, capsys):
    default = {corner: dict(values) for corner, values in DEFAULT.items()}
    default["ss"]["delay"] = 1.2e-10
    assert run(setup(tmp_path), measure=measured(default)) == 1
    error = capsys.readouterr().err
    assert f"{CELL} ss: worst-arc delay 160 ps of the chosen point is above 1.2 times the " \
           f"default's 120 ps" in error


def test_misses_of_every_cell_are_listed(tmp_path, capsys):
    paths = setup(tmp_path, cells=(CELL, OTHER))
    records_path(paths, CELL).unlink()
    edit(records_path(paths, OTHER), "round 1,measured,no,no,", "round 1,measured,no,yes,")
    assert run(paths, cells=(CELL, OTHER)) == 1
    output = capsys.readouterr()
    assert f"{CELL}: 0 figures compared, 4 bounds against the default, 1 misses" \
        in output.out
    assert f"{OTHER}: 0 figures compared, 4 bounds against the default, 1 misses" \
        in output.out
    assert f"sizing-check: {CELL}: " in output.err and "sizing.csv not found" in output.err
    assert f"sizing-check: {OTHER}: " in output.err and "2 rows are marked chosen" \
        in output.err
    assert "sizing-check: 2 of 2 cells failed" in output.err


def test_missing_default_fails_to_measure(tmp_path):
    with pytest.raises(CheckError, match=f"{CELL}: the default failed to measure: "
                                         f"{CELL}: .*default.toml not found"):
        sizingcheck.measure_default(CELL, tmp_path / "work", TT_SS, cells=tmp_path)


def test_default_folder_outside_build_fails():
    with pytest.raises(CheckError, match="must lie below build/"):
        sizingcheck.measure_default(CELL, ROOT / "nowhere", TT_SS)


def test_defaults_run_on_the_pool():
    seen = []
    found = sizingcheck.measure_all([CELL, OTHER], lambda cell: seen.append(cell) or cell, 2)
    assert found == {CELL: CELL, OTHER: OTHER} and sorted(seen) == sorted([CELL, OTHER])


@pytest.mark.parametrize("jobs, threads", [("1", 1), ("3", 1), ("7", 3), ("8", 4)])
def test_pool_size(monkeypatch, jobs, threads):
    monkeypatch.setenv("COTUNE_JOBS", jobs)
    assert sizingcheck.pool_size() == threads


@pytest.mark.parametrize("cells", [["co12t_inv_1"], [CELL, CELL]])
def test_command_refuses_other_cells(cells):
    with pytest.raises(SystemExit):
        sizingcheck.main(cells)


def test_committed_folder_is_refused(capsys):
    assert sizingcheck.main([CELL, "--folder", str(ROOT / "cells")]) == 1
    assert "must lie below build/" in capsys.readouterr().err
