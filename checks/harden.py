#!/usr/bin/env python3

import json
import math
import os
import sys

import klayout.db as db

from cell_layout import Undecided, layer_indices, read_layout

USAGE = "usage: harden.py CELL GDS SCHEMATIC REPORT"

LIMIT_UM = 1.0

# the kit's GDS layers that the deck reads
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1 text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2 text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
}

# the tap ring that each kind of pair needs
RING = {"PMOS": "ntap1", "NMOS": "ptap1"}


# schematic

def schematic_models(path, cell):
    """The models of the transistors in the cell's subcircuit."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise Undecided(f"cannot read the schematic {path}: {error.strerror}")
    models = []
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return models
        elif inside and keyword.startswith("m"):
            if len(words) < 6:
                raise Undecided(f"{path}: the device line '{line.strip()}' has no model")
            models.append(words[5])
    raise Undecided(f"{path} has no complete .subckt {cell}")


def needed_layers(models):
    needed = ["Metal1"]
    if models:
        needed += ["Activ", "GatPoly", "Cont"]
    if any("pmos" in model for model in models):
        needed += ["pSD", "NWell"]
    return needed


# layout

def derive(layer):
    """Gates, sources and drains, and taps, from regions of the drawn
    layers. A source or drain touches a gate and a tap does not."""
    gate = layer["Activ"] & layer["GatPoly"]
    diffusion = layer["Activ"] - layer["GatPoly"]
    p_diffusion = diffusion & layer["pSD"]
    n_diffusion = diffusion - layer["pSD"]
    beside_gate = gate.sized(1)
    p_sd = p_diffusion.interacting(beside_gate)
    n_sd = n_diffusion.interacting(beside_gate)
    return {
        "p_gate": gate & layer["pSD"],
        "n_gate": gate - layer["pSD"],
        "p_sd": p_sd,
        "n_sd": n_sd,
        "ntap1": (n_diffusion - n_sd) & layer["NWell"],
        "ptap1": (p_diffusion - p_sd) - layer["NWell"],
    }


def extract(layout, top, indices):
    """The circuit of the top cell and the net extraction that holds its
    shapes."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    layer = {name: l2n.make_layer(index, name) for name, index in indices.items() if "text" not in name}
    text = {name: l2n.make_text_layer(index, name) for name, index in indices.items() if "text" in name}
    derived = derive(layer)
    for name, region in derived.items():
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                        {"SD": derived["p_sd"], "G": derived["p_gate"], "P": layer["GatPoly"]})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": derived["n_sd"], "G": derived["n_gate"], "P": layer["GatPoly"]})

    # connectivity
    for name in ("p_sd", "n_sd", "ntap1", "ptap1"):
        l2n.connect(derived[name])
        l2n.connect(derived[name], layer["Cont"])
    l2n.connect(layer["GatPoly"])
    l2n.connect(layer["GatPoly"], layer["Cont"])
    for lower, upper in (("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2")):
        l2n.connect(layer[lower])
        l2n.connect(layer[lower], layer[upper])
    l2n.connect(layer["Metal2"])
    l2n.connect(layer["Metal1"], text["Metal1 text"])
    l2n.connect(layer["Metal2"], text["Metal2 text"])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise Undecided(f"the extraction gave no circuit {top.name}")
    return l2n, circuit, derived


# transistors, pairs and inverters

def transistors(circuit):
    """The extracted fingers grouped into transistors: one entry for each
    kind, gate net and pair of source and drain nets."""
    groups = {}
    for device in circuit.each_device():
        kind = device.device_class().name
        nets = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            if net is None:
                raise Undecided(f"a {kind} finger has its {terminal.name} on no net")
            nets[terminal.name] = net.expanded_name()
        key = (kind, nets["G"], tuple(sorted((nets["S"], nets["D"]))))
        groups.setdefault(key, []).append(device)
    return [{"kind": kind, "gate": gate, "diffusion": list(diffusion), "devices": devices}
            for (kind, gate, diffusion), devices in sorted(groups.items(), key=lambda item: item[0])]


def cross_coupled(transistors):
    """Pairs of one kind, each transistor with its gate on the other's
    source or drain. The drains of a pair are the two gates' nets."""
    pairs = []
    for first in range(len(transistors)):
        for second in range(first + 1, len(transistors)):
            a = transistors[first]
            b = transistors[second]
            if a["kind"] == b["kind"] and a["gate"] != b["gate"] \
                    and a["gate"] in b["diffusion"] and b["gate"] in a["diffusion"]:
                pairs.append({"kind": a["kind"], "drains": sorted([b["gate"], a["gate"]]),
                              "devices": a["devices"] + b["devices"]})
    return pairs


def inverters(transistors):
    """Input and output of each NMOS and PMOS that share a gate and a
    diffusion net other than the gate's."""
    found = []
    for n in transistors:
        if n["kind"] != "NMOS":
            continue
        for p in transistors:
            if p["kind"] != "PMOS" or p["gate"] != n["gate"]:
                continue
            for output in sorted(set(n["diffusion"]) & set(p["diffusion"])):
                if output != n["gate"]:
                    entry = {"input": n["gate"], "output": output}
                    if entry not in found:
                        found.append(entry)
    return found


