package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json

namespace eval harden_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable output [file join $root build test harden_[pid]]
    variable cases [file join $output cases]
}

proc harden_cases::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc harden_cases::python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set; it must name a Python with the klayout module"
    }
    return $::env(PYTHON_EXE)
}

# the layouts and schematics of tests/cases/harden/cases.py
proc harden_cases::write_cases {} {
    variable root
    variable cases
    lassign [common::run [file join $cases log] [python] [file join $root tests cases harden cases.py] $cases] status errors
    if {$status != 0} {
        error "tests/cases/harden/cases.py failed: $errors"
    }
}

# Runs the deck and returns its exit status, its output lines and its
# report, empty when it wrote none.
proc harden_cases::deck {cell gds schematic} {
    variable output
    set folder [file join $output run_$cell]
    set report [file join $folder $cell.json]
    file delete $report
    lassign [common::run $folder [python] checks/harden.py $cell $gds $schematic $report] status errors
    set lines [split [string trim [common::read_file [file join $folder stdout.txt]]] \n]
    set result {}
    if {[file exists $report]} {
        set result [json::json2dict [common::read_file $report]]
    }
    return [list $status [concat $lines [split [string trim $errors] \n]] $result]
}

proc harden_cases::case {name} {
    variable cases
    return [deck $name [file join $cases $name.gds] [file join $cases $name.cdl]]
}

proc harden_cases::built {cell} {
    variable root
    set gds [file join $root build gds $cell.gds]
    if {![file readable $gds]} {
        error "no GDS $gds; run make mag"
    }
    return [deck $cell $gds [file join $root cells $cell $cell.cdl]]
}

harden_cases::write_cases

# rings

test harden-1.1 {a PMOS pair in a closed ntap1 ring passes} -body {
    lassign [harden_cases::case closed] status lines result
    set pair [lindex [dict get $result pairs] 0]
    list $status [dict get $pair drains] [dict get $pair ring] [dict get $pair closed] [dict get $result verdict]
} -result {0 {x0 y0} ntap1 true pass}

test harden-1.2 {the same ring with one segment removed fails} -body {
    lassign [harden_cases::case open] status lines
    list $status [lindex $lines 0]
} -result {1 {harden: open: the PMOS pair on x0 and y0 lies in no closed ntap1 ring}}

test harden-1.3 {a PMOS pair in a closed ptap1 ring fails} -body {
    lassign [harden_cases::case wrong_tap] status lines
    list $status [lindex $lines 0]
} -result {1 {harden: wrong_tap: the PMOS pair on x0 and y0 lies in no closed ntap1 ring}}

# spacing

test harden-2.1 {drains of a pair 0.995 um apart fail} -body {
    lassign [harden_cases::case spacing_0p995] status lines result
    list $status [lindex $lines 0] [dict get $result least_spacing_um]
} -result {1 {harden: spacing_0p995: x0 and y0 are of opposite sense and their diffusions lie 0.995 um apart, under 1.000 um} 0.995}

test harden-2.2 {drains of a pair 1.000 um apart pass} -body {
    lassign [harden_cases::case spacing_1p000] status lines result
    list $status [dict get $result least_spacing_um] [dict get $result verdict]
} -result {0 1.0 pass}

test harden-2.3 {two pairs 1.2 and 1.1 um apart give 1.1 um as the least spacing, in either order} -body {
    lmap name {least_second least_first} {
        lassign [harden_cases::case $name] status lines result
        list $status [dict get $result least_spacing_um] \
            [lmap entry [dict get $result spacings] {dict get $entry spacing_um}]
    }
} -result {{0 1.1 {1.2 1.1}} {0 1.1 {1.1 1.2}}}

# inputs that cannot be judged

test harden-3.1 {a missing GDS fails} -body {
    lassign [harden_cases::deck closed [file join $harden_cases::cases no_such.gds] \
        [file join $harden_cases::cases closed.cdl]] status lines result
    list $status [lindex $lines end] $result
} -match glob -result {2 {harden: closed: no GDS *no_such.gds} {}}

test harden-3.2 {a garbled GDS fails} -body {
    lassign [harden_cases::case garbled] status lines result
    list $status [string match "*harden: garbled: cannot read the GDS*" [join $lines \n]] $result
} -result {2 1 {}}

