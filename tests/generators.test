package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval generator_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases guards]
    variable output [file join $root build test generators_[pid]]
}

# Builds one case from tests/cases/guards into a tree of its own and returns the
# exit status, the build's own messages and the names of the GDS files it
# wrote. Each case gets its own tree so that a GDS left by an earlier case
# cannot be taken for one written by a refused case.
proc generator_cases::build {cell} {
    variable cases
    variable output
    set tree [file join $output $cell]
    file delete -force $tree
    lassign [common::build_cell $tree $cell $cases] status text
    set messages [lsearch -all -inline -glob [split $text \n] "mag: *"]
    set written [glob -nocomplain -tails -directory [file join $tree gds] *.gds]
    return [list $status [join $messages \n] $written]
}

# cell width in sites
test generators-1.1 {a width of 2.5 sites is refused} -body {
    generator_cases::build guard_width_fraction
} -match glob -result {1 {mag: guard_width_fraction: *width must be a whole number of sites, got '2.5'} {}}

test generators-1.2 {a width of 0 sites is refused} -body {
    generator_cases::build guard_width_zero
} -match glob -result {1 {mag: guard_width_zero: *width must be a whole number of sites, got '0'} {}}

test generators-1.3 {a width of one site is drawn} -body {
    generator_cases::build guard_width_one
} -result {0 {} guard_width_one.gds}

# thick oxide cut-out to the cell edges
foreach {number cell box} {
    1 guard_cutout_left   {0.425 0.43 1.49 6.29}
    2 guard_cutout_right  {0.43 0.43 1.495 6.29}
    3 guard_cutout_bottom {0.43 0.425 1.49 6.29}
    4 guard_cutout_top    {0.43 0.43 1.49 6.295}
} {
    test generators-2.$number "a cut-out at $box, 0.005 um past the margin, is refused" -body {
        generator_cases::build $cell
    } -result [list 1 "mag: $cell: cut-out $box lies within 0.43 um of a cell edge" {}]
}

test generators-2.5 {a cut-out 0.43 um from every edge is drawn} -body {
    generator_cases::build guard_cutout_limit
} -result {0 {} guard_cutout_limit.gds}

# least cut-out, which is a ThickGateOx space
test generators-3.1 {a cut-out 0.855 um wide is refused} -body {
    generator_cases::build guard_cutout_narrow
} -result {1 {mag: guard_cutout_narrow: cut-out 0.43 0.43 1.285 6.29 is narrower than 0.86 um} {}}

test generators-3.2 {a cut-out 0.855 um tall is refused} -body {
    generator_cases::build guard_cutout_short
} -result {1 {mag: guard_cutout_short: cut-out 0.43 0.43 1.49 1.285 is narrower than 0.86 um} {}}

test generators-3.3 {a cut-out 0.86 um square is drawn} -body {
    generator_cases::build guard_cutout_least
} -result {0 {} guard_cutout_least.gds}

# island to the side edges
test generators-4.1 {an island 0.895 um from the left edge is refused} -body {
    generator_cases::build guard_island_left
} -result {1 {mag: guard_island_left: island 0.895 to 1.98 lies within 0.90 um of a side edge} {}}

test generators-4.2 {an island 0.895 um from the right edge is refused} -body {
    generator_cases::build guard_island_right
} -result {1 {mag: guard_island_right: island 0.90 to 1.985 lies within 0.90 um of a side edge} {}}

test generators-4.3 {an island 0.90 um from both side edges is drawn} -body {
    generator_cases::build guard_island_limit
} -result {0 {} guard_island_limit.gds}

# VDD edge tap inset and its contacts
# The default right end is worked out by the template as 1.92 - 0.62, which
# Tcl may print with a long binary tail, so that message is matched by
# pattern.
test generators-5.1 {a VDD edge tap 0.615 um from the left edge is refused} -body {
    generator_cases::build guard_edge_tap_left
} -match glob -result {1 {mag: guard_edge_tap_left: VDD edge tap 0.615 to 1.* comes closer than 0.62 um to a side edge} {}}

test generators-5.2 {a VDD edge tap 0.615 um from the right edge is refused} -body {
    generator_cases::build guard_edge_tap_right
} -result {1 {mag: guard_edge_tap_right: VDD edge tap 0.620 to 1.305 comes closer than 0.62 um to a side edge} {}}

