# ------------------------------------------------------------------------------
# sizingdoc.py : sizing document and plots
# ------------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from cotune import ROOT, compare, leakage, shown
from cotune.compare import CompareError
from cotune.leakage import LeakageError
from cotune.rules import RuleError, load_cells, load_rules
from cotune.sizing import CELLS_DIR, LOOPED, RECORDS, SizingError, chosen_row, number, \
    read_records

OUTPUT = ROOT / "doc" / "sizing.rst"
PLOTS  = ROOT / "build" / "doc"
TABLES = compare.TABLES
ARCS   = compare.ARCS
CORNERS = ("tt", "ss")


@dataclass
class Figures:
    name: str
    delay: dict
    energy: dict
    leakage: dict
    area: float
    sites: int = None


# ------------------------------------------------------------------------------
# Figures of both sides
# ------------------------------------------------------------------------------

def row_figures(row, rules, where):
    """Figures of one measured row of a sizing.csv."""
    if row["status"] != "measured":
        raise SizingError(f"{where}: {row['candidate']} is {row['status']}, not measured")
    here = f"{where}: {row['candidate']}"
    sites = number(row, "width_sites", here)
    if sites != int(sites) or sites < 1:
        raise SizingError(f"{here}: width_sites = {row['width_sites']} is not a whole count")
    row_size = rules["row"]
    return Figures(row["candidate"],
                   {corner: number(row, f"delay_{corner}_s", here) for corner in CORNERS},
                   {corner: number(row, f"energy_{corner}_J", here) for corner in CORNERS},
                   {corner: number(row, f"leakage_worst_{corner}_W", here)
                    for corner in CORNERS},
                   int(sites) * row_size["site_width"] * row_size["height"], int(sites))


def kit_figures(cell, tables=TABLES, arcs_folder=ARCS):
    """Figures of the sky130_fd_sc_hd cells that a co12t cell is compared with."""
    names = list(cell.kit)
    try:
        found = {name: leakage.read_table(Path(tables) / f"{name}.csv")
                 for name in [cell.name, *names]}
    except LeakageError as error:
        raise SizingError(str(error)) from None
    results = compare.arc_results([cell.name, *names], arcs_folder)
    delay, energy, worst = {}, {}, {}
    for corner in CORNERS:
        states = compare.kit_states(cell, names, found, corner)
        worst[corner] = compare.side(states).worst[1]
        measured = compare.figures(cell, results, corner)
        delay[corner] = max(kit.delay for _, _, _, _, kit in measured.delays)
        energy[corner] = measured.energy[1]
    area = sum(compare.kit_footprint(name).area for name in names)
    return Figures(" + ".join(names), delay, energy, worst, area)


# ------------------------------------------------------------------------------
# Points of a run
# ------------------------------------------------------------------------------

@dataclass
class Summary:
    cell: str
    records: object
    points: dict                # {role: Figures}
    fallback: bool
    counts: dict
    sizes: dict                 # {role: {size name: text}}


def summary(cell, records, rules, where):
    rows = records.rows
    defaults = [row for row in rows if row["default"] == "yes"]
    if len(defaults) != 1:
        raise SizingError(f"{where}: {len(defaults)} rows are marked default, one expected")
    chosen = chosen_row(records, where)
    front = [row for row in rows if row["pareto"] == "yes" and row["status"] == "measured"]
    if not front:
        raise SizingError(f"{where}: no measured Pareto point")
    measured = {row["candidate"]: row_figures(row, rules, where) for row in front}
    least = min(front, key=lambda row: measured[row["candidate"]].leakage["tt"])
    fastest = min(front, key=lambda row: measured[row["candidate"]].delay["tt"])
    picked = {"default": defaults[0], "chosen": chosen,
              "least leakage": least, "fastest": fastest}
    counts = {status: sum(row["status"] == status for row in rows)
              for status in ("measured", "failed", "refused", "skipped")}
    counts["tried"] = sum(row["status"] != "skipped" and row["default"] != "yes"
                          for row in rows)
    return Summary(cell, records,
                   {role: row_figures(row, rules, where) for role, row in picked.items()},
                   chosen["default"] == "yes", counts,
                   {role: {name: row[name] for name in records.names}
                    for role, row in picked.items()})


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def ratio(ours, theirs):
    return compare.shown_ratio(compare.ratio(ours, theirs))


