# ------------------------------------------------------------------------------
# kitcells.py : kit cells cut from sky130_fd_sc_hd
# ------------------------------------------------------------------------------

# The SPICE view is the kit's Magic extraction, which netgen uses for LVS. The CDL
# names its devices without the sky130_fd_pr__ prefix, so it is not used here.

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from cotune import ROOT, kit_name, shown
from cotune.kit import cards as spice_cards
from cotune.rules import RuleError, load_cells

LIBRARY     = "sky130_fd_sc_hd"
BUILD       = ROOT / "build" / "kit"

SUPPLIES    = ("VPWR", "VGND", "VPB", "VNB")
SUPPLY_USES = ("POWER", "GROUND")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class KitPorts:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple

    @property
    def supplies(self):
        return tuple(port for port in self.ports
                     if port not in self.inputs and port not in self.outputs)


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    lines: tuple
    models: tuple


# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

def library_file(view, kit=None):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root, kit or kit_name(), "libs.ref", LIBRARY, view, f"{LIBRARY}.{view}")


def kit_cells(path=None):
    """Kit cells of the central cells, once each, in cell table order."""
    try:
        cells = load_cells(path) if path else load_cells()
    except RuleError as error:
        raise KitError(str(error)) from None
    names = []
    for cell in cells.values():
        if cell.central:
            names += [name for name in cell.kit if name not in names]
    return tuple(names)


def read_text(path, form):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{shown(path)}: file not found")
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise KitError(f"{shown(path)}: not a readable {form} file") from None


# ------------------------------------------------------------------------------
# Functions
# ------------------------------------------------------------------------------

# The typical corner's Liberty gives each output pin its function. Every corner
# file holds the same functions.
LIBERTY_CORNER = "tt_025C_1v80"


def liberty_file(kit=None):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root, kit or kit_name(), "libs.ref", LIBRARY, "lib",
                f"{LIBRARY}__{LIBERTY_CORNER}.lib")


def braced(text, start, path):
    """Text from start up to the brace that closes the one just before it."""
    depth = 1
    for match in re.finditer(r"[{}]", text[start:]):
        depth += 1 if match.group() == "{" else -1
        if depth == 0:
            return text[start:start + match.start()]
    raise KitError(f"{shown(path)}: a group opened at character {start} is not closed")


def kit_functions(name, kit=None):
    """{output pin: Liberty function} of a kit cell."""
    path = liberty_file(kit)
    text = read_text(path, "Liberty")
    cell = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text, re.M)
    if not cell:
        raise KitError(f"{shown(path)}: no cell {name}")
    body = braced(text, cell.end(), path)
    functions = {}
    for pin in re.finditer(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body, re.M):
        group = braced(body, pin.end(), path)
        direction = re.search(r'^\s*direction\s*:\s*"?(\w+)"?\s*;', group, re.M)
        if not direction or direction.group(1) != "output":
            continue
        function = re.search(r'^\s*function\s*:\s*"([^"]*)"\s*;', group, re.M)
        if not function:
            raise KitError(f"{shown(path)}: {name} output {pin.group(1)} has no function")
        functions[pin.group(1)] = function.group(1)
    if not functions:
        raise KitError(f"{shown(path)}: {name} has no output pin")
    return functions


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{shown(path)}: file not found")
    try:
        return gdstk.read_gds(path)
    except (OSError, RuntimeError) as error:
        raise KitError(f"{shown(path)}: not a readable GDS file ({error})") from None


