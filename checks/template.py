#!/usr/bin/env python3

import os
import sys

import klayout.db as db

from cell_layout import Undecided, layer_indices, read_layout

USAGE = "usage: template.py CELL GDS MACRO_LEF SITE_LEF"

# The template's numbers, in um, as doc/template.rst gives them. They are
# written here and not read from cells/template.tcl, so that a generator
# that drifts from the template is caught.
SITE = "mostrand_hv"
SITE_WIDTH = 0.48
HEIGHT = 6.72
RAIL_WIDTH = 0.48
VDDL_Y = 1.68
VDDL_WIDTH = 0.30
VDDL_METAL1_EDGE = 0.50
BAND_BOTTOM = 4.24
TALL_BAND_BOTTOM = 4.74
BAND_TOP = 7.49
ISLAND = (0.90, 2.44, 0.90)
TALL_ISLAND = (0.90, 2.94, 1.25)
VDD_STRIP = 0.60
VSS_STRIP = 0.36
OXIDE_OVER = 0.43
OXIDE_SIDE = 0.27
CUTOUT_EDGE = 0.43
CUTOUT_LEAST = 0.86
CUTOUT_ACTIV = 0.27
CUTOUT_GATE = 0.34

# pin access: Via1 and its enclosures, Metal2 spacing and the routing grid
VIA = 0.19
METAL1_ENCLOSURE = (0.01, 0.05)
METAL2_PAD = (0.10, 0.145)
METAL2_SPACING = 0.21
TRACK_X = 0.48
TRACK_Y = 0.42
LEAST_ACCESS = 2

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal1 text": (8, 25), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2 text": (10, 25), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "boundary": (189, 4),
}
NEEDED = ("Metal1", "NWell", "boundary")

DBU = 0.001


def nm(um):
    return int(round(um / DBU))


def um(value):
    return value * DBU


