# ------------------------------------------------------------------------------
# routes.py : c4m-flexcell attempt of every cell and its route
# ------------------------------------------------------------------------------

# A cell takes its c4m-flexcell build only when that build meets the row
# template and has no DRC error. Every other cell is drawn by cotune.layout.

import argparse
import contextlib
import datetime
import hashlib
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from importlib import metadata
from pathlib import Path

import gdstk

from cotune import ROOT, shown
from cotune import layout, pending, spice
from cotune.kit import kit_path, read_text
from cotune.pending import PendingError
from cotune.rules import RuleError, load_cells, load_rules
from cotune.spice import SpiceError

RUNS     = ROOT / "build" / "routes"
GDS      = RUNS / "gds"
RAISED   = RUNS / "raised"
WORK     = RUNS / "work"
LOG      = RUNS / "signoff.log"
DOCUMENT = ROOT / "doc" / "routes.rst"
SIGNOFF  = "signoff"

# The sign-off configuration must not be called routes: the pending row
# routes:flexcell would then be read as a check of this configuration.
CONFIG_NAME = "flexcell"
CONFIG      = RUNS / f"{CONFIG_NAME}.toml"
REPORT      = ROOT / "build" / "signoff" / CONFIG_NAME / "report.json"

PACKAGES = ("PDKMaster", "c4m-flexcell", "c4m-pdk-sky130")
MODEL_PREFIX = "sky130_fd_pr__"