def opposite_nodes(pairs, inverters):
    """Each pair of nodes of opposite sense once, sorted by name."""
    nodes = []
    for pair in pairs:
        nodes.append(tuple(pair["drains"]))
    for inverter in inverters:
        nodes.append(tuple(sorted((inverter["input"], inverter["output"]))))
    return sorted(set(nodes))


# geometry

def footprint(l2n, devices):
    """The gates, sources and drains of the devices given."""
    region = db.Region()
    for device in devices:
        for terminal in device.device_class().terminal_definitions():
            for reference in device.net_for_terminal(terminal.id()).each_terminal():
                if reference.device().id() == device.id() and reference.terminal_id() == terminal.id():
                    for shapes in l2n.shapes_of_terminal(reference).values():
                        region += shapes
    return region.merged()


def segment_distance(a, b):
    """Least distance between two edges that do not cross, in database
    units."""
    def point_to_segment(point, edge):
        x, y = point.x, point.y
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        dx, dy = x2 - x1, y2 - y1
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
        return math.hypot(x - (x1 + t * dx), y - (y1 + t * dy))
    return min(point_to_segment(a.p1, b), point_to_segment(a.p2, b),
               point_to_segment(b.p1, a), point_to_segment(b.p2, a))


def least_distance(first, second):
    """Least distance between two regions in database units, 0 where they
    touch or overlap."""
    if first.is_empty() or second.is_empty():
        raise ValueError("least_distance needs two regions with shapes")
    if not first.interacting(second).is_empty():
        return 0.0
    return min(segment_distance(a, b) for a in first.edges() for b in second.edges())


def rings(taps):
    """The holes of a tap region's polygons, one region each."""
    holes = []
    for polygon in taps.merged().each():
        for hole in range(polygon.holes()):
            holes.append(db.Region(db.Polygon([point for point in polygon.each_point_hole(hole)])))
    return holes


def inside_a_ring(region, holes):
    return any((region - hole).is_empty() for hole in holes)


# judging

def judge(cell, gds, schematic):
    models = schematic_models(schematic, cell)
    layout, top = read_layout(gds, cell)
    indices = layer_indices(layout, LAYERS, needed_layers(models), "the cell's schematic needs")
    l2n, circuit, derived = extract(layout, top, indices)
    dbu = layout.dbu

    found = transistors(circuit)
    if len(found) != len(models):
        raise Undecided(f"the layout gives {len(found)} transistors and the schematic {len(models)}, "
                        "so pairs and inverters cannot be told")

    # unnamed nets go by their expanded names, such as $3
    nets = {each.expanded_name(): each for each in circuit.each_net()}

    def net(name):
        if name not in nets:
            raise Undecided(f"no net {name} in the extracted circuit")
        return nets[name]

    def diffusion(name, kinds=("p_sd", "n_sd")):
        region = db.Region()
        for kind in kinds:
            region += l2n.shapes_of_net(net(name), derived[kind], True)
        return region.merged()

    taps = derive({name: db.Region(top.begin_shapes_rec(index))
                   for name, index in indices.items() if "text" not in name})
    violations = []

    # rings
    pairs = cross_coupled(found)
    for pair in pairs:
        kind = pair["kind"]
        ring = RING[kind]
        pair["ring"] = ring
        pair["closed"] = inside_a_ring(footprint(l2n, pair.pop("devices")), rings(taps[ring]))
        if not pair["closed"]:
            violations.append(f"the {kind} pair on {pair['drains'][0]} and {pair['drains'][1]} "
                              f"lies in no closed {ring} ring")

    # spacing
    spacings = []
    for first, second in opposite_nodes(pairs, inverters(found)):
        entry = {"nodes": [first, second], "limit_um": LIMIT_UM}
        regions = [diffusion(first), diffusion(second)]
        if any(region.is_empty() for region in regions):
            entry["spacing_um"] = None
            entry["note"] = "a node without diffusion"
        else:
            spacing = round(least_distance(*regions) * dbu, 4)
            entry["spacing_um"] = spacing
            if spacing < LIMIT_UM - 1e-9:
                violations.append(f"{first} and {second} are of opposite sense and their diffusions "
                                  f"lie {spacing:.3f} um apart, under {LIMIT_UM:.3f} um")
        spacings.append(entry)

    measured = [entry["spacing_um"] for entry in spacings if entry["spacing_um"] is not None]
    return {
        "cell": cell,
        "gds": gds,
        "transistors": [{"kind": each["kind"], "gate": each["gate"], "diffusion": each["diffusion"],
                         "fingers": len(each["devices"])} for each in found],
        "pairs": pairs,
        "inverters": inverters(found),
        "spacings": spacings,
        "least_spacing_um": min(measured) if measured else None,
        "violations": violations,
        "verdict": "fail" if violations else "pass",
    }


def main(arguments):
    if len(arguments) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    cell, gds, schematic, report = arguments
    try:
        result = judge(cell, gds, schematic)
    except Undecided as error:
        print(f"harden: {cell}: {error}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(report)), exist_ok=True)
    with open(report, "w") as target:
        json.dump(result, target, indent=2)
        target.write("\n")
    for violation in result["violations"]:
        print(f"harden: {cell}: {violation}")
    least = result["least_spacing_um"]
    print(f"harden: {cell}: {len(result['pairs'])} cross-coupled pairs, "
          f"{len(result['spacings'])} pairs of opposite-sense nodes, least spacing "
          f"{'none' if least is None else f'{least:.3f} um'}, {result['verdict']}")
    return 1 if result["violations"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
