# ------------------------------------------------------------------------------
# lef.py : LEF abstracts from the drawn geometry
# ------------------------------------------------------------------------------

from pathlib import Path

from cotune.rules import SUPPLIES

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'

PIN_LAYERS = {"li1.pin": "li1", "met1.pin": "met1"}
OBS_LAYERS = ("li1", "met1")
USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}


def number(value):
    return f"{value:.3f}"


def rect(box):
    return "RECT " + " ".join(number(value) for value in box) + " ;"


def site_text(rules):
    row = rules["row"]
    return (f"{HEADER}\nSITE {row['site']}\n"
            f"  CLASS CORE ;\n"
            f"  SYMMETRY Y ;\n"
            f"  SIZE {number(row['site_width'])} BY {number(row['height'])} ;\n"
            f"END {row['site']}\n\nEND LIBRARY\n")


def pin_shapes(canvas, net):
    shapes = []
    for shape in canvas.shapes:
        if shape.net != net:
            continue
        if shape.layer in PIN_LAYERS:
            shapes.append((PIN_LAYERS[shape.layer], shape.box))
        elif net == "VPB" and shape.layer == "nwell.drawing":
            shapes.append(("nwell", shape.box))
        elif net == "VNB" and shape.layer == "pwell.pin":
            shapes.append(("pwell", shape.box))
    return shapes


def macro_text(canvas, cell):
    rules = canvas.rules
    lines = [f"MACRO {cell.name}"]
    kind = "CORE WELLTAP" if cell.name == rules["taps"]["cell"] else "CORE"
    if not cell.function and cell.name != rules["taps"]["cell"]:
        kind = "CORE SPACER"
    lines += [f"  CLASS {kind} ;",
              f"  FOREIGN {cell.name} ;",
              "  ORIGIN 0.000 0.000 ;",
              f"  SIZE {number(canvas.width)} BY {number(canvas.height)} ;",
              "  SYMMETRY X Y ;",
              f"  SITE {rules['row']['site']} ;"]

    # pins in subcircuit order
    for port in cell.ports:
        shapes = pin_shapes(canvas, port)
        if not shapes:
            raise ValueError(f"{cell.name}: no pin shape for {port}")
        if port in SUPPLIES:
            direction, use = "INOUT", USE[port]
        else:
            direction = "OUTPUT" if port in cell.outputs else "INPUT"
            use = "SIGNAL"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in sorted({layer for layer, _ in shapes}):
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {rect(box)}" for name, box in shapes if name == layer]
        lines += ["    END", f"  END {port}"]

    # obstructions: drawn metal that no pin covers
    pinned = {shape.box for shape in canvas.shapes if shape.layer in PIN_LAYERS}
    obstructions = {layer: [shape.box for shape in canvas.shapes
                            if shape.layer == f"{layer}.drawing" and shape.box not in pinned]
                    for layer in OBS_LAYERS}
    if any(obstructions.values()):
        lines.append("  OBS")
        for layer in OBS_LAYERS:
            if obstructions[layer]:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {rect(box)}" for box in obstructions[layer]]
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def write_text(text, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".lef.part")
    temporary.write_text(text)
    temporary.replace(path)


def write_macro(canvas, cell, path):
    write_text(f"{HEADER}\n{macro_text(canvas, cell)}\nEND LIBRARY\n", path)


def write_site(rules, path):
    write_text(site_text(rules), path)
