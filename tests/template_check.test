package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval check_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable output [file join $root build test template_check_[pid]]
    variable cases [file join $output cases]
    variable lef [file join $root build lef mostrand.lef]
    variable site [file join $root build lef site.lef]
}

proc check_cases::python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set; it must name a Python with the klayout module"
    }
    return $::env(PYTHON_EXE)
}

# the cases of tests/cases/template_check/cases.py, made from the built cells
proc check_cases::write_cases {} {
    variable root
    variable cases
    variable lef
    if {![file readable $lef]} {
        error "no LEF $lef; run make mag lef"
    }
    lassign [common::run [file join $cases log] [python] \
        [file join $root tests cases template_check cases.py] [file join $root build] $cases] status errors
    if {$status != 0} {
        error "tests/cases/template_check/cases.py failed: $errors"
    }
}

# A file of the cases, or else of the build tree.
proc check_cases::path {name kind} {
    variable root
    variable cases
    variable lef
    variable site
    if {$name eq ""} {
        return [dict get [list gds "" lef $lef site $site] $kind]
    }
    set case [file join $cases $name]
    if {[file exists $case] || [string match no_such* $name]} {
        return $case
    }
    return [file join $root build gds $name]
}

# Runs the check on one cell and returns its exit status and its lines.
proc check_cases::check {cell gds {lef ""} {site ""}} {
    variable output
    set folder [file join $output run]
    lassign [common::run $folder [python] checks/template.py $cell [path $gds gds] [path $lef lef] \
        [path $site site]] status errors
    set lines [split [string trim [common::read_file [file join $folder stdout.txt]]] \n]
    return [list $status [concat $lines [split [string trim $errors] \n]]]
}

# the problems found, without the closing line
proc check_cases::problems {cell gds {lef ""} {site ""}} {
    lassign [check $cell $gds $lef $site] status lines
    return [list $status [lmap line [lrange $lines 0 end-1] {string map [list "template: $cell: " ""] $line}]]
}

check_cases::write_cases

# the library

test check-1.1 {every cell of the library passes} -body {
    lmap cell {tap fill inv_x1 lsup_x1 lsdn_x1 isolo_x1} {
        lassign [check_cases::check $cell $cell.gds] status lines
        list $cell $status [lindex [lindex $lines end] end]
    }
} -result {{tap 0 pass} {fill 0 pass} {inv_x1 0 pass} {lsup_x1 0 pass} {lsdn_x1 0 pass} {isolo_x1 0 pass}}

test check-1.2 {lsdn_x1 is judged with the tall band and the others with the standard one} -body {
    lmap cell {lsup_x1 lsdn_x1} {
        lassign [check_cases::check $cell $cell.gds] status lines
        regexp -inline {(tall|standard) band} [lindex $lines end]
    }
} -result {{{standard band} standard} {{tall band} tall}}

# VDDL

test check-2.1 {VDDL on a Metal1 rail fails} -body {
    check_cases::problems fill vddl_metal1.gds
} -result {1 {{VDDL Metal1 touches a side edge}}}

test check-2.2 {VDDL Metal1 0.500 um from the VSS edge passes and 0.495 um fails} -body {
    list [check_cases::problems tap vddl_0p500.gds] [check_cases::problems tap vddl_0p495.gds]
} -result {{0 {}} {1 {{VDDL Metal1 lies within 0.5 um of the VSS or VDD edge}}}}

test check-2.3 {a VDDL pin with Metal1 in the LEF fails} -body {
    check_cases::problems fill fill.gds vddl_pin_metal1.lef
} -result {1 {{LEF pin VDDL has shapes on Metal1, not on Metal2 alone}}}

test check-2.4 {the VDDL rail 5 nm off its offset fails, in the GDS and in the LEF} -body {
    list [lindex [check_cases::problems fill rail_high.gds] 1 0] \
        [lindex [check_cases::problems fill fill.gds rail_high.lef] 1 0]
} -result {{GDS VDDL rail does not cover Metal2 from y = 1.530 to 1.830 um across the cell} {LEF pin VDDL does not cover its Metal2 rail from y = 1.530 to 1.830 um across the cell}}

# site and width

test check-3.1 {a site 5 nm short fails} -body {
    check_cases::problems fill fill.gds "" site_short.lef
} -result {1 {{site mostrand_hv is (0.475, 6.72), not 0.48 by 6.72 um}}}

test check-3.2 {a macro 5 nm short of whole sites fails} -body {
    lindex [check_cases::problems inv_x1 inv_x1.gds macro_short.lef] 1 0
} -result {LEF width 1.915 um is not a whole number of 0.48 um sites}

# wells

test check-4.1 {an island 0.900 um from a side edge passes and 0.895 um fails} -body {
    list [check_cases::problems isolo_x1 island_0p900.gds] [check_cases::problems isolo_x1 island_0p895.gds]
} -result {{0 {}} {1 {{GDS island lies 0.895 um from a side edge, under 0.9 um}}}}

test check-4.2 {a tall island 1.250 um from a side edge passes with the tall band and 1.245 um fails} -body {
    list [check_cases::problems isolo_x1 tall_1p250.gds] [check_cases::problems isolo_x1 tall_1p245.gds]
} -result {{0 {}} {1 {{GDS island lies 1.245 um from a side edge, under 1.25 um}}}}

test check-4.3 {a tall island under the standard band fails} -body {
    check_cases::problems isolo_x1 tall_in_standard.gds
} -result {1 {{GDS island from y = 0.900 to 2.940 um leaves 0.9 to 2.44 um}}}

# ThickGateOx

test check-5.1 {a cut-out 0.860 um wide passes and 0.855 um fails TGO.e} -body {
    list [check_cases::problems tap cutout_0p860.gds] [check_cases::problems tap cutout_0p855.gds]
} -result {{0 {}} {1 {{GDS the cut-out at (0.430, 1.000) is narrower than 0.86 um (TGO.e)}}}}

test check-5.2 {a cut-out 0.425 um from a side edge fails} -body {
    check_cases::problems tap cutout_edge.gds
} -result {1 {{GDS the cut-out at (0.425, 1.000) lies within 0.43 um of a cell edge}}}

# pin access

test check-6.1 {a pin with room for one via on the Metal2 tracks fails} -body {
    check_cases::problems inv_x1 inv_x1.gds one_access.lef
} -result {1 {{pin A has 1 Via1 access points on the Metal2 tracks, fewer than 2}}}

# inputs that cannot be judged

test check-7.1 {a missing LEF, a garbled LEF and a missing GDS fail} -body {
    lmap arguments {{fill fill.gds no_such.lef} {fill fill.gds garbled.lef} {fill no_such.gds}} {
        lassign [check_cases::check {*}$arguments] status lines
        list $status [regexp -inline {no LEF|is not 'SIZE W BY H'|no GDS} [lindex $lines end]]
    }
} -result {{2 {{no LEF}}} {2 {{is not 'SIZE W BY H'}}} {2 {{no GDS}}}}

test check-7.2 {a call without its four arguments fails} -body {
    lassign [common::run [file join $check_cases::output usage] [check_cases::python] checks/template.py fill] status errors
    list $status [string trim $errors]
} -result {2 {usage: template.py CELL GDS MACRO_LEF SITE_LEF}}

file delete -force $check_cases::output
cleanupTests
