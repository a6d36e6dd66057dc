kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["tap", "fill", "inv_x1", "lsup_x1_floorplan", "lsdn_x1_floorplan"]
layout = "build/floorplans/gds/{cell}.gds"
lef = ["build/floorplans/mag/{cell}.lef", "lef/site.lef"]
tap = "tap"

[[cell]]
name = "tap"
layout = "build/gds/tap.gds"
lef = ["build/mag/tap.lef", "lef/site.lef"]

[[cell]]
name = "fill"
layout = "build/gds/fill.gds"
lef = ["build/mag/fill.lef", "lef/site.lef"]

[[cell]]
name = "inv_x1"
layout = "build/gds/inv_x1.gds"
lef = ["build/mag/inv_x1.lef", "lef/site.lef"]
