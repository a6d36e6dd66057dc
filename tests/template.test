package require tcltest 2.5
namespace import ::tcltest::*

namespace eval template_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases]
    variable saved {}

    # Each bounded row of template::rule_rows, with the template variable
    # behind it and the way that variable moves to break the row's rule.
    variable moves {
        {island to band}                  NW.b1 island_top     up
        {island to VSS edge, both rows}   NW.b1 island_bottom  down
        {island to side edge, both cells} NW.b1 island_side    down
        {island over a thick PMOS finger} NW.c1 island_finger  up
        {tall island to its band}         NW.b1 tall_island_top up
        {tall island to a standard band across a side edge} NW.b1 tall_island_side down
        {thin ring inside a tall island}  NW.e  thin_ring_inset down
        {ringed thin finger to its ring}  pSD.d1+pSD.i thin_ring_finger up
        {VSS edge tap to island}          NW.f1 island_bottom  down
        {band over the VDD edge tap}      NW.e1 band_over      down
        {VDD edge tap inset}              NW.e1 edge_tap_inset down
        {ring to the band's lower edge}   NW.e1 ring_to_band   down
        {VDD edge tap to other diffusion} Act.b vdd_strip      down
        {VSS edge tap to other diffusion} Act.b vss_strip      down
        {VDD edge taps of two rows}       Act.b edge_tap_inset down
        {cut-out to edge, both cells}     TGO.f cutout_edge    down
        {cut-out width and height}        TGO.e cutout_least   down
        {cut-out around thin Activ}       TGO.b cutout_activ   down
        {cut-out around thin gate}        TGO.d cutout_gate    down
        {oxide past an edge tap}          TGO.a oxide_over     down
        {rail width}                      M1.a  rail_width     down
        {VDDL rail width}                 M2.a  vddl_width     down
    }

    # Each rule row with its value and bound worked out by hand from
    # doc/template.rst and the kit's DRC table, apart from the template.
    variable expected {
        {row height in tracks}            {whole tracks} 16   16
        {island to band}                  NW.b1 1.80 1.80
        {island to VSS edge, both rows}   NW.b1 1.80 1.80
        {island to side edge, both cells} NW.b1 1.80 1.80
        {island over a thick PMOS finger} NW.c1 0.62 0.62
        {tall island to its band}         NW.b1 1.80 1.80
        {tall island to a standard band across a side edge} NW.b1 1.803 1.80
        {thin ring inside a tall island}  NW.e  0.24 0.24
        {ringed thin finger to its ring}  pSD.d1+pSD.i 0.33 0.33
        {VSS edge tap to island}          NW.f1 0.75 0.62
        {band over the VDD edge tap}      NW.e1 0.62 0.62
        {VDD edge tap inset}              NW.e1 0.62 0.62
        {ring to the band's lower edge}   NW.e1 0.62 0.62
        {VDD edge tap to other diffusion} Act.b 0.45 0.21
        {VSS edge tap to other diffusion} Act.b 0.21 0.21
        {VDD edge taps of two rows}       Act.b 0.28 0.21
        {cut-out to edge, both cells}     TGO.f 0.86 0.86
        {cut-out width and height}        TGO.e 0.86 0.86
        {cut-out around thin Activ}       TGO.b 0.27 0.27
        {cut-out around thin gate}        TGO.d 0.34 0.34
        {oxide past an edge tap}          TGO.a 0.28 0.27
        {rail width}                      M1.a  0.48 0.16
        {VDDL rail width}                 M2.a  0.30 0.20
    }
}

source [file join $template_cases::root cells template.tcl]

proc template_cases::kit {} {
    variable kit
    if {![info exists kit]} {
        set kit [template::kit_rules [file join $::env(PDK_ROOT) ihp-sg13g2 \
            libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]]
    }
    return $kit
}

proc template_cases::save {} {
    variable saved [dict create]
    foreach name [info vars ::template::*] {
        dict set saved $name [set $name]
    }
}

proc template_cases::restore {} {
    variable saved
    dict for {name value} $saved {
        set $name $value
    }
}

proc template_cases::failures_for {item rule} {
    return [lsearch -all -inline -glob [template::rule_failures [kit]] "$item is * $rule *"]
}

proc template_cases::row {item rule} {
    foreach row [template::rule_rows [kit]] {
        if {[lindex $row 0] eq $item && [lindex $row 2] eq $rule} {
            return $row
        }
    }
    error "template::rule_rows has no row for $item against $rule"
}

# Moves one template variable by the kit's grid, one step at a time, until
# the row's value first lies beyond its bound, and returns the failures named
# for that row there. A row drawn at its limit is broken by the first 5 nm
# step and a row with margin walks to its limit first. The walk reads the row
# values rather than the failures, so a lax check in rule_failures shows up.
proc template_cases::past_limit {item rule name direction} {
    set grid [dict get [kit] grid]
    set sign [dict get {up 1 down -1} $direction]
    set start [set ::template::$name]
    for {set steps 1} {$steps <= 1000} {incr steps} {
        set ::template::$name [expr {$start + $sign * $steps * $grid}]
        lassign [row $item $rule] - value - bound
        if {$value < $bound - 1e-6} {
            return [failures_for $item $rule]
        }
    }
    error "$name moved $direction from $start by [expr {1000 * $grid}] um and $item stays within $rule"
}

# template as drawn
test template-1.1 {the kit's rule table is readable} -body {
    dict exists [template_cases::kit] NW_b1
} -result 1

test template-1.2 {the template as drawn meets every kit rule} -body {
    template::rule_failures [template_cases::kit]
} -result {}

test template-1.3 {every bounded rule row has a case past its limit} -body {
    set rows {}
    foreach row [template::rule_rows [template_cases::kit]] {
        lassign $row item value rule bound
        if {$rule ne "whole tracks"} {
            lappend rows [list $item $rule]
        }
    }
    set cases {}
    foreach {item rule name direction} $template_cases::moves {
        lappend cases [list $item $rule]
    }
    list without_case [lmap row $rows {if {$row in $cases} continue; set row}] \
        without_row [lmap case $cases {if {$case in $rows} continue; set case}]
} -result {without_case {} without_row {}}

# just past each limit
set number 0
foreach {item rule name direction} $template_cases::moves {
    test template-2.[incr number] "$item fails $rule when $name moves $direction past the limit" -setup {
        template_cases::save
    } -body {
        template_cases::past_limit $item $rule $name $direction
    } -cleanup {
        template_cases::restore
    } -match glob -result [list "$item is * um, below $rule * um"]
}

test template-2.[incr number] {an island 1.795 um from the band fails NW.b1} -setup {
    template_cases::save
} -body {
    set template::island_top [expr {$template::band_bottom - 1.795}]
    template_cases::failures_for "island to band" NW.b1
} -cleanup {
    template_cases::restore
} -result {{island to band is 1.795 um, below NW.b1 1.800 um}}

# The six rows with margin, each set one grid step past the kit's value and
# then at it. Two VDD edge taps move together, so their gap steps by 0.01 um
# for each 5 nm step of the inset.
foreach {item rule name past at message} {
    {VSS edge tap to island}          NW.f1 island_bottom  0.765 0.77 {0.615 um, below NW.f1 0.620 um}
    {VDD edge tap to other diffusion} Act.b vdd_strip      0.355 0.36 {0.205 um, below Act.b 0.210 um}
    {VDD edge taps of two rows}       Act.b edge_tap_inset 0.58  0.585 {0.200 um, below Act.b 0.210 um}
    {oxide past an edge tap}          TGO.a oxide_over     0.415 0.42 {0.265 um, below TGO.a 0.270 um}
    {rail width}                      M1.a  rail_width     0.155 0.16 {0.155 um, below M1.a 0.160 um}
    {VDDL rail width}                 M2.a  vddl_width     0.195 0.20 {0.195 um, below M2.a 0.200 um}
} {
    test template-2.[incr number] "$item fails $rule with $name at $past" -setup {
        template_cases::save
    } -body {
        set template::$name $past
        template_cases::failures_for $item $rule
    } -cleanup {
        template_cases::restore
    } -result [list "$item is $message"]

    test template-2.[incr number] "$item passes $rule with $name at $at" -setup {
        template_cases::save
    } -body {
        set template::$name $at
        template_cases::failures_for $item $rule
    } -cleanup {
        template_cases::restore
    } -result {}
}

test template-2.[incr number] {a row height off the track grid fails} -setup {
    template_cases::save
} -body {
    set template::row_height [expr {$template::row_height + [dict get [template_cases::kit] grid]}]
    lsearch -inline -glob [template::rule_failures [template_cases::kit]] "row height in tracks is *"
} -cleanup {
    template_cases::restore
} -match glob -result "row height in tracks is *, not $template::tracks"

# exactly at each limit
test template-3.1 {an island 1.80 um from the band passes NW.b1} -setup {
    template_cases::save
} -body {
    set template::island_top [expr {$template::band_bottom - 1.80}]
    template_cases::failures_for "island to band" NW.b1
} -cleanup {
    template_cases::restore
} -result {}

# The rows the template draws at their limit are read from the kit's table.
# When the table cannot be read, template-1.1 already fails.
set number 1
if {![catch {template::rule_rows [template_cases::kit]} rows]} {
    foreach row $rows {
        lassign $row item value rule bound
        if {$rule eq "whole tracks" || abs($value - $bound) > 1e-6} {
            continue
        }
        test template-3.[incr number] "$item at the $rule limit passes" -body {
            template_cases::failures_for $item $rule
        } -result {}
    }
}

# kit rule table errors
test template-4.1 {a missing rule table is an error} -body {
    template::kit_rules [file join $template_cases::cases no_such_folder rules.json]
} -returnCodes error -match glob -result "no kit rule table at */no_such_folder/rules.json"

test template-4.2 {a garbled rule table is an error} -body {
    template::kit_rules [file join $template_cases::cases rules_garbled.json]
} -returnCodes error -match glob -result "cannot read the kit rule table */rules_garbled.json: *"

test template-4.3 {a rule table without drc_rules is an error} -body {
    template::kit_rules [file join $template_cases::cases rules_without_drc_rules.json]
} -returnCodes error -match glob -result "the kit rule table */rules_without_drc_rules.json has no drc_rules"

test template-4.4 {a rule table without NW_b1 is an error naming NW_b1} -body {
    set rules [template::kit_rules [file join $template_cases::cases rules_without_nw_b1.json]]
    template::rule_failures $rules
} -returnCodes error -result "the kit's rule table has no NW_b1"

# independent numbers
test template-5.1 {every rule row has a number worked out by hand} -body {
    set rows [lmap row [template::rule_rows [template_cases::kit]] {list [lindex $row 0] [lindex $row 2]}]
    set hand [lmap {item rule value bound} $template_cases::expected {list $item $rule}]
    list [lmap row $rows {if {$row in $hand} continue; set row}] \
        [lmap row $hand {if {$row in $rows} continue; set row}]
} -result {{} {}}

set number 1
foreach {item rule value bound} $template_cases::expected {
    test template-5.[incr number] "$item is $value against $rule $bound" -body {
        lassign [template_cases::row $item $rule] - got - limit
        format "%.3f %.3f" $got $limit
    } -result [format "%.3f %.3f" $value $bound]
}

# least positive value
test template-6.1 {the least positive value is found with the least first} -body {
    template::least_positive {-0.2 0.28 0.76}
} -result 0.28

test template-6.2 {the least positive value is found with the least last} -body {
    template::least_positive {0.76 -0.2 0.28}
} -result 0.28

test template-6.3 {zero is not a positive value} -body {
    template::least_positive {0 0.48}
} -result 0.48

test template-6.4 {a list without a positive value is an error} -body {
    template::least_positive {0 -0.2}
} -returnCodes error -result {no positive value among 0 -0.2}

test template-6.5 {two VDD edge taps inset 0.62 um leave 0.28 um at the nearest offset} -body {
    format %.3f [template::edge_tap_gap]
} -result 0.280

# tall island, its band and the thin ring
# Magic's box and paint and the device procedures are stood in for by
# recorders, so that the drawing procedures run in tclsh and a case reads
# back what they drew.
namespace eval template_cases {
    variable drawn {}
    variable box {}
}
namespace eval sg13g2 {
    variable ruleset {contact_size 0.16 diff_surround 0.07}
}
namespace eval devices {}

proc ::box {values x1 y1 x2 y2} {
    set template_cases::box [lmap value [list $x1 $y1 $x2 $y2] {string map {um {}} $value}]
}

proc ::paint {layer} {
    lappend template_cases::drawn [list $layer {*}[lmap value $template_cases::box {format %.2f $value}]]
}

foreach kind {ntap lv_ntap} {
    proc devices::$kind {x1 y1 x2 y2 centres} \
        "lappend ::template_cases::drawn \[list $kind \$x1 \$y1 \$x2 \$y2\]"
}
proc devices::via1 {x y {direction vertical}} {
    lappend template_cases::drawn [list via1 $x $y]
}
proc devices::contacts_along {x1 y1 x2 y2} {
    return {}
}

# A cell of the given width in sites with its band drawn, as template::begin
# and template::band leave it.
proc template_cases::cell {sites variant} {
    variable drawn
    set template::width [expr {$sites * $template::site_width}]
    set template::tall_islands {}
    set template::band_drawn ""
    template::band $variant
    set drawn {}
}

proc template_cases::nwell {} {
    variable drawn
    return [lmap shape $drawn {if {[lindex $shape 0] ne "nwell"} continue; set shape}]
}

# 29 sites are 13.92 um, so the right limit of a tall island is 12.67 um.
test template-7.1 {a tall island 1.245 um from the left edge is refused} -setup {
    template_cases::cell 29 tall
} -body {
    template::tall_island 1.245 12.67
} -returnCodes error -result {tall island 1.245 to 12.67 lies within 1.25 um of a side edge}

test template-7.2 {a tall island 1.245 um from the right edge is refused} -setup {
    template_cases::cell 29 tall
} -body {
    template::tall_island 1.25 12.675
} -returnCodes error -result {tall island 1.25 to 12.675 lies within 1.25 um of a side edge}

test template-7.3 {a tall island 1.25 um from both side edges is drawn from 0.90 to 2.94 um} -setup {
    template_cases::cell 29 tall
} -body {
    template::tall_island 1.25 12.67
    template_cases::nwell
} -result {{nwell 1.25 0.90 12.67 2.94}}

test template-7.4 {a tall island in a cell with the standard band is refused} -setup {
    template_cases::cell 29 standard
} -body {
    template::tall_island 1.25 12.67
} -returnCodes error -result {a tall island needs the band from 4.74 um, drawn by template::band tall}

test template-7.5 {a tall island before any band is refused} -setup {
    template_cases::cell 29 standard
    set template::band_drawn ""
} -body {
    template::tall_island 1.25 12.67
} -returnCodes error -result {a tall island needs the band from 4.74 um, drawn by template::band tall}

test template-7.6 {the tall band starts at 4.74 um and the standard one at 4.24 um} -body {
    set bands {}
    foreach variant {tall standard} {
        template_cases::cell 4 standard
        template::band $variant
        lappend bands [template_cases::nwell]
    }
    set bands
} -result {{{nwell 0.00 4.74 1.92 7.49}} {{nwell 0.00 4.24 1.92 7.49}}}

test template-7.7 {a band variant other than standard or tall is refused} -body {
    template_cases::cell 4 taller
} -returnCodes error -result {band variant 'taller' is neither standard nor tall}

test template-7.8 {a thin ring 0.235 um inside the island's left end is refused} -setup {
    template_cases::cell 29 tall
    template::tall_island 1.25 12.55
} -body {
    template::thin_ring 1.485 12.31 {}
} -returnCodes error -result {thin ring 1.485 to 12.31 does not lie 0.24 um inside a tall island}

test template-7.9 {a thin ring 0.235 um inside the island's right end is refused} -setup {
    template_cases::cell 29 tall
    template::tall_island 1.25 12.55
} -body {
    template::thin_ring 1.49 12.315 {}
} -returnCodes error -result {thin ring 1.49 to 12.315 does not lie 0.24 um inside a tall island}

test template-7.10 {a thin ring outside every tall island is refused} -setup {
    template_cases::cell 29 tall
} -body {
    template::thin_ring 1.49 12.31 {}
} -returnCodes error -result {thin ring 1.49 to 12.31 does not lie 0.24 um inside a tall island}

test template-7.11 {a thin ring 0.24 um inside both ends has its segments 0.24 um inside the island's top and bottom} -setup {
    template_cases::cell 29 tall
    template::tall_island 1.25 12.55
} -body {
    template::thin_ring 1.49 12.31 {}
    lsort -unique [lmap shape $template_cases::drawn {
        if {[lindex $shape 0] ne "lv_ntap"} continue
        format "%.2f %.2f" [lindex $shape 2] [lindex $shape 4]
    }]
} -result {{1.14 1.44} {1.14 2.70} {2.40 2.70}}

# the band ring's guard follows the band that the cell has drawn
test template-7.12 {a band ring at y = 5.355 um in a cell with the tall band is refused} -setup {
    template_cases::cell 8 tall
} -body {
    template::ring 0.96 2.88 5.355
} -returnCodes error -result {ring at y = 5.355 lies within 0.62 um of the band's lower edge}

test template-7.13 {a band ring at y = 5.36 um in a cell with the tall band is drawn} -setup {
    template_cases::cell 8 tall
} -body {
    template::ring 0.96 2.88 5.36
    expr {[llength $template_cases::drawn] > 0}
} -result 1

cleanupTests
