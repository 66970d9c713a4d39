# ------------------------------------------------------------------------------
# test_routes.py : tests of the c4m-flexcell route table
# ------------------------------------------------------------------------------

import datetime
import json
import re
import subprocess
import sys

import gdstk
import pytest

from cotune import ROOT, layout, routes
from cotune.routes import (Attempt, Built, Call, Drc, RouteError, Run, canvas_settings,
                           kit_sites, own_sites, read_drc, render, template_findings,
                           try_call)
from cotune.rules import RuleError, load_cells, load_rules
from cotune.spice import SpiceError

CASES = ROOT / "tests" / "cases" / "routes"


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def cells():
    return load_cells()


# ------------------------------------------------------------------------------
# Optional packages
# ------------------------------------------------------------------------------

def test_import_needs_no_flexcell():
    script = ("import sys, cotune.routes; "
              "print([name for name in sys.modules "
              "if name.startswith(('c4m', 'pdkmaster'))])")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True,
                            text=True, check=True, cwd=ROOT)
    assert result.stdout.strip() == "[]"


# ------------------------------------------------------------------------------
# Factory calls
# ------------------------------------------------------------------------------

class Net:
    def __init__(self, name):
        self.name, self.external = name, True


class FakeCell:
    def __init__(self, name, nets, drive=None):
        self.name = name
        self.circuit = type("Circuit", (), {"nets": [Net(net) for net in nets]})()
        self.layout = object()
        if drive is not None:
            self.drive = drive


class FakeFactory:
    def inv(self, drive):
        return FakeCell(f"inv_x{drive}", ("vdd", "vss", "i", "nq"), drive)

    def xor(self, inverted=False, drive=1, inputs=2):
        if inputs != 2:
            raise NotImplementedError("xor with number of inputs not 2")
        return FakeCell("xor2_x0", ("vdd", "vss", "i0", "i1", "q"), 0)

    def buf(self, drive):
        raise ValueError("Not enough height for fitting one row\nsecond line")


def test_call_text():
    assert str(routes.CALLS["co12t_xnor2_1"]) == "xor(inverted=True)"
    assert str(routes.CALLS["co12t_fill_1"]) == "fill()"


def test_every_cell_has_a_call_or_none(cells):
    assert set(routes.CALLS) <= set(cells)
    assert set(cells) - set(routes.CALLS) == {"co12t_cmp1_1"}


@pytest.mark.parametrize("call, outcome", [
    (Call("inv", {"drive": 1}, ("i", "nq")), "builds"),
    (Call("buf", {"drive": 2}, ("i", "q")),
     "ValueError: Not enough height for fitting one row"),
    (Call("xor", {"inputs": 3}, ("i0", "i1", "i2", "q")),
     "NotImplementedError: xor with number of inputs not 2"),
    (Call("xor", {"inverted": True}, ("i0", "i1", "nq")),
     "wrong cell: xor2_x0 has pins i0, i1, q"),
    (Call("xor", {"drive": 2}, ("i0", "i1", "q")),
     "wrong cell: xor2_x0 has drive 0, not 2"),
    (None, routes.NO_CALL),
])
def test_attempt_outcome(call, outcome):
    cell, text = try_call(FakeFactory(), call)
    assert text == outcome
    assert (cell is not None) == (outcome == "builds")


def test_canvas_reads_the_rule_table(rules):
    settings = {key: (value, source) for key, value, source in canvas_settings(rules)}
    assert settings["cell_height"] == (rules["row"]["height"], "row.height")
    assert settings["m1_vssrail_width"][0] == rules["rails"]["metal_width"]
    assert settings["pmos"][0] == "pfet_01v8_hvt"
    assert settings["nmos"][0] == "nfet_01v8"


def test_foreign_model(rules):
    changed = dict(rules, devices=dict(rules["devices"], pull_up="xx__pfet"))
    with pytest.raises(RouteError, match="not a sky130_fd_pr__ model"):
        canvas_settings(changed)


# ------------------------------------------------------------------------------
# Kit widths
# ------------------------------------------------------------------------------

def test_kit_widths():
    assert kit_sites(["kit__inv_1"], CASES / "kit.lef") == 3
    assert kit_sites(["kit__xnor2_1", "kit__nor2b_1"], CASES / "kit.lef") == 12