def grid(header, rows):
    return [compare.grid(header, rows), ""]


def figure_rows(found, kit):
    rows = []
    for role, item in found.points.items():
        rows.append([role, item.name.rsplit("_", 1)[-1],
                     f"{item.leakage['tt'] * 1e12:.4g}", f"{item.leakage['ss'] * 1e12:.4g}",
                     f"{item.delay['tt'] * 1e12:.1f}", f"{item.delay['ss'] * 1e12:.1f}",
                     f"{item.energy['tt'] * 1e15:.2f}", str(item.sites)])
    rows.append(["kit", "", f"{kit.leakage['tt'] * 1e12:.4g}",
                 f"{kit.leakage['ss'] * 1e12:.4g}", f"{kit.delay['tt'] * 1e12:.1f}",
                 f"{kit.delay['ss'] * 1e12:.1f}", f"{kit.energy['tt'] * 1e15:.2f}", ""])
    return rows


def ratio_rows(found, kit):
    rows = []
    default = found.points["default"]
    for role, item in found.points.items():
        rows.append([role,
                     ratio(item.leakage["tt"], kit.leakage["tt"]),
                     ratio(item.leakage["ss"], kit.leakage["ss"]),
                     ratio(item.delay["tt"], kit.delay["tt"]),
                     ratio(item.delay["ss"], kit.delay["ss"]),
                     ratio(item.energy["tt"], kit.energy["tt"]),
                     ratio(item.area, kit.area),
                     ratio(item.leakage["tt"], default.leakage["tt"]),
                     ratio(item.delay["tt"], default.delay["tt"])])
    return rows


def size_rows(found):
    names = found.records.names
    return [[name] + [found.sizes[role][name] for role in found.points] for name in names]


