#!/usr/bin/env python3

import os
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1 text": (8, 25),
          "pSD": (14, 0), "NWell": (31, 0)}


def box(cell, layout, name, x1, y1, x2, y2):
    layer = layout.layer(*LAYERS[name])
    cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def text(cell, layout, name, x, y):
    layer = layout.layer(*LAYERS["Metal1 text"])
    cell.shapes(layer).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def pmos_pair(cell, layout, x, spacing, suffix, ring="ntap1", open_ring=False):
    """Two thick PMOS side by side with their drains facing each other
    spacing um apart, cross-coupled, in a ring of taps. The left drain is
    net x, the right one net y, each named with the suffix."""
    right = x + 1.8 + spacing

    # diffusions and gates
    box(cell, layout, "Activ", x, 0.0, x + 1.8, 0.5)
    box(cell, layout, "Activ", right, 0.0, right + 1.8, 0.5)
    box(cell, layout, "GatPoly", x + 0.65, -0.3, x + 1.1, 1.3)
    box(cell, layout, "GatPoly", right + 0.7, -0.8, right + 1.15, 0.8)
    box(cell, layout, "pSD", x - 0.2, -0.2, right + 2.0, 0.7)

    # contacts on sources, drains and gate pads
    for cx, cy in ((x + 0.325, 0.25), (x + 1.45, 0.25), (right + 0.35, 0.25), (right + 1.475, 0.25),
                   (x + 0.875, 1.13), (right + 0.925, -0.63)):
        box(cell, layout, "Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        box(cell, layout, "Metal1", cx - 0.13, cy - 0.13, cx + 0.13, cy + 0.13)

    # x from the left drain below to the right gate, y from the right drain
    # above to the left gate
    box(cell, layout, "Metal1", x + 1.37, -0.76, x + 1.53, 0.38)
    box(cell, layout, "Metal1", x + 1.37, -0.76, right + 1.055, -0.5)
    box(cell, layout, "Metal1", right + 0.27, 0.12, right + 0.43, 1.26)
    box(cell, layout, "Metal1", x + 0.745, 1.0, right + 0.43, 1.26)
    text(cell, layout, "x" + suffix, x + 1.45, -0.3)
    text(cell, layout, "y" + suffix, right + 0.35, 0.8)

    # the ring and its well
    x1, y1, x2, y2 = x - 1.0, -1.5, right + 2.8, 2.0
    segments = [(x1, y1, x2, y1 + 0.3), (x1, y2 - 0.3, x2, y2), (x1, y1, x1 + 0.3, y2), (x2 - 0.3, y1, x2, y2)]
    if open_ring:
        segments.pop()
    for segment in segments:
        box(cell, layout, "Activ", *segment)
    if ring == "ntap1":
        box(cell, layout, "NWell", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
    else:
        box(cell, layout, "NWell", x - 0.5, -1.0, right + 2.3, 1.5)
        for segment in segments:
            box(cell, layout, "pSD", *segment)
    return x2


def write(folder, name, pairs, drop=()):
    """One case of pairs given as spacing and keywords of pmos_pair, and
    its schematic of two PMOS for each pair."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    x = 0.0
    lines = [f".SUBCKT {name} VDD"]
    for index, (spacing, options) in enumerate(pairs):
        suffix = str(index)
        x = pmos_pair(cell, layout, x, spacing, suffix, **options) + 1.0
        lines.append(f"MA{suffix} x{suffix} y{suffix} VDD VDD sg13_hv_pmos w=0.5u l=0.45u")
        lines.append(f"MB{suffix} y{suffix} x{suffix} VDD VDD sg13_hv_pmos w=0.5u l=0.45u")
    lines.append(".ENDS")
    for layer_name in drop:
        layout.clear_layer(layout.find_layer(*LAYERS[layer_name]))
        layout.delete_layer(layout.find_layer(*LAYERS[layer_name]))
    layout.write(os.path.join(folder, name + ".gds"))
    with open(os.path.join(folder, name + ".cdl"), "w") as schematic:
        schematic.write("\n".join(lines) + "\n")


CASES = {
    "closed": [(1.2, {})],
    "open": [(1.2, {"open_ring": True})],
    "wrong_tap": [(1.2, {"ring": "ptap1"})],
    "spacing_0p995": [(0.995, {})],
    "spacing_1p000": [(1.0, {})],
    "least_second": [(1.2, {}), (1.1, {})],
    "least_first": [(1.1, {}), (1.2, {})],
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, pairs in CASES.items():
        write(folder, name, pairs)
    write(folder, "no_activ", CASES["closed"], drop=("Activ",))
    with open(os.path.join(folder, "garbled.gds"), "wb") as garbled:
        garbled.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with open(os.path.join(folder, "garbled.cdl"), "w") as schematic:
        schematic.write(".SUBCKT garbled VDD\n.ENDS\n")


if __name__ == "__main__":
    main(sys.argv[1])
