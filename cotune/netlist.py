# ------------------------------------------------------------------------------
# netlist.py : schematic netlister
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from cotune import ROOT, kit_name, shown
from cotune.rules import BINS_PATH, RULES_PATH, RuleError, load_bins, load_rules

CELLS_DIR = ROOT / "cells"
OUTPUT_DIR = ROOT / "build" / "spice"
XSCHEMRC = Path("libs.tech", "xschem", "xschemrc")
XSCHEM_TIMEOUT = 60

CELL_NAME = re.compile(r"^[A-Za-z0-9_]+$")
SYMBOL_PIN = re.compile(r"^B 5 [^{\n]*\{([^}]*)\}", re.MULTILINE)
ATTRIBUTE = re.compile(r"(\w+)=(\S+)")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    terminals: list
    model: str
    parameters: dict


def fail(cell, path, detail):
    raise NetlistError(f"{cell}: {shown(path)}: {detail}")


# ------------------------------------------------------------------------------
# Schematic and symbol
# ------------------------------------------------------------------------------

def read_xschem(cell, path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        fail(cell, path, "file not found")
    except (OSError, UnicodeDecodeError) as error:
        fail(cell, path, f"cannot be read ({error})")
    if not text.startswith("v {xschem version="):
        fail(cell, path, "garbled, not an xschem file")
    return text


def symbol_pins(cell, path):
    pins = []
    for body in SYMBOL_PIN.findall(read_xschem(cell, path)):
        attributes = dict(ATTRIBUTE.findall(body))
        name = attributes.get("name", "?")
        number = attributes.get("pinnumber", "")
        if not number.isdigit():
            fail(cell, path, f"pin {name} has no numeric pinnumber")
        pins.append((int(number), name))
    if not pins:
        fail(cell, path, "symbol has no pins")

    numbers = [number for number, _ in pins]
    if sorted(numbers) != list(range(1, len(pins) + 1)):
        fail(cell, path, f"pinnumbers {numbers} do not run from 1 to {len(pins)}")
    if len({name for _, name in pins}) != len(pins):
        fail(cell, path, "a pin name is used twice")

    # xschem orders instance pins by their place in the file, not by
    # pinnumber, so a symbol listed out of order would connect testbenches
    # to the wrong ports.
    if numbers != sorted(numbers):
        fail(cell, path, "pins are not listed in pinnumber order")
    return [name for _, name in sorted(pins)]


# ------------------------------------------------------------------------------
# xschem run
# ------------------------------------------------------------------------------

def run_xschem(cell, schematic):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError(f"{cell}: PDK_ROOT is not set")
    rcfile = Path(pdk_root) / kit_name() / XSCHEMRC
    if not rcfile.is_file():
        fail(cell, rcfile, "kit xschemrc not found")
    program = shutil.which("xschem")
    if program is None:
        raise NetlistError(f"{cell}: xschem is not on PATH")

    with tempfile.TemporaryDirectory(prefix="cotune-xschem-") as folder:
        folder = Path(folder)

        # The schematic is netlisted alone, away from its symbol. With the
        # symbol beside it xschem copies the symbol's pin order into the
        # .subckt line and the order drawn in the schematic is never seen.
        copy = folder / f"{cell}.sch"
        shutil.copyfile(schematic, copy)

        # Some xschem runs exit 1 without a netlist when HOME has no .xschem
        # folder, and CI has an empty HOME, so a private one is provided.
        (folder / ".xschem").mkdir()
        environment = dict(os.environ, HOME=str(folder))

        # Without a display xschem reports netlist errors (an undriven
        # output, say) only in its log and in the exit code.
        log = folder / "xschem.log"

        # lvs_netlist turns the top level into a real .subckt (by default it
        # is written commented out as **.subckt) and selects the kit's short
        # lvs_format device lines, which carry no area or perimeter terms.
        # xschem names a scratch folder under XSCHEM_TMP_DIR (/tmp) from a
        # seed that repeats within a second, and of twelve runs started
        # together seven failed to make theirs, so each run keeps it here.
        command = [program, "-n", "-s", "-q", "-x", "-l", str(log),
                   "--rcfile", str(rcfile),
                   "--tcl", f"set undo_type memory; set lvs_netlist 1; "
                            f"set XSCHEM_TMP_DIR {{{folder}}}",
                   "-o", str(folder), "-N", f"{cell}.spice", str(copy)]
        try:
            result = subprocess.run(command, cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True,
                                    timeout=XSCHEM_TIMEOUT)
        except subprocess.TimeoutExpired:
            fail(cell, schematic, f"xschem ran longer than {XSCHEM_TIMEOUT} s")
        except OSError as error:
            fail(cell, schematic, f"xschem could not be started ({error})")

        output = folder / f"{cell}.spice"
        report = log.read_text(errors="replace") if log.is_file() else ""
        errors = [line.strip() for line in (report + result.stderr).splitlines()
                  if line.strip().startswith("Error")]
        if result.returncode != 0 or errors:
            fail(cell, schematic, f"xschem exited with {result.returncode}"
                                  + "".join(f", {line}" for line in errors[:5]))
        if not output.is_file():
            fail(cell, schematic, "xschem wrote no netlist")
        return output.read_text()


# ------------------------------------------------------------------------------
# Netlist parsing
# ------------------------------------------------------------------------------

def spice_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.strip() for line in lines]