test generators-5.3 {a VDD edge tap 0.62 um from both side edges is drawn} -body {
    generator_cases::build guard_edge_tap_limit
} -result {0 {} guard_edge_tap_limit.gds}

test generators-5.4 {a VDD edge tap 0.005 um short of a contact on x = 0.96 is refused} -body {
    generator_cases::build guard_edge_tap_no_contact
} -result {1 {mag: guard_edge_tap_no_contact: edge tap from 0.62 to 1.105 holds no contact on a site boundary} {}}

test generators-5.5 {a VDD edge tap that just holds a contact on x = 0.96 is drawn} -body {
    generator_cases::build guard_edge_tap_one_contact
} -result {0 {} guard_edge_tap_one_contact.gds}

# thick-oxide NMOS size
test generators-6.1 {an NMOS 0.145 um wide is refused by the kit} -body {
    generator_cases::build guard_nmos_narrow
} -result {1 {mag: guard_nmos_narrow: sg13_hv_nmos at 1.015 1.15: the kit refuses w = 0.145} {}}

test generators-6.2 {an NMOS 0.445 um long is refused by the kit} -body {
    generator_cases::build guard_nmos_short
} -result {1 {mag: guard_nmos_short: sg13_hv_nmos at 1.015 1.15: the kit refuses l = 0.445} {}}

test generators-6.3 {an NMOS 0.15 um wide and 0.45 um long is drawn} -body {
    generator_cases::build guard_nmos_limit
} -result {0 {} guard_nmos_limit.gds}

# tap contact enclosure, each side of the tap 0.60 0.90 0.90 1.20
foreach {number cell centre side} {
    1 guard_tap_left   {0.745 1.05}  left
    2 guard_tap_right  {0.755 1.05}  right
    3 guard_tap_bottom {0.75 1.045}  bottom
    4 guard_tap_top    {0.75 1.055}  top
} {
    test generators-7.$number "a tap contact whose surround leaves the tap on the $side is refused" -body {
        generator_cases::build $cell
    } -result [list 1 "mag: $cell: tap contact at $centre is not enclosed by the tap 0.60 0.90 0.90 1.20" {}]
}

test generators-7.5 {a tap exactly one contact and its surround in size is drawn} -body {
    generator_cases::build guard_tap_limit
} -result {0 {} guard_tap_limit.gds}

# guard ring to the band's lower edge
test generators-8.1 {a ring at y = 4.855 is refused} -body {
    generator_cases::build guard_ring_low
} -result {1 {mag: guard_ring_low: ring at y = 4.855 lies within 0.62 um of the band's lower edge} {}}

test generators-8.2 {a ring at y = 4.86 is drawn} -body {
    generator_cases::build guard_ring_limit
} -result {0 {} guard_ring_limit.gds}

# the keeper's ring of ptap1 to the band's lower edge
test generators-8.3 {a VSS ring whose top reaches 3.625 um is refused} -body {
    generator_cases::build guard_vss_ring_high
} -result {1 {mag: guard_vss_ring_high: ring top at y = 3.625 lies within 0.62 um of the band} {}}

test generators-8.4 {a VSS ring whose top reaches 3.62 um is drawn} -body {
    generator_cases::build guard_vss_ring_limit
} -result {0 {} guard_vss_ring_limit.gds}

# contact columns against the kit's generator
test generators-9.1 {contact_x gives the source and drain columns where the kit draws them} -body {
    set folder [file join $generator_cases::output contact_columns]
    lassign [common::run $folder magic -dnull -noconsole -rcfile [common::magicrc] \
        [file join $generator_cases::root tests cases devices contact_columns.tcl]] status errors
    set lines [lsearch -all -inline -regexp [split [common::read_file [file join $folder stdout.txt]] \n] {^(hv|lv)_nmos drawn}]
    list $status [llength $lines] [lmap line $lines {
        lassign $line kind - left right - procedure_left procedure_right
        list $kind [expr {$left == $procedure_left && $right == $procedure_right && $left < 2.0 && $right > 2.0}]
    }]
} -result {0 2 {{hv_nmos 1} {lv_nmos 1}}}

file delete -force $generator_cases::output
cleanupTests
