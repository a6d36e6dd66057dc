set build build/block
file mkdir $build
set_thread_count 2

# views
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/site.lef
read_lef lef/mostrand.lef
read_liberty lib/mostrand_typ_3p30v_1p20v_25c.lib
read_verilog block/central.v
link_design central

# floorplan
# initialize_floorplan snaps the core to whole row heights from the die
# origin, so its rows are replaced by four of 80 sites, R0 and MX in turn,
# with the core corner on both track grids (1.92 um, 1.68 um). The cells'
# pins then keep their access points.
initialize_floorplan -site mostrand_hv \
    -die_area {0 0 42.24 30.24} \
    -core_area {1.92 6.72 40.32 26.88}
set block [ord::get_db_block]
set site [[lindex [$block getRows] 0] getSite]
foreach row [$block getRows] {
    odb::dbRow_destroy $row
}
set x [$block micronsToDbu 1.92]
set height [$site getHeight]
foreach index {0 1 2 3} orient {R0 MX R0 MX} {
    set y [expr {[$block micronsToDbu 1.68] + $index * $height}]
    odb::dbRow_create $block ROW_$index $site $x $y $orient HORIZONTAL 80 [$site getWidth]
}
$block setCoreArea [odb::new_Rect $x [$block micronsToDbu 1.68] \
    [expr {$x + 80 * [$site getWidth]}] [expr {[$block micronsToDbu 1.68] + 4 * $height}]]

# tracks
# The platform's track script puts Metal2 at 0.42 um and Metal3 at
# 0.48 um, which misses the cells' access points, so the tracks follow
# the site instead.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# taps and end caps
tapcell -tapcell_master tap -endcap_master tap -distance 17

# pins
set_io_pin_constraint -pin_names {TXEN STATUS[0] STATUS[1]} -region left:*
set_io_pin_constraint -pin_names {ISO TXOFF S[0] S[1]} -region right:*
place_pins -hor_layers Metal3 -ver_layers Metal4

# placement
global_placement -density 0.5
detailed_placement
check_placement -verbose

# tap distance
# signoff's early check cannot run on a library, so the flow holds every
# placed cell to the kit's latch-up distance itself.
source block/taps.tcl
puts [taps::check [taps::rows_of $block]]
write_db $build/placed.odb

# fill and supplies
filler_placement fill
check_placement -verbose
source block/supplies.tcl

# VDD and VSS grid
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name supply -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid supply -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid supply -layer Metal4 -width 0.60 -pitch 19.20 -offset 4.80 \
    -spacing 1.92 -nets {VDD VSS}
add_pdn_connect -grid supply -layers {Metal1 Metal4}
pdngen

# VDDL rails
# pdngen finds no VDDL shapes on Metal2 to connect to, so each row's rail
# gets a special wire of its own before the straps are made. The rail lies
# 1.68 um from the row's VSS edge, which is the top edge in an MX row.
set tech [ord::get_db_tech]
set metal2 [$tech findLayer Metal2]
set vddl [$block findNet VDDL]
set rails [odb::dbSWire_create $vddl ROUTED]
set half_width [$block micronsToDbu 0.15]
foreach row [$block getRows] {
    set box [$row getBBox]
    set offset [$block micronsToDbu 1.68]
    if {[$row getOrient] eq "MX"} {
        set centre [expr {[$box yMax] - $offset}]
    } else {
        set centre [expr {[$box yMin] + $offset}]
    }
    odb::dbSBox_create $rails $metal2 [$box xMin] [expr {$centre - $half_width}] \
        [$box xMax] [expr {$centre + $half_width}] STRIPE
}

# VDDL straps
# The second pass holds the first pass's shapes and the rails above as an
# existing grid, and the straps come from a grid of their own, which
# connects them to those rails.
pdngen -reset
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDL
define_pdn_grid -name existing -existing
define_pdn_grid -name vddl -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid vddl -layer Metal4 -width 0.60 -pitch 19.20 -offset 14.40 -nets VDDL
add_pdn_connect -grid vddl -layers {Metal2 Metal4}
pdngen

# routing
set_routing_layers -signal Metal2-Metal5
tee -file $build/route.log {global_route -verbose}
tee -file $build/route.log -append \
    "detailed_route -output_drc $build/route_drc.rpt -verbose 1"
check_placement -verbose

# results
write_db $build/routed.odb
write_def $build/routed.def
write_verilog $build/routed.v
