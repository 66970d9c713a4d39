# ------------------------------------------------------------------------------
# inputs.py : input pins drive transistor gates only
# ------------------------------------------------------------------------------

# An input pin that reaches a source, drain or body supplies leakage from the
# driving cell, which no supply of this cell shows. Every extracted netlist is
# therefore held to gate-only inputs.

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

from cotune import ROOT
from cotune.rules import RuleError, load_cells

TERMINALS = ("drain", "gate", "source", "body")


class Transistor(NamedTuple):
    name: str
    terminals: list
    model: str
    parameters: dict


def logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise RuleError(f"{path}:{number}: continuation with no line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def read_subcircuit(path, name):
    """Ports, transistors and resistors of one flat subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: netlist not found")
    ports, transistors, resistors, inside = None, [], [], False
    for number, text in logical_lines(path):
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1] == name:
                ports, inside = words[2:], True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        kind = head[0]
        if kind in ("x", "m"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or "fet" not in nodes[4]:
                raise RuleError(f"{path}:{number}: not a transistor line: {text}")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key.lower()] = value
            transistors.append(Transistor(words[0], nodes[:4], nodes[4], parameters))
        elif kind == "r":
            if len(words) < 4:
                raise RuleError(f"{path}:{number}: not a resistor line: {text}")
            resistors.append(words[1:3])
        elif kind == "c":
            continue
        else:
            raise RuleError(f"{path}:{number}: unexpected element: {text}")
    if ports is None:
        raise RuleError(f"{path}: no subcircuit {name}")
    if inside:
        raise RuleError(f"{path}: subcircuit {name} has no .ends")
    return ports, transistors, resistors


def net_of(node, resistors):
    """Every node joined to the given one through wire resistors."""
    members, grown = {node}, True
    while grown:
        grown = False
        for first, second in resistors:
            if (first in members) != (second in members):
                members |= {first, second}
                grown = True
    return members


def check(path, cell):
    ports, transistors, resistors = read_subcircuit(path, cell.name)
    missing = [port for port in cell.inputs if port not in ports]
    if missing:
        raise RuleError(f"{path}: input {' '.join(missing)} is not a port")
    if not transistors and cell.inputs:
        raise RuleError(f"{path}: {cell.name} has inputs but no transistor")
    faults = []
    for port in cell.inputs:
        net = net_of(port, resistors)
        gates = 0
        for device, nodes, _, _ in transistors:
            for terminal, node in zip(TERMINALS, nodes):
                if node not in net:
                    continue
                if terminal == "gate":
                    gates += 1
                else:
                    faults.append(f"{cell.name}: input {port} reaches the "
                                  f"{terminal} of {device}")
        if gates == 0:
            faults.append(f"{cell.name}: input {port} drives no gate")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold input pins to gates.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    arguments = parser.parse_args(argv)
    try:
        table = load_cells()
        faults = []
        for name in arguments.cells:
            if name not in table:
                raise RuleError(f"{name}: not in the cell table")
            faults += check(Path(arguments.netlists) / f"{name}.spice", table[name])
    except (RuleError, OSError) as error:
        print(f"inputs: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"inputs: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"inputs: {len(arguments.cells)} cells, every input drives gates only")
    return 0


if __name__ == "__main__":
    sys.exit(main())
