KIT ?= ihp-sg13g2
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
FLOORPLANS := lsup_x1_floorplan lsdn_x1_floorplan
GDS := $(FLOORPLANS:%=build/floorplans/gds/%.gds)

.PHONY: floorplans
.SECONDEXPANSION:
.DELETE_ON_ERROR:

floorplans: $(GDS)
	signoff run tests/cases/floorplans.toml --only drc,abutment -v

$(GDS): build/floorplans/gds/%.gds: tests/cases/$$*/$$*.tcl cells/template.tcl cells/devices.tcl cells/build.tcl
	@mkdir -p build/log
	@BUILD_DIR=build/floorplans CELL_DIR=tests/cases/$* CELL=$* $(MAGIC) cells/build.tcl \
	  > build/log/mag_$*.log 2>&1 \
	  || { grep '^mag:' build/log/mag_$*.log >&2; echo "floorplan $* failed" >&2; exit 1; }