def test_kit_lef_of_the_pdk():
    assert kit_sites(["sky130_fd_sc_hd__xor2_1"]) == 7
    assert kit_sites(["sky130_fd_sc_hd__xnor2_1"]) == 7
    assert kit_sites(["sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__nor2b_1"]) == 12


@pytest.mark.parametrize("name, cell, message", [
    ("missing.lef", "kit__inv_1", r"missing\.lef: file not found"),
    ("garbled_size.lef", "kit__inv_1", r"garbled_size\.lef:8: garbled SIZE line"),
    ("no_size.lef", "kit__inv_1", "macro kit__inv_1 has no SIZE"),
    ("cut.lef", "kit__inv_1", "macro kit__inv_1 has no END"),
    ("report.json", "kit__inv_1", "no macro"),
    ("kit.lef", "kit__buf_2", "no macro kit__buf_2"),
    ("kit.lef", "kit__odd_1", "not a whole number of sites"),
])
def test_kit_width_faults(name, cell, message):
    with pytest.raises(RuleError, match=message):
        kit_sites([cell], CASES / name)


def test_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "nokit"))
    with pytest.raises(RuleError, match=r"sky130_fd_sc_hd\.lef: file not found"):
        kit_sites(["sky130_fd_sc_hd__inv_1"])


def test_own_width(monkeypatch, rules):
    drawn = {"co12t_tap_1": layout.GENERATORS["co12t_tap_1"]}
    monkeypatch.setattr(layout, "GENERATORS", drawn)
    assert own_sites("co12t_tap_1", rules) == layout.draw("co12t_tap_1", rules).sites
    assert own_sites("co12t_xor3_1", rules) is None


# ------------------------------------------------------------------------------
# Sign-off report
# ------------------------------------------------------------------------------

def test_report_counts():
    counts, version, notes = read_drc(CASES / "report.json",
                                      ["co12t_inv_1", "co12t_tap_1", "co12t_conb_1"])
    assert counts["co12t_inv_1"] == Drc(magic=48, klayout=1)
    assert counts["co12t_tap_1"] == Drc(magic=0, klayout=0)
    assert counts["co12t_tap_1"].clean
    assert counts["co12t_conb_1"].error.startswith("co12t_conb_1 has no lef")
    assert str(counts["co12t_conb_1"]).startswith("tool: ")
    assert version == "1.6c"
    assert "antenna rules are not run" in notes


@pytest.mark.parametrize("name, message", [
    ("missing.json", r"missing\.json: file not found"),
    ("report_cut.json", r"report_cut\.json: Expecting"),
    ("report_no_drc.json", "no drc check in the report"),
    ("report_garbled.json", "no count in 'Magic: some of"),
    ("report_pass_garbled.json", "passing item reads 'checked'"),
])
def test_report_faults(name, message):
    with pytest.raises(RouteError, match=message):
        read_drc(CASES / name, ["co12t_inv_1"])


def test_cell_without_item():
    with pytest.raises(RouteError, match="no drc item for co12t_xor2_1"):
        read_drc(CASES / "report.json", ["co12t_xor2_1"])


def test_item_without_text(tmp_path):
    report = json.loads((CASES / "report.json").read_text())
    del report["checks"]["drc"]["items"][1]["text"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(RouteError, match="no count in ''"):
        read_drc(path, ["co12t_inv_1"])


def test_stale_report(tmp_path):
    layout_path = tmp_path / "co12t_tap_1.gds"
    layout_path.write_bytes(b"not the layout that was judged")
    with pytest.raises(RouteError, match="not a report of the current"):
        read_drc(CASES / "report.json", ["co12t_tap_1"], {"co12t_tap_1": layout_path})


@pytest.fixture
def private_runs(monkeypatch, tmp_path):
    monkeypatch.setattr(routes, "CONFIG", tmp_path / "flexcell.toml")
    monkeypatch.setattr(routes, "LOG", tmp_path / "signoff.log")
    monkeypatch.setattr(routes, "REPORT", tmp_path / "report.json")
    monkeypatch.setattr(routes, "GDS", tmp_path / "gds")
    return tmp_path


def test_signoff_missing(private_runs):
    counts, version, _ = routes.run_signoff(["co12t_inv_1"], "no-such-signoff")
    assert counts["co12t_inv_1"] == Drc(error="no-such-signoff not found")
    assert not counts["co12t_inv_1"].clean
    assert version == ""


def test_signoff_without_report(private_runs):
    counts, _, _ = routes.run_signoff(["co12t_inv_1"], "true")
    assert "report.json: file not found" in counts["co12t_inv_1"].error
    config = (private_runs / "flexcell.toml").read_text()
    assert 'cells  = ["co12t_inv_1"]' in config
    assert "row    = false" in config


# ------------------------------------------------------------------------------
# Row template
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["co12t_inv_1", "co12t_tap_1"])
def test_own_cells_meet_the_template(tmp_path, rules, cells, name):
    canvas = layout.draw(name, rules)
    path = tmp_path / f"{name}.gds"
    layout.write_gds(canvas, path)
    assert template_findings(path, cells[name], rules, canvas.width) == []


