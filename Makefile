KIT ?= ihp-sg13g2
CONFIG := signoff/mostrand.toml
CELLS := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' $(CONFIG) | tr -d '",')
export MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc

DRIVERS := sg13g2_buf_1
GDS := $(CELLS:%=build/gds/%.gds)
TEMPLATE := cells/template.tcl cells/devices.tcl cells/build.tcl cells/draw.sh cells/oxide.py

.PHONY: all mag lef extract lib verilog harden template block block-gds block-picture signoff test floorplans update kit kit-netlists clean
.SECONDEXPANSION:
.DELETE_ON_ERROR:

all: signoff

kit:
	@if [ -z "$(PDK_ROOT)" ]; then \
	  echo "PDK_ROOT is not set; it must name the folder that holds $(KIT)" >&2; exit 1; fi
	@if [ "$(KIT)" != "ihp-sg13g2" ]; then \
	  echo "mostrand is drawn for ihp-sg13g2 only; KIT=$(KIT) is refused" >&2; exit 1; fi
	@if [ ! -r "$(MAGICRC)" ]; then \
	  echo "no Magic set-up for $(KIT) at $(MAGICRC)" >&2; exit 1; fi

mag: $(GDS)

$(GDS): build/gds/%.gds: $(TEMPLATE) $$(wildcard cells/$$*/$$*.tcl cells/$$*/$$*.cdl) | kit
	@cells/draw.sh $* cells/$* build

lef: build/lef/mostrand.lef

build/lef/mostrand.lef: $(GDS) cells/lef.tcl
	tclsh cells/lef.tcl $(CELLS)

# The toggle bench drives its cell from the kit's buffer, extracted the
# same way as the cells.
extract: $(GDS)
	signoff extract $(CONFIG)
	signoff extract $(CONFIG) $(DRIVERS)

lib: extract lef
	tclsh char/char.tcl $(CELLS)
	tclsh char/liberty.tcl $(CELLS)

verilog: lib
	tclsh char/specify.tcl $(CELLS)

# The hardening deck runs on every cell each time and writes
# build/harden/CELL.json. It has no file target, because a report left by a
# failed run must not count as up to date.
harden: mag
	@if [ -z "$(PYTHON_EXE)" ]; then \
	  echo "PYTHON_EXE is not set; it must name a Python with the klayout module" >&2; exit 1; fi
	@status=0; for cell in $(CELLS); do \
	  $(PYTHON_EXE) checks/harden.py $$cell build/gds/$$cell.gds cells/$$cell/$$cell.cdl \
	    build/harden/$$cell.json || status=1; \
	done; exit $$status

# The template check holds each cell's GDS and built LEF to the numbers of
# doc/template.rst, and runs on every cell each time for the same reason.
template: mag lef
	@if [ -z "$(PYTHON_EXE)" ]; then \
	  echo "PYTHON_EXE is not set; it must name a Python with the klayout module" >&2; exit 1; fi
	@status=0; for cell in $(CELLS); do \
	  $(PYTHON_EXE) checks/template.py $$cell build/gds/$$cell.gds build/lef/mostrand.lef \
	    build/lef/site.lef || status=1; \
	done; exit $$status

# The block is placed and routed from the committed LEF and Liberty, and its
# GDS is merged from the cells' GDS, which carry the full ThickGateOx. The
# last run's results are removed first, so that a failed run leaves no
# database for the routed check to read.
BLOCK := build/block
BLOCK_LEF := lef/site.lef lef/mostrand.lef

block: $(BLOCK)/routed.def

$(BLOCK)/routed.def: block/flow.tcl block/supplies.tcl block/central.v $(BLOCK_LEF) \
		lib/mostrand_typ_3p30v_1p20v_25c.lib | kit
	@mkdir -p $(BLOCK)
	@rm -f $(BLOCK)/placed.odb $(BLOCK)/routed.*
	@openroad -exit -no_init -no_splash block/flow.tcl > $(BLOCK)/flow.log 2>&1 \
	  || { tail -20 $(BLOCK)/flow.log; echo "block: openroad failed, see $(BLOCK)/flow.log" >&2; exit 1; }
	@grep 'Number of violations' $(BLOCK)/route.log | tail -1
	@grep 'Total wire length =' $(BLOCK)/route.log | tail -1

block-gds: $(BLOCK)/routed.gds

$(BLOCK)/routed.gds: $(BLOCK)/routed.def block/merge.py $(GDS) $(BLOCK_LEF)
	@if [ -z "$(PYTHON_EXE)" ]; then \
	  echo "PYTHON_EXE is not set; it must name a Python with the klayout module" >&2; exit 1; fi
	$(PYTHON_EXE) block/merge.py $< build/gds $@ $(BLOCK_LEF)

block-picture: $(BLOCK)/routed.png

$(BLOCK)/routed.png: $(BLOCK)/routed.gds block/picture.py
	$(PYTHON_EXE) block/picture.py $< $@

signoff: mag lef extract lib verilog harden template block block-gds
	signoff run $(CONFIG)

# The kit's LevelUp, which the critical-charge bench runs beside lsup_x1,
# extracted through signoff/kit.toml and given the library's port names.
kit-netlists: build/kit/sg13g2_LevelUp.spice

build/kit/sg13g2_LevelUp.spice: signoff/kit.toml benches/kit_netlist.tcl | kit
	signoff extract signoff/kit.toml sg13g2_LevelUp
	tclsh benches/kit_netlist.tcl build/extracted/sg13g2_LevelUp.spice $@ i=A o=Y iovdd=VDD vdd=VDDL vss=VSS

update: lef verilog
	cp build/lef/mostrand.lef build/lef/site.lef lef/
	mkdir -p lib
	cp build/lib/*.lib lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/; done

# The characteriser's tests compare the committed Liberty with the extracted
# netlists, the benches' tests run on the extracted cells, the template
# check's tests read the built LEF and the gate-level test reads the routed
# block, so the tests need those first.
test: extract lef block
	tclsh tests/all.tcl

floorplans: mag
	$(MAKE) -f tests/cases/floorplans.mk

clean:
	rm -rf build
