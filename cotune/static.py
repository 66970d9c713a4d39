# ------------------------------------------------------------------------------
# static.py : every node on exactly one rail
# ------------------------------------------------------------------------------

# A node left floating in a held input state drifts with leakage and draws
# crowbar current in the gates it drives, and the sign-off tool does not look
# for it. Every cell is therefore simulated at switch level over all input
# vectors.

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from cotune import ROOT
from cotune.inputs import read_subcircuit
from cotune.rules import SUPPLIES, RuleError, load_cells

RAILS = {"VPWR": 1, "VGND": 0}


@dataclass(frozen=True)
class Switch:
    name: str
    gate: str
    ends: tuple
    conducts: int


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

class Groups:
    """Union-find over net names."""

    def __init__(self, names):
        self.parent = {name: name for name in names}

    def find(self, name):
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return self.parent[name]

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def polarity(path, device, model):
    if "pfet" in model:
        return 0
    if "nfet" in model:
        return 1
    raise RuleError(f"{path}: {device} model {model} is neither a pfet nor an nfet")


def net_names(ports, transistors, resistors):
    """Map every node to the name of its net, with wire resistors shorted."""
    nodes = list(ports)
    for _, terminals, _, _ in transistors:
        nodes += terminals
    for ends in resistors:
        nodes += ends
    nodes = list(dict.fromkeys(nodes))

    pieces = Groups(nodes)
    for first, second in resistors:
        pieces.join(first, second)

    # A net is reported under a port name where it has one, else under its
    # shortest piece, to avoid names such as x1_n.2 from the extractor.
    rank = {port: index for index, port in enumerate(ports)}
    best = {}
    for node in nodes:
        root = pieces.find(node)
        key = (rank.get(node, len(rank)), len(node), node)
        if root not in best or key < best[root][0]:
            best[root] = (key, node)
    return {node: best[pieces.find(node)][1] for node in nodes}


def read_cell(path, cell, name=None):
    """Nets and switches of a cell's netlist, whose subcircuit may carry another name."""
    ports, transistors, resistors = read_subcircuit(path, name or cell.name)
    for role, names in (("input", cell.inputs), ("output", cell.outputs)):
        missing = [name for name in names if name not in ports]
        if missing:
            raise RuleError(f"{path}: {role} {' '.join(missing)} is not a port")
    if not transistors and cell.inputs:
        raise RuleError(f"{path}: {cell.name} has inputs but no transistor")

    net = net_names(ports, transistors, resistors)
    switches = [Switch(device, net[terminals[1]],
                       (net[terminals[0]], net[terminals[2]]),
                       polarity(path, device, model))
                for device, terminals, model, _ in transistors]
    return net, switches


# ------------------------------------------------------------------------------
# Switch-level evaluation
# ------------------------------------------------------------------------------

# Rails and inputs are ideal sources. A device that reaches one takes its level
# but does not join the nets behind it, because every node would otherwise meet
# both rails through the supply net itself.

class Paths(Groups):
    """Nets joined through devices, and the sources that reach them."""

    def __init__(self, nets, driven):
        super().__init__(nets)
        self.driven = driven
        self.feeds = []
        self.shorts = []

    def connect(self, switch):
        first, second = switch.ends
        if first in self.driven and second in self.driven:
            self.shorts.append(switch)
        elif second in self.driven:
            self.feeds.append((first, second))
        elif first in self.driven:
            self.feeds.append((second, first))
        else:
            self.join(first, second)

    def sources(self):
        reached = {}
        for net, source in self.feeds:
            reached.setdefault(self.find(net), set()).add(source)
        return {net: {net} if net in self.driven else reached.get(self.find(net), set())
                for net in self.parent}


@dataclass
class State:
    value: dict
    sure: Paths
    maybe: Paths
    settled: bool
    assumed: tuple = ()
    consistent: int = None


def levels(sources, driven):
    return set().union(*(driven[source] for source in sources))


def propagate(nets, switches, driven, assumed):
    fixed = {net: min(found) for net, found in driven.items() if len(found) == 1}

    # A device with an unknown gate counts as possibly on, so a node takes a
    # level only when no such device could change it. Every round that does
    # not settle gives a level to at least one more net, so nets + 1 rounds
    # always suffice.
    value = fixed
    for _ in range(len(nets) + 1):
        sure, maybe = Paths(nets, driven), Paths(nets, driven)
        for switch in switches:
            gate = assumed.get(switch.gate, value.get(switch.gate))
            if gate is None:
                maybe.connect(switch)
            elif gate == switch.conducts:
                sure.connect(switch)
                maybe.connect(switch)
        sure_sources, maybe_sources = sure.sources(), maybe.sources()

        update = dict(fixed)
        for net in nets:
            found = levels(sure_sources[net], driven)
            if (net not in driven and len(found) == 1
                    and levels(maybe_sources[net], driven) == found):
                update[net] = min(found)
        if update == value:
            return State(value, sure, maybe, True)
        value = update
    return State(value, sure, maybe, False)