def flexcell_like(path, rules, name):
    """An inverter drawn the way c4m-flexcell draws one on the co12t canvas."""
    layers = rules["layers"]
    width, height, rail = 1.38, rules["row"]["height"], rules["rails"]["metal_width"]
    cell = gdstk.Cell(name)

    def box(layer, x0, y0, x1, y1):
        number, datatype = layers[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    box("li1.drawing", 0, 0, width, rail)
    box("li1.drawing", 0, height - rail, width, height)
    box("nwell.drawing", -0.18, 1.95, width + 0.18, 4.26)
    box("diff.drawing", 0.135, 0.135, 1.245, 0.385)
    box("psdm.drawing", 0, 0, width, 0.51)
    box("li1.pin", 0.505, 0.65, 0.56, 3.43)
    cell.add(gdstk.Label("i", (0.53, 2.04), layer=layers["li1.pin"][0],
                         texttype=layers["li1.pin"][1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return width


def test_flexcell_like_cell_misses_the_template(tmp_path, rules, cells):
    path = tmp_path / "co12t_inv_1.gds"
    width = flexcell_like(path, rules, "co12t_inv_1")
    findings = template_findings(path, cells["co12t_inv_1"], rules, width)
    assert [tag for tag, _ in findings] == ["rails", "marker", "taps", "labels", "pins"]
    assert "li1 strips" in findings[0][1]
    assert "not A, Y, VPWR, VGND" in findings[3][1]
    assert findings[4][1] == "Pin i covers no site centre."


def test_wrong_top_cell(tmp_path, rules, cells):
    path = tmp_path / "inv_x1.gds"
    width = flexcell_like(path, rules, "inv_x1")
    with pytest.raises(RouteError, match="top cell is not co12t_inv_1"):
        template_findings(path, cells["co12t_inv_1"], rules, width)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table_rows(text, heading):
    section = text.split(heading, 1)[1].split("\n4. ", 1)[0]
    rows = []
    for line in section.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
        elif line.startswith("       ") and rows:
            rows[-1][-1] += " " + line.strip()
    return rows


RUN = Run("2026-01-01", "commit 0123abc", "python -m cotune.routes",
          {"PDKMaster": "0.12.1", "c4m-flexcell": "0.4.7", "c4m-pdk-sky130": "0.2.7"},
          "1.6c", ("antenna rules are not run",))

NO_ROOM = "ValueError: Not enough height for fitting one row"


def sample_attempts():
    built = Attempt("co12t_inv_1", "inv(drive=1)", Built("builds", "inv_x1", 1.38, "x"),
                    ours=3, kit=3, kit_cells=("sky130_fd_sc_hd__inv_1",),
                    findings=[("taps", "It carries its own well taps.")],
                    drc=Drc(magic=139, klayout=10))
    failed = Attempt("co12t_xor2_1", "xor()", Built(NO_ROOM), ours=8, kit=7,
                     kit_cells=("sky130_fd_sc_hd__xor2_1",),
                     raised=Built("builds", "xor2_x0", 3.68, "y"),
                     raised_findings=[("rails", "r"), ("taps", "t")])
    undrawn = Attempt("co12t_xor3_1", "xor(inputs=3)",
                      Built("NotImplementedError: xor with number of inputs not 2"),
                      ours=None, kit=19, kit_cells=("sky130_fd_sc_hd__xor3_1",))
    clean = Attempt("co12t_fill_1", "fill()", Built("builds", "fill", 0.46, "z"),
                    ours=None, kit=1, kit_cells=("sky130_fd_sc_hd__fill_1",),
                    drc=Drc(magic=0, klayout=0))
    unread = Attempt("co12t_tap_1", "fill(well_tie=True)", Built("builds", "tie", 0.46, "w"),
                     ours=1, kit=1, kit_cells=("sky130_fd_sc_hd__tapvpwrvgnd_1",),
                     drc=Drc(error="signoff not found"))
    return [built, failed, undrawn, clean, unread]


def test_table(rules):
    text = render(sample_attempts(), RUN, canvas_settings(rules))
    rows = table_rows(text, "3. Routes")
    assert rows[0][:6] == ["Cell", "Route", "c4m-flexcell outcome", "DRC of the build",
                           "Sites, gdstk", "Sites, kit"]
    built, failed, undrawn, clean, unread = rows[1:]
    assert built[:6] == ["co12t_inv_1", "gdstk", "builds (inv_x1)",
                         "Magic 139, KLayout 10", "3", "3"]
    assert built[6] == "It carries its own well taps. Its DRC is not clean."
    assert failed[:6] == ["co12t_xor2_1", "gdstk", NO_ROOM, "not built", "8", "7"]
    assert "raised to 0.50 um it builds (xor2_x0)" in failed[6]
    assert failed[6].endswith("(rails, taps).")
    assert undrawn[:6] == ["co12t_xor3_1", "gdstk",
                           "NotImplementedError: xor with number of inputs not 2",
                           "not built", "not drawn yet", "19"]
    assert clean[:2] == ["co12t_fill_1", "flexcell"]
    assert unread[1:4] == ["gdstk", "builds (tie)", "tool: signoff not found"]


def test_header(rules):
    text = render(sample_attempts(), RUN, canvas_settings(rules))
    lines = text.splitlines()
    assert lines[2].startswith("   routes.rst : ")
    assert ":Generated: by ``make routes`` (cotune.routes), do not edit" in lines
    assert ":Run: 2026-01-01, sources at commit 0123abc, ``python -m cotune.routes``" in lines
    assert ":Packages: PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-sky130 0.2.7" in lines
    assert ("In this run 3 of 5 cells build on the row canvas, and co12t_fill_1 takes "
            "the c4m-flexcell route.") in " ".join(lines)


@pytest.fixture
def unbuilt(monkeypatch):
    """main() with no cell built, so neither PDKMaster nor signoff is run."""
    monkeypatch.setattr(routes, "versions", lambda: dict(RUN.versions))
    monkeypatch.setattr(routes, "build", lambda names, rules: (
        {name: Built(routes.NO_CALL) for name in names}, {}))


def test_run_line_names_the_sources(unbuilt, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(routes.spice, "sources", lambda: "commit feedbee")
    output = tmp_path / "routes.rst"
    assert routes.main(["--output", str(output)]) == 0
    run = [line for line in output.read_text().splitlines() if line.startswith(":Run:")]
    assert run == [f":Run: {datetime.date.today().isoformat()}, sources at commit feedbee, "
                   f"``python -m cotune.routes --output {output}``"]


def test_sources_without_git_fail(unbuilt, monkeypatch, tmp_path, capsys):
    def missing():
        raise SpiceError("git is not installed")
    monkeypatch.setattr(routes.spice, "sources", missing)
    output = tmp_path / "routes.rst"
    assert routes.main(["--output", str(output)]) == 1
    assert capsys.readouterr().err == "routes: git is not installed\n"
    assert not output.exists()


def test_committed_document_is_generated():
    text = (ROOT / "doc" / "routes.rst").read_text()
    assert "``make routes`` (cotune.routes)" in text
    assert re.search(r"^:Run: \d{4}-\d\d-\d\d, sources at commit [0-9a-f]{7,}, ``", text, re.M)
    assert ":Packages: PDKMaster" in text
    rows = table_rows(text, "3. Routes")
    assert [row[0] for row in rows[1:]] == list(load_cells())