test harden-3.3 {a GDS without Activ fails when its schematic holds transistors} -body {
    lassign [harden_cases::case no_activ] status lines result
    list $status [lindex $lines end] $result
} -result {2 {harden: no_activ: the GDS has no Activ (1/0), which the cell's schematic needs} {}}

test harden-3.4 {a schematic without the cell's subcircuit fails} -body {
    lassign [harden_cases::deck other [file join $harden_cases::cases closed.gds] \
        [file join $harden_cases::cases closed.cdl]] status lines result
    list $status [string match "*closed.cdl has no complete .subckt other" [lindex $lines end]]
} -result {2 1}

test harden-3.5 {a layout with fewer transistors than its schematic fails} -body {
    set schematic [file join $harden_cases::output three.cdl]
    set text [common::read_file [file join $harden_cases::cases closed.cdl]]
    harden_cases::write_file $schematic [string map {".ENDS" "MC0 x0 y0 VDD VDD sg13_hv_pmos w=0.5u l=0.45u\n.ENDS"} $text]
    lassign [harden_cases::deck closed [file join $harden_cases::cases closed.gds] $schematic] status lines
    list $status [lindex $lines end]
} -result {2 {harden: closed: the layout gives 2 transistors and the schematic 3, so pairs and inverters cannot be told}}

test harden-3.6 {a call without its four arguments fails} -body {
    lassign [common::run [file join $harden_cases::output usage] [harden_cases::python] checks/harden.py closed] status errors
    list $status [string trim $errors]
} -result {2 {usage: harden.py CELL GDS SCHEMATIC REPORT}}

# the library

test harden-4.1 {every cell of the library passes} -body {
    lmap cell {tap fill inv_x1 lsup_x1 lsdn_x1 isolo_x1} {
        lassign [harden_cases::built $cell] status lines result
        list $cell $status [dict get $result verdict]
    }
} -result {{tap 0 pass} {fill 0 pass} {inv_x1 0 pass} {lsup_x1 0 pass} {lsdn_x1 0 pass} {isolo_x1 0 pass}}

test harden-4.2 {lsup_x1 holds its PMOS pair in an ntap1 ring and its keeper pair in a ptap1 ring} -body {
    lassign [harden_cases::built lsup_x1] status lines result
    lmap pair [dict get $result pairs] {
        list [dict get $pair kind] [dict get $pair drains] [dict get $pair ring] [dict get $pair closed]
    }
} -result {{NMOS {q q_n} ptap1 true} {PMOS {q q_n} ntap1 true}}

# The pair's drains q and q_n lie at -2 and +2 contact steps from its
# centre, with a gate at -1 and +1 step, so the generator puts 2 steps and
# one gate length between their diffusions. The step comes from the
# generator's own devices::contact_x in Magic.
test harden-4.3 {lsup_x1's q to q_n spacing equals two contact steps and a gate length of its generator} -body {
    set folder [file join $harden_cases::output step]
    set script [file join $folder step.tcl]
    set source [common::read_file [file join $harden_cases::root cells lsup_x1 lsup_x1.tcl]]
    if {![regexp -line {^\s*set l ([0-9.]+)$} $source - length]} {
        error "lsup_x1.tcl sets no gate length l"
    }
    harden_cases::write_file $script [join [list \
        "source [file join $harden_cases::root cells template.tcl]" \
        "source [file join $harden_cases::root cells devices.tcl]" \
        "puts \"step \[devices::contact_x 0 $length right\]\"" "quit -noprompt"] \n]
    lassign [common::run $folder magic -dnull -noconsole -rcfile [common::magicrc] $script] status errors
    if {![regexp -line {^step ([0-9.]+)$} [common::read_file [file join $folder stdout.txt]] - step]} {
        error "Magic printed no step: $errors"
    }
    set expected [expr {2 * $step + $length}]
    lassign [harden_cases::built lsup_x1] - - result
    foreach entry [dict get $result spacings] {
        if {[dict get $entry nodes] eq {q q_n}} {
            set measured [dict get $entry spacing_um]
        }
    }
    list [expr {abs($measured - $expected) < 0.001}] [format "%.3f um against %.3f um" $measured $expected]
} -match glob -result {1 *}

# A and ISO drive gates only, so nand and Y are the one pair of
# opposite sense with diffusion on both nodes.
test harden-4.4 {isolo_x1's inner nets carry their schematic names, and nand keeps 1.0 um from Y} -body {
    lassign [harden_cases::built isolo_x1] status lines result
    set inverters [lmap inverter [dict get $result inverters] {
        list [dict get $inverter input] [dict get $inverter output]
    }]
    set spacings {}
    foreach entry [dict get $result spacings] {
        set spacing [dict get $entry spacing_um]
        lappend spacings [dict get $entry nodes] \
            [expr {$spacing eq "null" ? "none" : $spacing >= 1.0}]
    }
    list $inverters $spacings
} -result {{{A nand} {ISO iso_n} {nand Y}} {{A nand} none {ISO iso_n} none {Y nand} 1}}

file delete -force $harden_cases::output
cleanupTests