def cut_cell(library, name, source):
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise KitError(f"{shown(source)}: no cell {name}")
    top = cells[name]
    cut = gdstk.Library(name, unit=library.unit, precision=library.precision)
    cut.add(top, *top.dependencies(True))
    return cut


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def parse_subcircuit(lines):
    cards = spice_cards(lines)
    header = cards[0].split()
    ports = []
    for word in header[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    models = []
    for card in cards[1:]:
        words = [word for word in card.split() if "=" not in word]
        if len(words) > 1 and words[0][0].lower() == "x":
            models.append(words[-1])
    return Subcircuit(header[1], tuple(ports), tuple(lines), tuple(models))


def read_subcircuits(path):
    text = read_text(path, "SPICE")
    subcircuits = {}
    block = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if block:
                raise KitError(f"{shown(path)}:{number}: .subckt inside "
                               f"{block[0].split()[1]}")
            if len(words) < 2:
                raise KitError(f"{shown(path)}:{number}: .subckt without a name")
            block = [line]
        elif block:
            block.append(line)
            if keyword == ".ends":
                subcircuit = parse_subcircuit(block)
                subcircuits[subcircuit.name] = subcircuit
                block = None
    if block:
        raise KitError(f"{shown(path)}: .subckt {block[0].split()[1]} has no .ends")
    if not subcircuits:
        raise KitError(f"{shown(path)}: no .subckt, not a SPICE netlist")
    return subcircuits


def used_subcircuits(subcircuits, name, within=()):
    """The subcircuits that a cell instantiates, ahead of the cell itself."""
    order = []
    for model in subcircuits[name].models:
        if model in subcircuits and model != name and model not in within:
            order += [each for each in used_subcircuits(subcircuits, model,
                                                        within + (name,))
                      if each not in order]
    return order + [name]


def subcircuit_text(subcircuits, name, source):
    if name not in subcircuits:
        raise KitError(f"{shown(source)}: no .subckt {name}")
    lines = [f"* {name} from {source.name}", ""]
    for used in used_subcircuits(subcircuits, name):
        lines += list(subcircuits[used].lines) + [""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def macro_block(text, name, path):
    if not re.search(r"^\s*MACRO\s+\S+", text, re.M):
        raise KitError(f"{shown(path)}: no MACRO, not a LEF file")
    macro = re.escape(name)
    match = re.search(rf"^\s*MACRO\s+{macro}\s*$(.*?)^\s*END\s+{macro}\s*$",
                      text, re.M | re.S)
    if match:
        return match.group(1)
    if re.search(rf"^\s*MACRO\s+{macro}\s*$", text, re.M):
        raise KitError(f"{shown(path)}: MACRO {name} has no END")
    raise KitError(f"{shown(path)}: no MACRO {name}")


def lef_pins(text, name, path):
    pins = {}
    for pin, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$",
                                macro_block(text, name, path), re.M | re.S):
        direction = re.search(r"^\s*DIRECTION\s+(\w+)", body, re.M)
        use = re.search(r"^\s*USE\s+(\w+)", body, re.M)
        pins[pin] = (direction.group(1).upper() if direction else None,
                     use.group(1).upper() if use else None)
    return pins


def ports_of(subcircuit, pins, spice_path, lef_path):
    name = subcircuit.name
    if set(subcircuit.ports) != set(pins):
        raise KitError(f"{name}: ports {' '.join(subcircuit.ports)} in "
                       f"{shown(spice_path)} differ from pins {' '.join(pins)} "
                       f"in {shown(lef_path)}")
    inputs, outputs = [], []
    for port in subcircuit.ports:
        direction, use = pins[port]
        if use in SUPPLY_USES or port in SUPPLIES:
            continue
        if direction == "INPUT":
            inputs.append(port)
        elif direction == "OUTPUT":
            outputs.append(port)
        else:
            raise KitError(f"{shown(lef_path)}: {name} pin {port} is "
                           f"{direction or 'without DIRECTION'}, "
                           "expected INPUT or OUTPUT")
    return KitPorts(name, subcircuit.ports, tuple(inputs), tuple(outputs))


def kit_ports(name, kit=None):
    spice_path = library_file("spice", kit)
    lef_path = library_file("lef", kit)
    subcircuits = read_subcircuits(spice_path)
    if name not in subcircuits:
        raise KitError(f"{shown(spice_path)}: no .subckt {name}")
    pins = lef_pins(read_text(lef_path, "LEF"), name, lef_path)
    return ports_of(subcircuits[name], pins, spice_path, lef_path)


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def write_cells(names=None, directory=BUILD, kit=None):
    names = tuple(names or kit_cells())
    gds_path = library_file("gds", kit)
    spice_path = library_file("spice", kit)
    lef_path = library_file("lef", kit)

    # Every cell is looked up before anything is written.
    library = read_gds(gds_path)
    subcircuits = read_subcircuits(spice_path)
    lef_text = read_text(lef_path, "LEF")
    views = []
    for name in names:
        layout = cut_cell(library, name, gds_path)
        netlist = subcircuit_text(subcircuits, name, spice_path)
        ports = ports_of(subcircuits[name], lef_pins(lef_text, name, lef_path),
                         spice_path, lef_path)
        views.append((name, layout, netlist, ports))

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name, layout, netlist, _ in views:
        layout.write_gds(directory / f"{name}.gds")
        (directory / f"{name}.spice").write_text(netlist)
    return [ports for *_, ports in views]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Cut the kit cells of the central cells into build/kit.")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    arguments = parser.parse_args(argv)
    try:
        written = write_cells(arguments.cells)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    width = max(len(ports.name) for ports in written)
    for ports in written:
        print(f"{ports.name:{width}}  in {' '.join(ports.inputs) or '-':6}"
              f"  out {' '.join(ports.outputs) or '-':4}  ports {' '.join(ports.ports)}")
    print(f"{shown(BUILD)}: {len(written)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
