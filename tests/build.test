package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval build_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases sources]
    variable output [file join $root build test mag_[pid]]
}

# Builds one cell from its own folder into the test tree and returns the exit
# status, the build's own messages and any GDS it wrote.
proc build_cases::build {cell folder} {
    variable output
    lassign [common::build_cell $output $cell $folder] status text
    set messages [lsearch -all -inline -glob [split $text \n] "mag: *"]
    set written [glob -nocomplain -directory [file join $output gds] *.gds]
    return [list $status [join $messages \n] $written]
}

# tools
test build-1.1 {magic, make and env are installed} -body {
    lmap tool {magic make env} {
        if {[auto_execok $tool] ne ""} continue
        set tool
    }
} -result {}

test build-1.2 {the kit's Magic set-up is readable} -body {
    file readable [common::magicrc]
} -result 1

# broken cell sources
test build-2.1 {a cell without a source file fails naming the cell} -body {
    build_cases::build missing_source $build_cases::output
} -match glob -result {1 {mag: missing_source: no source */missing_source.tcl} {}}

test build-2.2 {a garbled cell source fails naming the cell, the file and the line} -body {
    build_cases::build garbled_source $build_cases::cases
} -match glob -result {1 {mag: garbled_source: */tests/cases/sources/garbled_source.tcl:1: missing close-brace} {}}

test build-2.3 {a source without the cell's procedure fails naming the cell} -body {
    build_cases::build bad_source $build_cases::cases
} -match glob -result {1 {mag: bad_source: */bad_source.tcl defines no procedure bad_source} {}}

test build-2.4 {a layer unknown to Magic fails naming the cell, with no view written} -body {
    lassign [build_cases::build bad_layer $build_cases::cases] status messages written
    list $status $messages $written \
        [glob -nocomplain -directory [file join $build_cases::output mag] bad_layer.*]
} -result {1 {mag: bad_layer: Magic reported: Unrecognized layer: nosuchlayer} {} {}}

test build-2.5 {a GDS that Magic cannot write fails naming the cell} -body {
    set tree [file join $build_cases::output blocked]
    file mkdir [file join $tree gds guard_width_one.gds]
    lassign [common::build_cell $tree guard_width_one \
        [file join $build_cases::root tests cases guards]] status text
    list $status [lsearch -all -inline -glob [split $text \n] "mag: *"]
} -match glob -result {1 {{mag: guard_width_one: Magic reported: Cannot open */guard_width_one.gds to write GDS-II stream output}}}

test build-2.6 {an unclosed brace further down a cell source is named by the line its command starts on} -body {
    build_cases::build garbled_late $build_cases::cases
} -match glob -result {1 {mag: garbled_late: */tests/cases/sources/garbled_late.tcl:7: missing close-brace} {}}

# schematic and port order
test build-3.1 {a cell without a schematic fails naming the cell} -body {
    build_cases::build no_schematic $build_cases::cases
} -match glob -result {1 {mag: no_schematic: no schematic */no_schematic.cdl} {}}

test build-3.2 {a schematic without the cell's .subckt line fails} -body {
    build_cases::build other_subckt $build_cases::cases
} -match glob -result {1 {mag: other_subckt: */other_subckt.cdl has no .subckt line for other_subckt} {}}

test build-3.3 {a port of the .subckt line that is not drawn fails} -body {
    build_cases::build port_not_drawn $build_cases::cases
} -result {1 {mag: port_not_drawn: port check: port A of the .subckt line is not drawn} {}}

test build-3.4 {a pin that is not a port of the .subckt line fails} -body {
    build_cases::build pin_not_port $build_cases::cases
} -result {1 {mag: pin_not_port: port check: pin A is drawn but is not a port of the .subckt line} {}}

# cells/draw.sh
test build-4.1 {draw.sh fails when Magic fails, with no GDS} -body {
    set tree [file join $build_cases::output draw_magic]
    lassign [common::run $build_cases::output cells/draw.sh bad_layer $build_cases::cases $tree] status text
    list $status [string match "*cell bad_layer failed*" $text] \
        [file exists [file join $tree gds bad_layer.gds]]
} -result {1 1 0}

test build-4.2 {draw.sh fails when cells/oxide.py cannot run, with no GDS} -body {
    set tree [file join $build_cases::output draw_oxide]
    set cases [file join $build_cases::root tests cases guards]
    lassign [common::run $build_cases::output env PYTHON_EXE=[file join $tree no_such_python] \
        cells/draw.sh guard_width_one $cases $tree] status text
    list $status [string match "*cell guard_width_one failed: cells/oxide.py*" $text] \
        [file exists [file join $tree gds guard_width_one.gds]]
} -result {1 1 0}

test build-4.3 {draw.sh draws a cell and adds its ThickGateOx} -body {
    set tree [file join $build_cases::output draw_clean]
    set cases [file join $build_cases::root tests cases guards]
    lassign [common::run $build_cases::output cells/draw.sh guard_width_one $cases $tree] status text
    list $status $text [file size [file join $tree gds guard_width_one.gds]] \
        [file exists [file join $tree mag guard_width_one.oxide]]
} -match glob -result {0 {} * 1}

# kit choice
# MAKEFLAGS is dropped so that a -k or -n given to an outer make cannot change
# how the inner one treats the refusal.
test build-5.1 {make mag refuses KIT=nokit} -body {
    lassign [common::run $build_cases::output env -u MAKEFLAGS make mag KIT=nokit] status text
    list [expr {$status != 0}] [lsearch -all -inline -glob [split $text \n] "*nokit*refused*"]
} -match glob -result {1 {{*KIT=nokit is refused*}}}

test build-5.2 {make mag with PDK_ROOT unset says so} -body {
    lassign [common::run $build_cases::output env -u MAKEFLAGS -u PDK_ROOT make mag] status text
    list [expr {$status != 0}] [lsearch -all -inline -glob [split $text \n] "PDK_ROOT*"]
} -result {1 {{PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2}}}

file delete -force $build_cases::output
cleanupTests