def document(summaries, kits, meta):
    lines = ["Sizing of the XOR-type cells", "=" * 28, ""]
    lines += compare.wrapped(
        "The sizing loop (make sizing) trades the widths and lengths of co12t_xor2_1, "
        "co12t_xnor2_1 and co12t_cmp1_1 against delay, switching energy, worst-state "
        "leakage and width. Every candidate is drawn, extracted with signoff extract "
        "and measured at tt and ss by the evaluator. The loop starts from a seeded "
        "sample of the size ranges in sizes.toml and goes on in rounds that move one "
        "size name at a time around the Pareto points, the eligible ones first, until "
        "its count of candidates per cell is reached. The bounds are taken against the "
        "hand-sized default of default.toml, measured first in the same run. A point is "
        "eligible when its worst-arc delay is at most 1.2/1.02 times the default's and "
        "its worst-state leakage at most the default's divided by 1.02, at tt and at "
        "ss. The chosen point has the least worst-state leakage at tt among eligible "
        "Pareto points and passed signoff run --only drc,lvs before it was written into "
        "sizes.toml.") + [""]
    lines += compare.wrapped(
        f"Every figure below comes from the run at {meta['run']} (seed {meta['seed']}, "
        f"sample {meta['sample']}, count {meta['count']}, round {meta['round']}), "
        f"recorded in each cell's sizing.csv. The sky130_fd_sc_hd figures come from "
        f"the leakage and arc runs of the comparison, measured by the same benches "
        f"after signoff extract. This file is generated by cotune.sizingdoc.") + [""]

    for index, found in enumerate(summaries, start=1):
        kit = kits[found.cell]
        title = f"{index}. {found.cell}"
        lines += [title, "-" * len(title), ""]
        counts = found.counts
        text = (f"{counts['tried']} candidates were tried besides the default: "
                f"{counts['measured'] - 1} measured, {counts['failed']} failed and "
                f"{counts['refused']} refused by the candidate check. "
                f"{counts['skipped']} combinations were skipped because a device fell in a "
                f"model bin that stops at a library corner. The loop ended because "
                f"{found.records.meta.get('ended', 'of its count')}.")
        if found.fallback:
            text += (" No Pareto point met the delay and leakage bounds at tt and ss, so "
                     "the default is kept.")
        lines += compare.wrapped(text) + [""]
        lines += compare.wrapped(
            f"The following table gives the figures of the default, the chosen point, "
            f"and the Pareto points of least leakage and least delay at tt, beside "
            f"{kit.name}. Leakage is the worst state in pW, delay the worst arc in ps "
            f"(50 ps input transition, 5 fF), and energy the mean switching energy at tt "
            f"in fJ.") + [""]
        lines += grid(["Point", "Candidate", "Leakage tt", "Leakage ss", "Delay tt",
                       "Delay ss", "Energy tt", "Sites"], figure_rows(found, kit))
        lines += compare.wrapped(
            f"The following table gives the same points as ratios to {kit.name}, with "
            f"area for width, and their leakage and delay at tt as ratios to the "
            f"default.") + [""]
        lines += grid(["Point", "Leakage tt", "Leakage ss", "Delay tt", "Delay ss",
                       "Energy tt", "Area", "Leakage / default", "Delay / default"],
                      ratio_rows(found, kit))
        lines += compare.wrapped("The following table gives their sizes in um.") + [""]
        lines += grid(["Name", *found.points], size_rows(found))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(found, records, kit, rules, path):
    """Worst-state leakage against worst-arc delay at tt, Pareto set and kit marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    measured = [row_figures(row, rules, found.cell) for row in records.rows
                if row["status"] == "measured"]
    front = {row["candidate"] for row in records.rows if row["pareto"] == "yes"}
    figure, axes = pyplot.subplots(figsize=(6.4, 4.8))
    rest = [item for item in measured if item.name not in front]
    members = [item for item in measured if item.name in front]
    axes.scatter([item.delay["tt"] * 1e12 for item in rest],
                 [item.leakage["tt"] * 1e12 for item in rest], s=8, c="0.6",
                 label="candidate")
    axes.scatter([item.delay["tt"] * 1e12 for item in members],
                 [item.leakage["tt"] * 1e12 for item in members], s=14, c="tab:blue",
                 label="Pareto point")
    for role, marker, colour in (("default", "s", "tab:orange"), ("chosen", "*", "tab:red")):
        item = found.points[role]
        axes.scatter([item.delay["tt"] * 1e12], [item.leakage["tt"] * 1e12], s=90,
                     marker=marker, c=colour, label=role)
    axes.scatter([kit.delay["tt"] * 1e12], [kit.leakage["tt"] * 1e12], s=90, marker="D",
                 c="tab:green", label=kit.name.replace("sky130_fd_sc_hd__", "hd "))
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("worst-arc delay at tt (ps)")
    axes.set_ylabel("worst-state leakage at tt (pW)")
    axes.xaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_title(f"{found.cell}, {records.meta['run']}")
    axes.legend(fontsize="small")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.sizingdoc",
        description="Write doc/sizing.rst and the leakage-delay plots from sizing.csv.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--records", type=Path, default=CELLS_DIR)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--plots", type=Path, default=PLOTS)
    arguments = parser.parse_args(argv)
    try:
        rules = load_rules()
        table = load_cells()
        summaries, kits, runs = [], {}, set()
        for cell in arguments.cells:
            if cell not in LOOPED:
                raise SizingError(f"{cell} is not a looped cell")
            path = arguments.records / cell / RECORDS
            records = read_records(path)
            found = summary(cell, records, rules, shown(path))
            kits[cell] = kit_figures(table[cell])
            summaries.append(found)
            runs.add(records.meta["run"])
            written = plot(found, records, kits[cell], rules,
                           arguments.plots / f"sizing_{cell}.png")
            print(f"{cell}: plot in {shown(written)}")
        if len(runs) != 1:
            raise SizingError(f"the cells come from {len(runs)} runs "
                              f"({'; '.join(sorted(runs))}), one expected")
        meta = summaries[0].records.meta
        text = document(summaries, kits, meta)
    except (SizingError, CompareError, RuleError) as error:
        print(f"sizingdoc: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text + "\n")
    print(f"wrote {shown(arguments.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