# Gate nets left without a level sit in feedback (a tie, a latch) or float.
# Every assignment of them is tried, and one that the switch network
# reproduces, with no assumed net floating or fighting, is a DC solution. The
# nets are decided only when exactly one assignment holds, because a latch
# holds two.

ASSUMED_LIMIT = 8


def evaluate(nets, switches, driven):
    state = propagate(nets, switches, driven, {})
    if not state.settled:
        return state
    gates = tuple(sorted({switch.gate for switch in switches
                          if switch.gate not in state.value and switch.gate not in driven}))
    if not gates:
        return state
    state.assumed = gates
    if len(gates) > ASSUMED_LIMIT:
        return state

    holding = []
    for assignment in itertools.product((0, 1), repeat=len(gates)):
        assumed = dict(zip(gates, assignment))
        trial = propagate(nets, switches, driven, assumed)
        if trial.settled and all(trial.value.get(gate) == level
                                 for gate, level in assumed.items()):
            holding.append(trial)
    state.consistent = len(holding)
    if len(holding) != 1:
        return state
    (found,) = holding
    found.assumed, found.consistent = gates, 1
    return found


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def against(sources, origins):
    ends = {0: [], 1: []}
    for source in sources:
        for origin, level in origins[source]:
            ends[level].append(origin)
    return f"{', '.join(sorted(ends[1]))} against {', '.join(sorted(ends[0]))}"


def vector_faults(name, label, nets, checked, switches, origins):
    driven = {net: {level for _, level in entries} for net, entries in origins.items()}
    state = evaluate(nets, switches, driven)
    prefix = f"{name}: {label}"
    if not state.settled:
        return [f"{prefix}: did not settle in {len(nets) + 1} rounds"]

    sure_sources, maybe_sources = state.sure.sources(), state.maybe.sources()
    unknown = {}
    for switch in switches:
        if state.value.get(switch.gate) is None:
            for end in switch.ends:
                if end not in driven:
                    unknown.setdefault(state.maybe.find(end), set()).add(switch.gate)

    faults = []
    for net in sorted(checked - set(state.value)):
        sure = sure_sources[net]
        if len(levels(sure, driven)) == 2:
            faults.append(f"{prefix}: node {net} fights ({against(sure, origins)})")
        elif not maybe_sources[net]:
            faults.append(f"{prefix}: node {net} floats")
        else:
            gates = ", ".join(sorted(unknown.get(state.maybe.find(net), ())))
            if len(state.assumed) > ASSUMED_LIMIT:
                reason = (f"{len(state.assumed)} gate nets have no value, more than "
                          f"the {ASSUMED_LIMIT} that are tried")
            elif state.consistent and state.consistent > 1:
                reason = (f"gate {gates} has no value, {state.consistent} of "
                          f"{2 ** len(state.assumed)} assignments hold")
            else:
                reason = f"gate {gates} has no value"
            faults.append(f"{prefix}: node {net} is undecided ({reason})")

    # Sources that meet directly hold no checked node between them.
    for net in sorted(driven):
        if len(driven[net]) == 2:
            faults.append(f"{prefix}: short ({against([net], origins)})")
    possible = [switch for switch in state.maybe.shorts
                if switch not in state.sure.shorts]
    for group, kind in ((state.sure.shorts, "short"), (possible, "possible short")):
        for switch in group:
            if driven[switch.ends[0]] != driven[switch.ends[1]]:
                faults.append(f"{prefix}: {kind} through {switch.name} "
                              f"({against(switch.ends, origins)})")
    return faults


def check(path, cell):
    """Faults over every input vector, and the number of vectors run."""
    net, switches = read_cell(path, cell)
    nets = sorted(set(net.values()))
    exempt = {net[port] for port in SUPPLIES + cell.inputs if port in net}
    checked = (set(nets) - exempt) | {net[port] for port in cell.outputs}
    if not switches and not checked:
        return [], 0

    faults, vectors = [], 0
    for vector in itertools.product((0, 1), repeat=len(cell.inputs)):
        origins = {}
        for origin, level in list(RAILS.items()) + list(zip(cell.inputs, vector)):
            if origin in net:
                origins.setdefault(net[origin], []).append((origin, level))
        label = " ".join(f"{port}={level}" for port, level in zip(cell.inputs, vector))
        faults += vector_faults(cell.name, label or "no inputs", nets, checked,
                                switches, origins)
        vectors += 1
    return faults, vectors


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cotune.static",
        description="Hold every node of a cell to exactly one rail.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"),
                        help="netlist folder (default build/extracted)")
    arguments = parser.parse_args(argv)
    try:
        table = load_cells()
        faults, vectors, empty = [], 0, 0
        for name in arguments.cells:
            if name not in table:
                raise RuleError(f"{name}: not in the cell table")
            found, count = check(Path(arguments.netlists) / f"{name}.spice",
                                 table[name])
            faults += found
            vectors += count
            empty += count == 0
    except (RuleError, OSError) as error:
        print(f"static: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"static: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"static: {len(arguments.cells)} cells ({empty} with nothing to check), "
          f"{vectors} input vectors, every node on exactly one rail")
    return 0


if __name__ == "__main__":
    sys.exit(main())