# kit library and its site unithd
KIT_LEF = Path("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
KIT_SITE_WIDTH = 0.46

# Both minimum widths are raised to this value for a second try of the cells
# that fail on the row canvas, to show what the canvas lacks.
RAISED_WIDTH = 0.50

NO_ROOM = "Not enough height for fitting one row"
TOLERANCE = 1e-6
WRAP      = 78
STRIP     = 0.0005


class RouteError(Exception):
    pass


# ------------------------------------------------------------------------------
# Factory calls
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Call:
    method: str
    arguments: dict
    nets: tuple

    def __str__(self):
        words = ", ".join(f"{key}={value}" for key, value in self.arguments.items())
        return f"{self.method}({words})"


CALLS = {
    "co12t_inv_1":   Call("inv", {"drive": 1}, ("i", "nq")),
    "co12t_inv_4":   Call("inv", {"drive": 4}, ("i", "nq")),
    "co12t_buf_2":   Call("buf", {"drive": 2}, ("i", "q")),
    "co12t_conb_1":  Call("zeroone", {}, ("one", "zero")),
    "co12t_tap_1":   Call("fill", {"well_tie": True}, ()),
    "co12t_fill_1":  Call("fill", {}, ()),
    "co12t_xor2_1":  Call("xor", {}, ("i0", "i1", "q")),
    "co12t_xor2_2":  Call("xor", {"drive": 2}, ("i0", "i1", "q")),
    "co12t_xnor2_1": Call("xor", {"inverted": True}, ("i0", "i1", "nq")),
    "co12t_xor3_1":  Call("xor", {"inputs": 3}, ("i0", "i1", "i2", "q")),
}

NO_CALL = "no such cell in c4m-flexcell"
WRONG = "wrong cell: "


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

def model_name(model):
    if not model.startswith(MODEL_PREFIX):
        raise RouteError(f"device model {model} is not a {MODEL_PREFIX} model")
    return model[len(MODEL_PREFIX):]


def canvas_settings(rules):
    """StdCellCanvas arguments with the rule-table key each comes from."""
    row, rails, wells, devices = (rules[key] for key in ("row", "rails", "wells", "devices"))
    return [
        ("cell_height",            row["height"],                    "row.height"),
        ("cell_horplacement_grid", row["site_width"],                "row.site_width"),
        ("m1_vssrail_width",       rails["metal_width"],             "rails.metal_width"),
        ("m1_vddrail_width",       rails["metal_width"],             "rails.metal_width"),
        ("well_edge_height",       wells["nwell_bottom"],            "wells.nwell_bottom"),
        ("nmos",                   model_name(devices["pull_down"]), "devices.pull_down"),
        ("nmos_min_w",             devices["min_width_pull_down"],   "devices.min_width_pull_down"),
        ("pmos",                   model_name(devices["pull_up"]),   "devices.pull_up"),
        ("pmos_min_w",             devices["min_width_pull_up"],     "devices.min_width_pull_up"),
        ("l",                      devices["min_length"],            "devices.min_length"),
        ("inside",                 "areaid.standardc",               "layers"),
    ]


# The PDKMaster packages are imported inside the build functions only, so the
# rest of the module and its tests run without the optional routes group.

def make_factory(rules, name, raised=False):
    from c4m.flexcell import factory as flexcell
    from c4m.pdk.sky130 import pdkmaster as sky130
    from pdkmaster.design import library

    tech = sky130.tech
    primitives = tech.primitives
    arguments = {key: value for key, value, _ in canvas_settings(rules)}

    # models
    for key in ("nmos", "pmos"):
        try:
            arguments[key] = primitives[arguments[key]]
        except KeyError:
            raise RouteError(f"c4m-pdk-sky130 has no device {arguments[key]}") from None
    if raised:
        arguments["nmos_min_w"] = arguments["pmos_min_w"] = RAISED_WIDTH

    # marker layer, found by its GDS number
    number = tuple(rules["layers"][arguments["inside"]])
    marker = [prim for prim, gds in sky130.gds_layers.items() if tuple(gds) == number]
    if len(marker) != 1:
        raise RouteError(f"c4m-pdk-sky130 has no single layer on GDS {number}")
    arguments["inside"] = primitives[marker[0]]

    canvas = flexcell.StdCellCanvas(tech=tech, **arguments)
    cells = library.RoutingGaugeLibrary(name=name, tech=tech,
                                        routinggauge=canvas.routinggauge)
    return flexcell.StdCellFactory(lib=cells, cktfab=sky130.cktfab,
                                   layoutfab=sky130.layoutfab, canvas=canvas)


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def error_text(error):
    lines = str(error).strip().splitlines()
    return f"{type(error).__name__}: {lines[0]}" if lines else type(error).__name__


def mismatch(call, cell):
    nets = tuple(sorted(net.name for net in cell.circuit.nets
                        if net.external and net.name not in ("vdd", "vss")))
    if nets != tuple(sorted(call.nets)):
        return f"{WRONG}{cell.name} has pins {', '.join(nets)}"
    wanted = call.arguments.get("drive")
    drive = getattr(cell, "drive", None)
    if wanted is not None and drive is not None and drive != wanted:
        return f"{WRONG}{cell.name} has drive {drive}, not {wanted}"
    return ""


def try_call(factory, call):
    """The built flexcell cell and 'builds', or None and the reason."""
    if call is None:
        return None, NO_CALL
    try:
        cell = getattr(factory, call.method)(**call.arguments)
        cell.layout
    except Exception as error:
        return None, error_text(error)
    wrong = mismatch(call, cell)
    return (None, wrong) if wrong else (cell, "builds")


def write_gds(cell, name, path):
    from c4m.pdk.sky130 import pdkmaster as sky130
    from pdkmaster.io.klayout import export2db

    exported = export2db(cell, gds_layers=sky130.gds_layers, add_pin_label=True)
    tops = list(exported.top_cells())
    if len(tops) != 1:
        raise RouteError(f"{cell.name}: export holds {len(tops)} top cells")
    tops[0].name = name
    path.parent.mkdir(parents=True, exist_ok=True)
    exported.write(str(path))


@dataclass
class Built:
    outcome: str
    flexcell: str = ""
    width: float = None
    gds: Path = None

    @property
    def builds(self):
        return self.gds is not None


def build_on(factory, names, folder):
    from pdkmaster.io.klayout import merge

    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.gds"):
        old.unlink()
    results, built = {}, {}
    for name in names:
        cell, outcome = try_call(factory, CALLS.get(name))
        results[name] = Built(outcome)
        if cell is not None:
            built[name] = cell

    # same merge as the GDS task of PDKMaster's own flow
    merge(factory.lib)
    for name, cell in built.items():
        path = folder / f"{name}.gds"
        write_gds(cell, name, path)
        results[name] = Built("builds", cell.name, cell.width, path)
    return results


def build(names, rules):
    WORK.mkdir(parents=True, exist_ok=True)
    with contextlib.chdir(WORK):
        row = build_on(make_factory(rules, "co12t_routes"), names, GDS)
        retry = [name for name in names if not row[name].builds and name in CALLS]
        raised = build_on(make_factory(rules, "co12t_routes_raised", raised=True),
                          retry, RAISED)
    return row, raised


# ------------------------------------------------------------------------------
# Row template
# ------------------------------------------------------------------------------

def layer_polygons(cell, rules, name):
    number, datatype = rules["layers"][name]
    return [polygon for polygon in cell.polygons
            if polygon.layer == number and polygon.datatype == datatype]


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def covers(polygons, box):
    target = gdstk.rectangle(box[:2], box[2:])
    return area(gdstk.boolean(target, polygons, "not")) < TOLERANCE


def template_findings(path, cell, rules, width):
    """Tag and sentence for each way a built GDS misses the co12t row template."""
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1 or tops[0].name != cell.name:
        raise RouteError(f"{shown(path)}: top cell is not {cell.name}")
    top = tops[0]
    if top.references:
        top = top.flatten()
    findings = []
    height = rules["row"]["height"]
    site = rules["row"]["site_width"]
    half = rules["rails"]["metal_width"] / 2

    # rails
    metal = layer_polygons(top, rules, "met1.drawing")
    local = layer_polygons(top, rules, "li1.drawing")
    if not all(covers(metal, (0, y - half, width, y + half)) for y in (0, height)):
        if (covers(local, (0, 0, width, 2 * half))
                and covers(local, (0, height - 2 * half, width, height))):
            findings.append(("rails", "Its rails are li1 strips inside the cell edge, "
                                      "not met1 rails centred on the edge."))
        else:
            findings.append(("rails", "It has no met1 rails centred on the cell edge."))

    # marker
    if not covers(layer_polygons(top, rules, "areaid.standardc"), (0, 0, width, height)):
        findings.append(("marker", "areaid.standardc does not cover the whole cell."))

    # taps
    diffusion = (layer_polygons(top, rules, "diff.drawing")
                 + layer_polygons(top, rules, "tap.drawing"))
    nwell = layer_polygons(top, rules, "nwell.drawing")
    substrate = gdstk.boolean(
        gdstk.boolean(diffusion, layer_polygons(top, rules, "psdm.drawing"), "and"),
        nwell, "not")
    well = gdstk.boolean(
        gdstk.boolean(diffusion, layer_polygons(top, rules, "nsdm.drawing"), "and"),
        nwell, "and")
    if cell.name != rules["taps"]["cell"] and area(substrate) + area(well) > TOLERANCE:
        findings.append(("taps", "It carries its own well taps."))

    # pin names
    wanted = [port for port in cell.ports if port not in ("VPB", "VNB")]
    labels = sorted({label.text for label in top.labels})
    if not set(wanted) <= set(labels):
        findings.append(("labels", f"Its labels are {', '.join(labels) or 'none'}, "
                                   f"not {', '.join(wanted)}."))

    # pins at site centres
    centres = [(index + 0.5) * site for index in range(round(width / site))]
    for pin in layer_polygons(top, rules, "li1.pin"):
        (x0, y0), (x1, y1) = pin.bounding_box()
        if x1 - x0 > width - TOLERANCE:
            continue
        lines = [gdstk.rectangle((centre - STRIP, y0), (centre + STRIP, y1))
                 for centre in centres]
        if area(gdstk.boolean(lines, [pin], "and")) < TOLERANCE * STRIP:
            inside = [label.text for label in top.labels if pin.contain(label.origin)]
            which = f"Pin {inside[0]}" if inside else f"The pin at x = {x0:.3f} um"
            findings.append(("pins", f"{which} covers no site centre."))
    return findings


# ------------------------------------------------------------------------------
# Sign-off DRC
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Drc:
    magic: int = None
    klayout: int = None
    error: str = ""

    @property
    def clean(self):
        return not self.error and self.magic == 0 and self.klayout == 0

    def __str__(self):
        if self.error:
            return f"tool: {self.error}"
        return f"Magic {self.magic}, KLayout {self.klayout}"


ITEM_COUNT = re.compile(r"^(Magic|KLayout): (\d+) of '")
PASS_TEXT = "no violation"


def write_config(cells, path=None):
    path = path or CONFIG
    names = ", ".join(f'"{name}"' for name in cells)

    # Judge the cells alone (row = false), because signoff places a row cell
    # between taps only from its LEF, and c4m-flexcell writes none.
    text = (
        "# flexcell.toml : DRC of the c4m-flexcell builds, written by cotune.routes\n"
        "\n"
        'kind = "cells"\n'
        'kit  = "sky130"\n'
        "\n"
        "[library]\n"
        f"cells  = [{names}]\n"
        f'layout = "{shown(GDS)}/{{cell}}.gds"\n'
        "row    = false\n"
    )
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def read_report(path):
    try:
        report = pending.read_report(path)
    except PendingError as error:
        raise RouteError(str(error)) from None
    checks = report["checks"]
    if "drc" not in checks:
        raise RouteError(f"{shown(path)}: no drc check in the report")
    items = checks["drc"].get("items")
    if not isinstance(items, list):
        raise RouteError(f"{shown(path)}: the drc check has no items")
    return report


def cell_drc(items, cell, where):
    mine = [item for item in items
            if item.get("name") == cell or str(item.get("name", "")).startswith(cell + "/")]
    if not mine:
        raise RouteError(f"{where}: no drc item for {cell}")
    errors = [item.get("text", "") for item in mine if item.get("status") == "error"]
    if errors:
        return Drc(error=errors[0])
    counts = {"Magic": 0, "KLayout": 0}
    passed = False
    for item in mine:
        status, text = item.get("status"), item.get("text", "")
        if status == "pass":
            if text != PASS_TEXT:
                raise RouteError(f"{where}: {item.get('name')}: passing item reads '{text}'")
            passed = True
        elif status == "fail":
            match = ITEM_COUNT.match(text)
            if not match:
                raise RouteError(f"{where}: {item.get('name')}: no count in '{text}'")
            counts[match.group(1)] += int(match.group(2))
        else:
            raise RouteError(f"{where}: {item.get('name')}: status {status}")
    if passed and any(counts.values()):
        raise RouteError(f"{where}: {cell} both passes and fails")
    return Drc(magic=counts["Magic"], klayout=counts["KLayout"])


def read_drc(path, cells, layouts=None):
    """DRC counts of each cell, the signoff version and the check's notes."""
    report = read_report(path)
    where = shown(path)
    inputs = report.get("inputs", {})
    for layout_path in (layouts or {}).values():
        digest = hashlib.sha256(Path(layout_path).read_bytes()).hexdigest()
        if inputs.get(shown(layout_path)) != digest:
            raise RouteError(f"{where}: not a report of the current {shown(layout_path)}")
    check = report["checks"]["drc"]
    counts = {cell: cell_drc(check["items"], cell, where) for cell in cells}
    return counts, report.get("version", ""), tuple(check.get("notes", ()))


def run_signoff(cells, command):
    layouts = {name: GDS / f"{name}.gds" for name in cells}
    write_config(cells)
    REPORT.unlink(missing_ok=True)
    try:
        with open(LOG, "w") as log:
            subprocess.run([command, "run", shown(CONFIG), "--only", "drc"],
                           cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=False)
    except FileNotFoundError:
        return {name: Drc(error=f"{command} not found") for name in cells}, "", ()
    try:
        return read_drc(REPORT, cells, layouts)
    except RouteError as error:
        failure = f"{error} (log in {shown(LOG)})"
        return {name: Drc(error=failure) for name in cells}, "", ()


# ------------------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------------------

MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$")
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")


def lef_widths(path):
    """Width in um of every macro of a LEF file."""
    widths = {}
    current = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if match := MACRO.match(line):
            current = match.group(1)
            continue
        if current and re.match(rf"^\s*END\s+{re.escape(current)}\s*$", line):
            if current not in widths:
                raise RuleError(f"{path}: macro {current} has no SIZE")
            current = None
            continue
        if current and line.strip().startswith("SIZE"):
            match = SIZE.match(line)
            try:
                widths[current] = float(match.group(1) if match else "")
            except ValueError:
                raise RuleError(f"{path}:{number}: garbled SIZE line") from None
    if current:
        raise RuleError(f"{path}: macro {current} has no END")
    if not widths:
        raise RuleError(f"{path}: no macro")
    return widths


def kit_sites(names, path=None):
    path = path or kit_path() / KIT_LEF
    widths = lef_widths(path)
    total = 0
    for name in names:
        if name not in widths:
            raise RuleError(f"{path}: no macro {name}")
        sites = widths[name] / KIT_SITE_WIDTH
        if abs(sites - round(sites)) > TOLERANCE:
            raise RuleError(f"{path}: {name} is {widths[name]} um wide, "
                            f"not a whole number of sites")
        total += round(sites)
    return total


def own_sites(name, rules):
    if name not in layout.GENERATORS:
        return None
    return layout.draw(name, rules).sites


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

@dataclass
class Attempt:
    cell: str
    call: str
    built: Built
    ours: int = None
    kit: int = 0
    kit_cells: tuple = ()
    findings: list = field(default_factory=list)
    drc: Drc = None
    raised: Built = None
    raised_findings: list = field(default_factory=list)

    @property
    def builds(self):
        return self.built.builds

    @property
    def route(self):
        if self.builds and not self.findings and self.drc is not None and self.drc.clean:
            return "flexcell"
        return "gdstk"

    @property
    def outcome(self):
        return f"builds ({self.built.flexcell})" if self.builds else self.built.outcome

    @property
    def reason(self):
        outcome = self.built.outcome
        if self.builds:
            sentences = [sentence for _, sentence in self.findings]
            if self.drc is None or not self.drc.clean:
                sentences.append("Its DRC is not clean.")
            return " ".join(sentences) or "It builds, meets the row template and is DRC clean."
        if outcome == NO_CALL:
            return "c4m-flexcell has no generator for this function."
        if outcome.startswith("NotImplementedError"):
            return "c4m-flexcell does not implement this cell."
        if outcome.startswith(WRONG):
            return f"The factory returns the wrong cell ({outcome[len(WRONG):]})."
        if NO_ROOM not in outcome:
            return "It does not build."
        text = ("The devices do not fit the row height at the minimum widths of the "
                "rule table.")
        raised = self.raised
        if raised is None:
            return text
        text += f" With both minimum widths raised to {RAISED_WIDTH:.2f} um"
        if raised.builds and self.raised_findings:
            tags = ", ".join(dict.fromkeys(tag for tag, _ in self.raised_findings))
            return (f"{text} it builds ({raised.flexcell}) but misses the row template "
                    f"too ({tags}).")
        if raised.builds:
            return f"{text} it builds ({raised.flexcell})."
        if raised.outcome.startswith(WRONG):
            detail = raised.outcome[len(WRONG):]
            return f"{text} the factory returns the wrong cell ({detail})."
        return f"{text} it still fails ({raised.outcome})."


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1",
             f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, value in enumerate(row):
            text = textwrap.wrap(value, WRAP - 7, break_long_words=False,
                                 break_on_hyphens=False)
            lines.append(f"   {'* -' if index == 0 else '  -'} {text[0]}")
            lines.extend(f"       {piece}" for piece in text[1:])
    return lines


def paragraph(text):
    return textwrap.wrap(text, WRAP, break_long_words=False, break_on_hyphens=False)


def title(text, mark, over=False):
    rule = mark * len(text)
    return ([rule] if over else []) + [text, rule]


@dataclass
class Run:
    date: str
    sources: str
    command: str
    versions: dict
    signoff: str = ""
    notes: tuple = ()


def summary(attempts):
    built = sum(attempt.builds for attempt in attempts)
    taken = [attempt.cell for attempt in attempts if attempt.route == "flexcell"]
    text = f"In this run {built} of {len(attempts)} cells build on the row canvas"
    if not taken:
        return (f"{text}, and none of them meets the row template, so every cell "
                "takes the gdstk route.")
    verb = "takes" if len(taken) == 1 else "take"
    return f"{text}, and {', '.join(taken)} {verb} the c4m-flexcell route."


def render(attempts, run, settings):
    if run.notes:
        notes = ("The DRC leaves out what ``signoff`` notes: "
                 + " and ".join(note.rstrip(".") for note in run.notes) + ".")
    else:
        notes = ""
    lines = [
        "..",
        "   ---------------------------------------------------------------------------",
        "   routes.rst : layout route of every cell of the library",
        "   ---------------------------------------------------------------------------",
        "",
        *title("Layout routes", "=", over=True),
        "",
        ":Generated: by ``make routes`` (cotune.routes), do not edit",
        f":Run: {run.date}, sources at {run.sources}, ``{run.command}``",
        ":Packages: " + ", ".join(f"{name} {version}"
                                  for name, version in run.versions.items()),
        f":Sign-off: signoff {run.signoff}" if run.signoff else ":Sign-off: not run",
        "",
        *title("1. Design", "="),
        "",
        *paragraph(
        "Every cell of the library is first built through PDKMaster with "
        "c4m-flexcell and c4m-pdk-sky130 on a canvas set to the co12t row. A cell "
        "takes that route only when it builds there, meets the row template and "
        "has no error in the DRC of ``signoff``. Every other cell takes the gdstk "
        "route and is drawn by the project's generator (cotune.layout). The row "
        "template asks for met1 rails centred on the cell edges, separate tap "
        "cells, areaid.standardc over the whole cell, the port names of the cell "
        "table and li1 pins that cover a site centre. " + summary(attempts)),
        "",
        *title("2. Canvas", "="),
        "",
        *paragraph("The canvas is given the following arguments, each read from "
                   "the rule table of the row."),
        "",
        *list_table(["Argument", "Value", "Rule table key"],
                    [[f"``{key}``", escape(str(value)), f"``{source}``"]
                     for key, value, source in settings], [30, 35, 35]),
        "",
        *paragraph("Each cell is asked of the factory with the call in the "
                   "following table."),
        "",
        *list_table(["Cell", "Factory call", "Nearest kit cells"],
                    [[attempt.cell, f"``{attempt.call}``" if attempt.call else "none",
                      ", ".join(attempt.kit_cells)] for attempt in attempts],
                    [25, 35, 40]),
        "",
        *title("3. Routes", "="),
        "",
        *paragraph(
        "The route of each cell, the outcome of its c4m-flexcell build, the DRC "
        "errors of that build and the widths in sites are given in the following "
        "table. The gdstk width is that of the project's generator and the kit "
        "width that of the nearest sky130_fd_sc_hd cells, added up where there "
        "are two."),
        "",
        *list_table(["Cell", "Route", "c4m-flexcell outcome", "DRC of the build",
                     "Sites, gdstk", "Sites, kit", "Reason"],
                    [[attempt.cell, attempt.route, escape(attempt.outcome),
                      escape(str(attempt.drc)) if attempt.drc else "not built",
                      str(attempt.ours) if attempt.ours is not None else "not drawn yet",
                      str(attempt.kit), escape(attempt.reason)]
                     for attempt in attempts], [12, 7, 16, 13, 7, 6, 39]),
        "",
        *title("4. Notes", "="),
        "",
        *paragraph(
        "The DRC column gives the errors found by Magic's full rules and by the "
        "kit's KLayout deck apart, each added up over the rules. Each build is "
        "judged alone (``row = false``), because ``signoff`` places a row cell "
        "between taps only from its LEF and c4m-flexcell writes none. Rules that only a row can meet, such as the "
        "width of a one-site well, count as errors here. " + notes),
        "",
        *paragraph(
        "The builds are written to build/routes/gds/CELL.gds, the builds with "
        "raised widths to build/routes/raised/CELL.gds and the sign-off report "
        "to build/signoff/flexcell/report.json."),
        "",
    ]
    return "\n".join(line.rstrip() for line in lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def versions():
    found = {}
    for name in PACKAGES:
        try:
            found[name] = metadata.version(name)
        except metadata.PackageNotFoundError:
            raise RouteError(f"{name} is not installed, see the routes group "
                             "of pyproject.toml") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Try every cell through c4m-flexcell.")
    parser.add_argument("--signoff", default=SIGNOFF)
    parser.add_argument("--output", default=str(DOCUMENT))
    arguments = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    try:
        rules = load_rules()
        cells = load_cells()
        run = Run(datetime.date.today().isoformat(), spice.sources(),
                  " ".join(["python -m cotune.routes", *words]), versions())
        row, raised = build(list(cells), rules)

        # widths and template
        attempts = []
        for name, cell in cells.items():
            attempt = Attempt(name, str(CALLS[name]) if name in CALLS else "", row[name],
                              ours=own_sites(name, rules), kit=kit_sites(cell.kit),
                              kit_cells=cell.kit, raised=raised.get(name))
            if attempt.builds:
                attempt.findings = template_findings(row[name].gds, cell, rules,
                                                     row[name].width)
            if attempt.raised and attempt.raised.builds:
                attempt.raised_findings = template_findings(
                    attempt.raised.gds, cell, rules, attempt.raised.width)
            attempts.append(attempt)

        # sign-off DRC
        built = [attempt.cell for attempt in attempts if attempt.builds]
        if built:
            drc, run.signoff, run.notes = run_signoff(built, arguments.signoff)
            for attempt in attempts:
                if attempt.builds:
                    attempt.drc = drc[attempt.cell]

        output = Path(arguments.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(render(attempts, run, canvas_settings(rules)))
    except (RouteError, RuleError, SpiceError) as error:
        print(f"routes: {error}", file=sys.stderr)
        return 1

    for attempt in attempts:
        drc = str(attempt.drc) if attempt.drc else "not built"
        print(f"routes: {attempt.cell:15} {attempt.route:8} {attempt.outcome}, {drc}")
    print(f"routes: wrote {shown(output)}")
    unread = [attempt.cell for attempt in attempts if attempt.drc and attempt.drc.error]
    if unread:
        print(f"routes: no DRC count for {', '.join(unread)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