def parse_netlist(cell, schematic, text):
    ports = None
    devices = []
    for line in spice_lines(text):
        if "IS MISSING" in line:
            fail(cell, schematic, f"xschem found no symbol ({line.strip('* ')})")
        if not line or line.startswith("*"):
            continue

        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and ports is None:
            if len(words) < 2 or words[1] != cell:
                fail(cell, schematic, f"unexpected subcircuit line '{line}'")
            ports = words[2:]
        elif keyword in (".ends", ".end"):
            continue
        elif keyword.startswith("x") and ports is not None:
            nodes = [word for word in words if "=" not in word]
            if len(nodes) != 6:
                fail(cell, schematic, f"device line '{line}' does not hold "
                                      f"four terminals and a model")
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            devices.append(Device(nodes[0], nodes[1:5], nodes[5], parameters))
        else:
            fail(cell, schematic, f"unexpected netlist line '{line}'")

    if ports is None:
        fail(cell, schematic, "xschem wrote no .subckt line")
    return ports, devices


# ------------------------------------------------------------------------------
# Sizing and model bins
# ------------------------------------------------------------------------------

def read_sizes(cell, path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        fail(cell, path, "file not found")
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(cell, path, f"garbled ({error})")
    if not isinstance(table.get("size"), dict):
        fail(cell, path, "no [size] table")
    return table["size"]


def size_value(cell, path, sizes, device, key):
    token = device.parameters.get(key, "")
    if token in sizes:
        return token, sizes[token]
    if key == "nf" and token.isdigit():
        return token, int(token)
    fail(cell, path, f"size name '{token}' ({key} of {device.name}) has no value")


def length_value(cell, path, sizes, device, key, grid):
    token, value = size_value(cell, path, sizes, device, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        fail(cell, path, f"{token} = {value!r} is not a length in um")
    value = Decimal(str(value))
    if value % grid:
        fail(cell, path, f"{token} = {value} um is off the {grid} um grid")
    return value


def finger_count(cell, path, sizes, device):
    token, value = size_value(cell, path, sizes, device, "nf")
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        fail(cell, path, f"{token} = {value!r} is not a finger count")
    return value


def number(value):
    return format(value.normalize(), "f")


def finger_model(model, finger, kinds):
    """Model of one drawn finger.

    The kit names an nfet narrower than narrow_below under the standard-cell
    marker as the special model.
    """
    if model == kinds["pull_down"] and Decimal(str(finger)) < Decimal(str(kinds["narrow_below"])):
        return kinds["narrow_pull_down"]
    return model


def expand(cell, schematic, sizes_path, sizes, rules, bins_path, bins, device):
    kinds = rules["devices"]
    if device.model not in (kinds["pull_up"], kinds["pull_down"]):
        fail(cell, schematic, f"{device.name} is a {device.model}, expected "
                              f"{kinds['pull_up']} or {kinds['pull_down']}")
    if device.parameters.get("m", "1") != "1":
        fail(cell, schematic, f"{device.name} has m={device.parameters['m']}, "
                              f"only nf fingers are supported")

    grid = Decimal(str(rules["grid"]))
    width = length_value(cell, sizes_path, sizes, device, "W", grid)
    length = length_value(cell, sizes_path, sizes, device, "L", grid)
    fingers = finger_count(cell, sizes_path, sizes, device)

    finger = width / fingers
    if finger % grid:
        fail(cell, sizes_path, f"{device.name} finger width {width} / {fingers} "
                               f"um is off the {grid} um grid")

    model = finger_model(device.model, finger, kinds)

    # The extraction of 'signoff extract' names a pull-down finger of these
    # widths nfet_01v8 all the same, which has no bin there, so ngspice would
    # stop on the extracted netlist.
    misnamed = {Decimal(str(value)) for value in kinds["misnamed_pull_down"]}
    if device.model == kinds["pull_down"] and finger in misnamed:
        fail(cell, sizes_path, f"{device.name} finger W={number(finger)} um is extracted "
                               f"as {kinds['pull_down']}, which has no bin there "
                               f"(signoff/pending, sizing:narrow_pull_down)")

    holding = [entry for entry in bins
               if entry.model == model and entry.holds(float(finger), float(length))]
    if not holding:
        fail(cell, sizes_path, f"{device.name} finger W={number(finger)} "
                               f"L={number(length)} um lies in no {model} bin "
                               f"of {shown(bins_path)}")
    for entry in holding:
        if entry.stops:
            fail(cell, sizes_path, f"{device.name} finger W={number(finger)} "
                                   f"L={number(length)} um lies in bin {entry.box} "
                                   f"of {shown(bins_path)}, which stops ngspice at "
                                   f"{', '.join(entry.stops)}")

    names = [device.name] if fingers == 1 else \
            [f"{device.name}_{index + 1}" for index in range(fingers)]
    return [f"{name} {' '.join(device.terminals)} {model} "
            f"W={number(finger)} L={number(length)}" for name in names]


# ------------------------------------------------------------------------------
# Cell netlist
# ------------------------------------------------------------------------------

def schematic_devices(cell, cells=CELLS_DIR):
    """Ports and unsized devices of a cell's schematic."""
    if not CELL_NAME.match(cell):
        raise NetlistError(f"{cell}: not a cell name")
    folder = Path(cells) / cell
    schematic = folder / f"{cell}.sch"
    symbol = folder / f"{cell}.sym"

    read_xschem(cell, schematic)
    pins = symbol_pins(cell, symbol)
    ports, devices = parse_netlist(cell, schematic, run_xschem(cell, schematic))
    if ports != pins:
        fail(cell, schematic, f"port order {' '.join(ports) or '(none)'} differs "
                              f"from {shown(symbol)} order {' '.join(pins)}")
    return schematic, ports, devices


def build(cell, cells, sizes_path, rules_path, bins_path, name=None):
    name = name or cell
    if not CELL_NAME.match(name):
        raise NetlistError(f"{name}: not a subcircuit name")
    schematic, ports, devices = schematic_devices(cell, cells)
    sizes_path = Path(sizes_path) if sizes_path else Path(cells) / cell / "sizes.toml"

    lines = [f"* {name} : netlisted from {cell}.sch",
             f".subckt {name} {' '.join(ports)}"]
    if devices:
        sizes = read_sizes(cell, sizes_path)
        try:
            rules = load_rules(rules_path)
            bins = load_bins(bins_path)
        except RuleError as error:
            raise NetlistError(f"{cell}: {error}") from None
        for device in devices:
            lines += expand(cell, schematic, sizes_path, sizes, rules,
                            bins_path, bins, device)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def netlist(cell, cells=CELLS_DIR, output=OUTPUT_DIR, sizes=None,
            rules=RULES_PATH, bins=BINS_PATH):
    target = Path(output) / f"{cell}.spice"

    # A failed cell also loses its earlier netlist to avoid simulating a
    # stale one.
    try:
        text = build(cell, cells, sizes, rules, bins)
    except NetlistError:
        if CELL_NAME.match(cell):
            target.unlink(missing_ok=True)
        raise

    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f".{target.name}.partial")
    partial.write_text(text)
    partial.replace(target)
    return target


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.netlist",
        description="Netlist cell schematics into flat SPICE subcircuits.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("-o", "--output", type=Path, default=OUTPUT_DIR,
                        help="output folder (default build/spice)")
    options = parser.parse_args(arguments)

    failures = 0
    for cell in options.cells:
        try:
            print(f"{cell}: wrote {shown(netlist(cell, output=options.output))}")
        except NetlistError as error:
            print(f"error: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
