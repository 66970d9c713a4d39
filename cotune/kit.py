# ------------------------------------------------------------------------------
# kit.py : readers of the kit's rule and model files
# ------------------------------------------------------------------------------

import os
import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

from cotune import kit_name
from cotune.rules import Bin, RuleError, load_rules

CONTINUOUS_MODELS = Path("libs.tech", "combined", "continuous", "models_fet.spice")
CORNER_DECK = Path("libs.tech", "combined", "corners", "tt.spice")

BOUNDS = ("lmin", "lmax", "wmin", "wmax")


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return Path(root) / kit_name()


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise RuleError(f"{path}: file not found") from None


# ------------------------------------------------------------------------------
# Latchup rules
# ------------------------------------------------------------------------------

def tech_file(kit=None):
    kit = Path(kit) if kit else kit_path()
    return kit / "libs.tech" / "magic" / f"{kit.name}.tech"


def latchup_rules(names, path):
    values = {}
    for line in read_text(path).splitlines():
        if line.lstrip().startswith("#"):
            continue
        for message in re.findall(r'"([^"]*)"', line):
            tag = re.search(r"\(([\w.]+)\)\s*$", message)
            if not tag or tag.group(1) not in names:
                continue
            rule = tag.group(1)
            value = re.search(r"<\s*(\d+(?:\.\d+)?)\s*um\b", message)
            if not value:
                raise RuleError(f"{path}: no value in rule {rule}: \"{message}\"")
            if values.setdefault(rule, float(value.group(1))) != float(value.group(1)):
                raise RuleError(f"{path}: rule {rule} is given two values")
    for name in names:
        if name not in values:
            raise RuleError(f"{path}: rule {name} not found")
    return values


def latchup_reach(rules=None, path=None):
    rules = rules or load_rules()
    values = latchup_rules(rules["taps"]["rules"], path or tech_file())
    return min(values.values())


# ------------------------------------------------------------------------------
# Model bins
# ------------------------------------------------------------------------------

def spice_cards(path):
    return cards(read_text(path).splitlines())


def cards(lines):
    """SPICE cards with continuation lines joined and comments dropped."""
    found = []
    for line in lines:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] += " " + line[1:]
        else:
            found.append(line)
    return found


def defines(path, model):
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(model)}\s", re.I | re.M)
    return bool(pattern.search(read_text(path)))


def on_grid_um(text, grid, where):
    try:
        microns = Decimal(text) * 1000000
    except InvalidOperation:
        raise RuleError(f"{where}: '{text}' is not a number") from None
    steps = microns / grid
    nearest = steps.to_integral_value()

    # Allow for values printed from binary floating point, such as 4.2000000000000004e-07.
    if abs(steps - nearest) > Decimal("1e-6"):
        raise RuleError(f"{where}: {microns} um is off the {grid} um grid")
    return float(nearest * grid)


def read_bins(path, model, grid=None):
    grid = Decimal(str(grid or load_rules()["grid"]))
    bins = []
    blocks = 0
    current = None
    for card in spice_cards(path):
        tokens = card.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1:
            current = tokens[1]
            blocks += current.lower() == model.lower()
        elif keyword == ".ends":
            current = None
        elif (keyword == ".model" and current and current.lower() == model.lower()
              and len(tokens) > 2 and tokens[2].lower() in ("nmos", "pmos")):
            where = f"{path}: {model} .model {tokens[1]}"
            found = {}
            for key, value in re.findall(r"(?<![\w.])(lmin|lmax|wmin|wmax)\s*=\s*(\S+)",
                                         card, re.I):
                if key.lower() in found:
                    raise RuleError(f"{where}: {key.lower()} is given twice")
                found[key.lower()] = on_grid_um(value, grid, f"{where} {key.lower()}")
            missing = [key for key in BOUNDS if key not in found]
            if missing:
                raise RuleError(f"{where}: missing {', '.join(missing)}")
            bins.append(Bin(model, found["wmin"], found["wmax"],
                            found["lmin"], found["lmax"]))
    if blocks == 0:
        raise RuleError(f"{path}: no .subckt {model}")
    if blocks > 1:
        raise RuleError(f"{path}: .subckt {model} is defined {blocks} times")
    if not bins:
        raise RuleError(f"{path}: .subckt {model} has no model bins")
    return bins


def corner_includes(kit):
    deck = kit / CORNER_DECK
    includes = []
    for line in read_text(deck).splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if match:
            includes.append(Path(os.path.normpath(deck.parent / match.group(1))))
    return includes


def model_file(kit, model):
    continuous = kit / CONTINUOUS_MODELS
    if defines(continuous, model):
        return continuous

    # The special devices are defined outside the continuous models, in files that
    # the corner deck includes directly.
    sources = [path for path in corner_includes(kit) if defines(path, model)]
    if len(sources) != 1:
        raise RuleError(f"{kit / CORNER_DECK}: {len(sources)} included files define "
                        f"{model}, expected 1")
    return sources[0]


def kit_bins(kit=None, rules=None):
    kit = Path(kit) if kit else kit_path()
    rules = rules or load_rules()
    devices = rules["devices"]
    bins = []
    for model in sorted({devices["pull_up"], devices["pull_down"],
                         devices["narrow_pull_down"]}):
        bins += read_bins(model_file(kit, model), model, rules["grid"])
    return sorted(bins, key=lambda entry: (entry.model, entry.w_min, entry.l_min))


# ------------------------------------------------------------------------------
# Bins the row can draw
# ------------------------------------------------------------------------------

def finger_spans(rules):
    """Narrowest and widest finger of each model that the row can draw, in um."""
    devices = rules["devices"]
    grid = rules["grid"]

    def snapped(value):
        return round(round(value / grid) * grid, 3)

    # A pull-down finger narrower than narrow_below is the special model, so
    # the widest special finger is one grid step below it.
    return {
        devices["pull_up"]: (snapped(devices["min_width_pull_up"]),
                             snapped(devices["pfet_top"] - devices["pfet_bottom_limit"])),
        devices["pull_down"]: (snapped(devices["narrow_below"]),
                               snapped(devices["nfet_top_limit"] - devices["nfet_bottom"])),
        devices["narrow_pull_down"]: (snapped(devices["min_width_pull_down"]),
                                      snapped(devices["narrow_below"] - grid)),
    }


def usable(entry, rules):
    span = finger_spans(rules).get(entry.model)
    if span is None:
        return False
    narrowest, widest = span
    return (entry.w_min <= widest + 1e-9 and entry.w_max > narrowest + 1e-9
            and entry.l_min < rules["devices"]["max_length"] - 1e-9)


def usable_bins(bins, rules=None):
    rules = rules or load_rules()
    return [entry for entry in bins if usable(entry, rules)]


def widths(entry, rules):
    """Lowest, middle and highest finger width the row can draw in a bin."""
    grid = rules["grid"]
    narrowest, widest = finger_spans(rules)[entry.model]
    low = round(max(entry.w_min, narrowest) / grid)
    high = round(min(entry.w_max - grid, widest) / grid)
    if high < low:
        raise RuleError(f"{entry.box}: no finger width of the row lies in the bin")
    steps = sorted({low, (low + high) // 2, high})
    return tuple(round(step * grid, 3) for step in steps)
