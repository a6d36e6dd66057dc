FLOORPLANS := lsup_x1_floorplan lsdn_x1_floorplan
GDS := $(FLOORPLANS:%=build/floorplans/gds/%.gds)

.PHONY: floorplans
.SECONDEXPANSION:
.DELETE_ON_ERROR:

floorplans: $(GDS)
	signoff run tests/cases/floorplans.toml --only drc,abutment -v

$(GDS): build/floorplans/gds/%.gds: tests/cases/$$*/$$*.tcl tests/cases/$$*/$$*.cdl cells/template.tcl cells/devices.tcl cells/build.tcl cells/draw.sh cells/oxide.py
	@cells/draw.sh $* tests/cases/$* build/floorplans