def box(x1, y1, x2, y2):
    return db.Region(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


# LEF

def lef_statements(path):
    """The statements of a LEF file as lists of words. END, PORT and OBS
    lines, and the lines that open a MACRO, PIN or SITE, end without a
    semicolon."""
    if not os.path.isfile(path):
        raise Undecided(f"no LEF {path}")
    with open(path) as source:
        text = source.read()
    statements = []
    words = []
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        for word in line.replace(";", " ; ").split():
            if word == ";":
                statements.append(words)
                words = []
            else:
                words.append(word)
        if words and ";" not in line and words[0] in ("END", "PORT", "OBS", "MACRO", "PIN", "SITE"):
            statements.append(words)
            words = []
    if words:
        raise Undecided(f"{path}: the statement '{' '.join(words)}' has no ';'")
    return statements


def number(word, what):
    try:
        return float(word)
    except ValueError:
        raise Undecided(f"{what}: '{word}' is not a number")


def read_site(path):
    site = None
    for words in lef_statements(path):
        if words[:2] == ["SITE", SITE]:
            site = {}
        elif site is not None and words[:1] == ["END"]:
            return site
        elif site is not None and words[0] in ("CLASS", "SYMMETRY"):
            site[words[0]] = words[1:]
        elif site is not None and words[0] == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise Undecided(f"{path}: SIZE of site {SITE} is not 'SIZE W BY H'")
            site["SIZE"] = (number(words[1], "site width"), number(words[3], "site height"))
    raise Undecided(f"{path} has no complete SITE {SITE}")


def read_macro(path, cell):
    """Size, site, symmetry, class and the pins' and obstructions' rectangles
    by layer of one macro."""
    macro = None
    pin = None
    layer = None
    for words in lef_statements(path):
        if words[:2] == ["MACRO", cell]:
            macro = {"pins": {}, "obstructions": {}}
            continue
        if macro is None:
            continue
        if words == ["END", cell]:
            if "SIZE" not in macro:
                raise Undecided(f"{path}: macro {cell} has no SIZE")
            return macro
        keyword = words[0]
        if keyword == "PIN":
            pin = {"layers": {}, "use": None}
            macro["pins"][words[1]] = pin
            layer = None
        elif keyword == "OBS":
            pin = {"layers": macro["obstructions"]}
            layer = None
        elif keyword == "END" and len(words) == 2 and pin is not None and words[1] in macro["pins"]:
            pin = None
        elif keyword == "USE" and pin is not None and "use" in pin:
            pin["use"] = words[1]
        elif keyword == "LAYER" and pin is not None:
            layer = words[1]
            pin["layers"].setdefault(layer, [])
        elif keyword == "RECT" and pin is not None:
            if layer is None:
                raise Undecided(f"{path}: macro {cell}: RECT before any LAYER")
            if len(words) != 5:
                raise Undecided(f"{path}: macro {cell}: RECT with {len(words) - 1} numbers")
            pin["layers"][layer].append(tuple(number(word, f"macro {cell} RECT") for word in words[1:]))
        elif keyword == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise Undecided(f"{path}: SIZE of macro {cell} is not 'SIZE W BY H'")
            macro["SIZE"] = (number(words[1], "macro width"), number(words[3], "macro height"))
        elif keyword in ("CLASS", "SITE", "SYMMETRY", "ORIGIN"):
            macro[keyword] = words[1:]
    raise Undecided(f"{path} has no complete MACRO {cell}")


def rects(items):
    region = db.Region()
    for x1, y1, x2, y2 in items:
        region.insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    return region.merged()


def whole_sites(width):
    sites = width / SITE_WIDTH
    return abs(sites - round(sites)) < 1e-6 and round(sites) >= 1


def check_lef(cell, macro, site, problems):
    if site.get("SIZE") != (SITE_WIDTH, HEIGHT):
        problems.append(f"site {SITE} is {site.get('SIZE')}, not {SITE_WIDTH} by {HEIGHT} um")
    if site.get("SYMMETRY") != ["Y"]:
        problems.append(f"site {SITE} has SYMMETRY {site.get('SYMMETRY')}, not Y")
    if site.get("CLASS") != ["CORE"]:
        problems.append(f"site {SITE} has CLASS {site.get('CLASS')}, not CORE")

    width, height = macro["SIZE"]
    if not whole_sites(width):
        problems.append(f"LEF width {width:.3f} um is not a whole number of {SITE_WIDTH} um sites")
    if abs(height - HEIGHT) > 1e-6:
        problems.append(f"LEF height {height:.3f} um is not {HEIGHT} um")
    if macro.get("SITE") != [SITE]:
        problems.append(f"LEF site is {macro.get('SITE')}, not {SITE}")
    if sorted(macro.get("SYMMETRY", [])) != ["X", "Y"]:
        problems.append(f"LEF SYMMETRY is {macro.get('SYMMETRY')}, not X Y")

    # rails
    cell_box = (0.0, 0.0, width, HEIGHT)
    for name, layer, y in (("VSS", "Metal1", 0.0), ("VDD", "Metal1", HEIGHT), ("VDDL", "Metal2", VDDL_Y)):
        pin = macro["pins"].get(name)
        if pin is None:
            problems.append(f"LEF has no pin {name}")
            continue
        half = (VDDL_WIDTH if name == "VDDL" else RAIL_WIDTH) / 2
        rail = box(0, y - half, width, y + half)
        shapes = rects(pin["layers"].get(layer, []))
        if not (rail - shapes).is_empty():
            problems.append(f"LEF pin {name} does not cover its {layer} rail from y = {y - half:.3f} to {y + half:.3f} um "
                            "across the cell")
        if name == "VDDL":
            others = sorted(set(pin["layers"]) - {"Metal2"})
            if others:
                problems.append(f"LEF pin VDDL has shapes on {', '.join(others)}, not on Metal2 alone")
            if not (shapes - rail).is_empty():
                problems.append(f"LEF pin VDDL has Metal2 off its rail from y = {y - half:.3f} to {y + half:.3f} um")
    return cell_box


def access_points(macro, width, name):
    """Via1 places on the routing grid where the pin's Metal1 encloses a
    via and a Metal2 pad keeps its spacing from all other Metal2."""
    pin = macro["pins"][name]
    metal1 = rects(pin["layers"].get("Metal1", []))
    blocked = db.Region()
    for other, shapes in macro["pins"].items():
        blocked += rects(shapes["layers"].get("Metal2", []))
    blocked += rects(macro["obstructions"].get("Metal2", []))
    blocked = blocked.merged().sized(nm(METAL2_SPACING))
    half = VIA / 2
    points = []
    for i in range(1, int(round(width / TRACK_X))):
        x = i * TRACK_X
        for j in range(1, int(round(HEIGHT / TRACK_Y))):
            y = j * TRACK_Y
            enclosed = any((box(x - half - ex, y - half - ey, x + half + ex, y + half + ey) - metal1).is_empty()
                           for ex, ey in (METAL1_ENCLOSURE, tuple(reversed(METAL1_ENCLOSURE))))
            pad = box(x - METAL2_PAD[0], y - METAL2_PAD[1], x + METAL2_PAD[0], y + METAL2_PAD[1])
            if enclosed and (pad & blocked).is_empty():
                points.append((round(x, 3), round(y, 3)))
    return points


# GDS

def read_gds(path, cell):
    layout, top = read_layout(path, cell)
    if abs(layout.dbu - DBU) > 1e-12:
        raise Undecided(f"{path} has a database unit of {layout.dbu} um, not {DBU}")
    indices = layer_indices(layout, LAYERS, NEEDED, "every row cell has")
    regions = {name: db.Region(top.begin_shapes_rec(index)).merged()
               for name, index in indices.items() if "text" not in name}
    return layout, top, indices, regions


def vddl_metal1(layout, top, indices):
    """Metal1 of the net named VDDL, through Via1 and Metal2."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    metal1 = l2n.make_layer(indices["Metal1"], "metal1")
    via1 = l2n.make_layer(indices["Via1"], "via1")
    metal2 = l2n.make_layer(indices["Metal2"], "metal2")
    text1 = l2n.make_text_layer(indices["Metal1 text"], "text1")
    text2 = l2n.make_text_layer(indices["Metal2 text"], "text2")
    for layer in (metal1, via1, metal2):
        l2n.connect(layer)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, text1)
    l2n.connect(metal2, text2)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    net = circuit.net_by_name("VDDL") if circuit is not None else None
    if net is None:
        return None
    return l2n.shapes_of_net(net, metal1, True).merged()


def labels(layout, top, index):
    found = []
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            found.append(shapes.shape().text_string)
        shapes.next()
    return found


def check_gds(layout, top, indices, regions, width, problems):
    w = width
    if regions["boundary"].bbox() != db.Box(0, 0, nm(w), nm(HEIGHT)):
        problems.append(f"GDS boundary is {regions['boundary'].bbox()}, not the cell of {w:.3f} by {HEIGHT} um")

    # rails
    metal1 = regions["Metal1"]
    for name, y in (("VSS", 0.0), ("VDD", HEIGHT)):
        half = RAIL_WIDTH / 2
        if not (box(0, y - half, w, y + half) - metal1).is_empty():
            problems.append(f"GDS {name} rail does not cover Metal1 from y = {y - half:.3f} to {y + half:.3f} um")
    beyond = metal1 & (box(-1, -2, w + 1, -RAIL_WIDTH / 2) + box(-1, HEIGHT + RAIL_WIDTH / 2, w + 1, HEIGHT + 2))
    if not beyond.is_empty():
        problems.append("GDS Metal1 reaches past a rail's outer edge")
    rail = box(0, VDDL_Y - VDDL_WIDTH / 2, w, VDDL_Y + VDDL_WIDTH / 2)
    if not (rail - regions["Metal2"]).is_empty():
        problems.append(f"GDS VDDL rail does not cover Metal2 from y = {VDDL_Y - VDDL_WIDTH / 2:.3f} to "
                        f"{VDDL_Y + VDDL_WIDTH / 2:.3f} um across the cell")
    sides = box(0, -1, 0.001, HEIGHT + 1) + box(w - 0.001, -1, w, HEIGHT + 1)
    if not ((regions["Metal2"] & sides) - rail).is_empty():
        problems.append("GDS Metal2 other than the VDDL rail reaches a side edge")
    if "VDDL" in labels(layout, top, indices["Metal1 text"]):
        problems.append("GDS labels VDDL on Metal1, not on Metal2 alone")

    # VDDL Metal1
    vddl = vddl_metal1(layout, top, indices)
    edges = box(-1, -2, w + 1, VDDL_METAL1_EDGE) + box(-1, HEIGHT - VDDL_METAL1_EDGE, w + 1, HEIGHT + 2)
    if vddl is None:
        problems.append("GDS has no net labelled VDDL")
    elif not (vddl & edges).is_empty():
        problems.append(f"VDDL Metal1 lies within {VDDL_METAL1_EDGE} um of the VSS or VDD edge")
    if vddl is not None and not vddl.interacting(sides).is_empty():
        problems.append("VDDL Metal1 touches a side edge")

    # band and islands
    nwell = regions["NWell"]
    band = nwell.interacting(box(0, HEIGHT - 0.01, w, HEIGHT))
    bottom = um(band.bbox().bottom) if not band.is_empty() else None
    if bottom is None or min(abs(bottom - BAND_BOTTOM), abs(bottom - TALL_BAND_BOTTOM)) > 1e-6:
        problems.append(f"GDS band starts at {bottom} um, neither {BAND_BOTTOM} nor {TALL_BAND_BOTTOM} um")
        tall = False
    else:
        tall = abs(bottom - TALL_BAND_BOTTOM) < 1e-6
        expected = box(0, bottom, w, BAND_TOP)
        if not ((expected - band).is_empty() and (band - expected).is_empty()):
            problems.append(f"GDS band is not the box from y = {bottom:.2f} to {BAND_TOP} um across the cell")
    for island in (nwell - band).each():
        found = island.bbox()
        x1, y1, x2, y2 = um(found.left), um(found.bottom), um(found.right), um(found.top)
        low, high, side = TALL_ISLAND if tall and y2 > ISLAND[1] + 1e-6 else ISLAND
        if y1 < low - 1e-6 or y2 > high + 1e-6:
            problems.append(f"GDS island from y = {y1:.3f} to {y2:.3f} um leaves {low} to {high} um")
        margin = min(x1, w - x2)
        if margin < side - 1e-6:
            problems.append(f"GDS island lies {margin:.3f} um from a side edge, under {side} um")
        if tall and y2 > ISLAND[1] + 1e-6 and bottom is not None and bottom < TALL_BAND_BOTTOM - 1e-6:
            problems.append("GDS tall island in a cell whose band starts at the standard height")

    # edge strips
    activ = regions["Activ"]
    gate = activ & regions["GatPoly"]
    vdd_strip = box(-1, HEIGHT - VDD_STRIP, w + 1, HEIGHT + 1)
    vss_strip = box(-1, -1, w + 1, VSS_STRIP)
    if not (activ & vdd_strip & regions["pSD"]).is_empty() or not (activ & vdd_strip - nwell).is_empty() \
            or not (gate & vdd_strip).is_empty():
        problems.append(f"GDS has diffusion other than ntap within {VDD_STRIP} um of the VDD edge")
    if not (activ & vss_strip - regions["pSD"]).is_empty() or not (activ & vss_strip & nwell).is_empty() \
            or not (gate & vss_strip).is_empty():
        problems.append(f"GDS has diffusion other than ptap within {VSS_STRIP} um of the VSS edge")

    # ThickGateOx and its cut-outs
    # Magic's own ThickGateOx, thick diffusion bloated by TGO.a, may reach
    # past a side edge where a tap runs to it.
    oxide = regions["ThickGateOx"]
    whole = box(0, -OXIDE_OVER, w, HEIGHT + OXIDE_OVER)
    if not (oxide - box(-OXIDE_SIDE, -OXIDE_OVER, w + OXIDE_SIDE, HEIGHT + OXIDE_OVER)).is_empty():
        problems.append(f"GDS ThickGateOx reaches more than {OXIDE_SIDE} um past a side edge or "
                        f"{OXIDE_OVER} um past a rail edge")
    cutouts = (whole - oxide).merged()
    inner = box(CUTOUT_EDGE, CUTOUT_EDGE, w - CUTOUT_EDGE, HEIGHT - CUTOUT_EDGE)
    for cutout in cutouts.each():
        found = cutout.bbox()
        where = f"the cut-out at ({um(found.left):.3f}, {um(found.bottom):.3f})"
        if not (db.Region(cutout) - inner).is_empty():
            problems.append(f"GDS {where} lies within {CUTOUT_EDGE} um of a cell edge")
        if min(found.width(), found.height()) < nm(CUTOUT_LEAST) or \
                not db.Region(cutout).width_check(nm(CUTOUT_LEAST)).is_empty():
            problems.append(f"GDS {where} is narrower than {CUTOUT_LEAST} um (TGO.e)")
    thin = activ & cutouts
    if not (thin.sized(nm(CUTOUT_ACTIV)) - cutouts).is_empty():
        problems.append(f"GDS thin Activ lies within {CUTOUT_ACTIV} um of a cut-out's edge (TGO.b)")
    if not ((gate & cutouts).sized(nm(CUTOUT_GATE)) - cutouts).is_empty():
        problems.append(f"GDS thin gate lies within {CUTOUT_GATE} um of a cut-out's edge (TGO.d)")
    return tall


def judge(cell, gds, macro_lef, site_lef):
    macro = read_macro(macro_lef, cell)
    site = read_site(site_lef)
    layout, top, indices, regions = read_gds(gds, cell)
    problems = []
    check_lef(cell, macro, site, problems)
    width = macro["SIZE"][0]
    tall = check_gds(layout, top, indices, regions, width, problems)
    access = {}
    for name, pin in sorted(macro["pins"].items()):
        if pin.get("use") == "SIGNAL":
            access[name] = access_points(macro, width, name)
            if len(access[name]) < LEAST_ACCESS:
                problems.append(f"pin {name} has {len(access[name])} Via1 access points on the Metal2 tracks, "
                                f"fewer than {LEAST_ACCESS}")
    return problems, tall, access, width


def main(arguments):
    if len(arguments) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    cell, gds, macro_lef, site_lef = arguments
    try:
        problems, tall, access, width = judge(cell, gds, macro_lef, site_lef)
    except Undecided as error:
        print(f"template: {cell}: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"template: {cell}: {problem}")
    pins = ", ".join(f"{name} {len(points)}" for name, points in access.items()) or "no signal pins"
    print(f"template: {cell}: {round(width / SITE_WIDTH)} sites, {'tall' if tall else 'standard'} band, "
          f"access points {pins}, {'fail' if problems else 'pass'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
