#!/usr/bin/env python3

import os
import re
import sys

import klayout.db as db

LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}


def edit_gds(source, target, cell, change):
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(cell)
    change(layout, top)
    layout.write(target)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def add(name, *corners):
    def change(layout, top):
        top.shapes(layer(layout, name)).insert(db.DBox(*corners))
    return change


def replace(name, *corners):
    def change(layout, top):
        top.shapes(layer(layout, name)).clear()
        if corners:
            top.shapes(layer(layout, name)).insert(db.DBox(*corners))
    return change


def both(*changes):
    def change(layout, top):
        for each in changes:
            each(layout, top)
    return change


def oxide_with_hole(width, x1, y1, x2, y2):
    def change(layout, top):
        shapes = top.shapes(layer(layout, "ThickGateOx"))
        shapes.clear()
        region = db.Region(db.DBox(0, -0.43, width, 7.15).to_itype(layout.dbu)) - \
            db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
        shapes.insert(region)
    return change


def edit_text(source, target, pattern, replacement):
    with open(source) as f:
        text = f.read()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.S)
    if count != 1:
        raise SystemExit(f"cases.py: '{pattern}' not found in {source}")
    with open(target, "w") as f:
        f.write(changed)


def main(build, folder):
    os.makedirs(folder, exist_ok=True)
    gds = os.path.join(build, "gds")
    lef = os.path.join(build, "lef", "mostrand.lef")
    site = os.path.join(build, "lef", "site.lef")
    fill = os.path.join(gds, "fill.gds")

    def out(name):
        return os.path.join(folder, name)

    # VDDL on a Metal1 rail joined to the Metal2 rail
    edit_gds(fill, out("vddl_metal1.gds"), "fill",
             both(add("Metal1", 0, 1.53, 0.48, 1.83), add("Via1", 0.145, 1.585, 0.335, 1.775)))

    # VDDL Metal1 in the tap at and just inside 0.5 um from the VSS edge
    tap = os.path.join(gds, "tap.gds")
    for name, bottom in (("vddl_0p500", 0.50), ("vddl_0p495", 0.495)):
        edit_gds(tap, out(name + ".gds"), "tap",
                 both(add("Metal1", 0.86, bottom, 1.06, 1.83), add("Via1", 0.865, 1.585, 1.055, 1.775)))

    # a VDDL pin with Metal1 beside its rail
    edit_text(lef, out("vddl_pin_metal1.lef"), r"(MACRO fill\n.*?PIN VDDL\n.*?PORT\n)",
              "\\g<1>      LAYER Metal1 ;\n        RECT 0.100 1.530 0.380 1.830 ;\n")

    # the Metal2 rail 5 nm high, in the GDS and in the LEF
    edit_gds(fill, out("rail_high.gds"), "fill", replace("Metal2", 0, 1.535, 0.48, 1.835))
    edit_text(lef, out("rail_high.lef"), r"(MACRO fill\n.*?PIN VDDL\n.*?RECT 0\.000 )1\.530 0\.480 1\.830",
              r"\g<1>1.535 0.480 1.835")

    # a site and a macro 5 nm short
    edit_text(site, out("site_short.lef"), r"SIZE 0\.480 BY", "SIZE 0.475 BY")
    edit_text(lef, out("macro_short.lef"), r"(MACRO inv_x1\n.*?SIZE )1\.920 BY", r"\g<1>1.915 BY")

    # islands at and just past the side margins, standard and tall
    isolo = os.path.join(gds, "isolo_x1.gds")
    edit_gds(isolo, out("island_0p900.gds"), "isolo_x1", add("NWell", 0.90, 0.90, 2.0, 2.44))
    edit_gds(isolo, out("island_0p895.gds"), "isolo_x1", add("NWell", 0.895, 0.90, 2.0, 2.44))
    tall_band = replace("NWell", 0, 4.74, 5.76, 7.49)
    edit_gds(isolo, out("tall_1p250.gds"), "isolo_x1", both(tall_band, add("NWell", 1.25, 0.90, 2.5, 2.94)))
    edit_gds(isolo, out("tall_1p245.gds"), "isolo_x1", both(tall_band, add("NWell", 1.245, 0.90, 2.5, 2.94)))
    edit_gds(isolo, out("tall_in_standard.gds"), "isolo_x1", add("NWell", 1.25, 0.90, 2.5, 2.94))

    # a cut-out at TGO.e and 5 nm under it, 0.43 um from the edges, in the
    # tap, which has no diffusion there
    edit_gds(tap, out("cutout_0p860.gds"), "tap", oxide_with_hole(1.92, 0.43, 1.0, 1.29, 2.0))
    edit_gds(tap, out("cutout_0p855.gds"), "tap", oxide_with_hole(1.92, 0.43, 1.0, 1.285, 2.0))
    edit_gds(tap, out("cutout_edge.gds"), "tap", oxide_with_hole(1.92, 0.425, 1.0, 1.29, 2.0))

    # a pin with room for one via only
    edit_text(lef, out("one_access.lef"), r"(MACRO inv_x1\n.*?PIN A\n.*?LAYER Metal1 ;\n\s+RECT )[0-9. ]+;",
              r"\g<1>0.815 2.740 1.105 3.150 ;")

    # a garbled LEF
    edit_text(lef, out("garbled.lef"), r"(MACRO fill\n.*?SIZE 0\.480 BY 6\.720) ;", r"\g<1>")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
