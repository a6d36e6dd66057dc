package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval view_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable output [file join $root build test views_[pid]]
}

source [file join $view_cases::root cells template.tcl]

proc view_cases::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# the library's cells, as signoff/mostrand.toml lists them
proc view_cases::library {} {
    variable root
    set text [common::read_file [file join $root signoff mostrand.toml]]
    if {![regexp -line {^cells *= *\[(.*)\]} $text - list]} {
        error "signoff/mostrand.toml has no cells list"
    }
    return [regexp -all -inline {[^\s",]+} $list]
}

# port names of a .mag file, ordered by their port index
proc view_cases::mag_ports {path} {
    set label ""
    set ports {}
    foreach line [split [common::read_file $path] \n] {
        if {[regexp {^flabel \S+ .* (\S+)$} $line - name]} {
            set label $name
        } elseif {[regexp {^port (\d+) } $line - index]} {
            lappend ports [list $index $label]
        }
    }
    return [lmap port [lsort -integer -index 0 $ports] {lindex $port 1}]
}

# symmetry of every macro in a LEF file, as a list of cell and symmetry
proc view_cases::symmetries {path} {
    set found {}
    foreach {- cell body} [regexp -all -inline {(?s)\nMACRO (\S+)\n(.*?)\nEND \1\n} [common::read_file $path]] {
        set symmetry ""
        regexp -line {^\s*SYMMETRY ([^;]*?) ;} $body - symmetry
        lappend found $cell $symmetry
    }
    return $found
}

# every library cell built once into the test tree, LEF included
proc view_cases::build {} {
    variable root
    variable output
    set cells [library]
    foreach cell $cells {
        lassign [common::build_cell $output $cell [file join $root cells $cell]] status text
        if {$status != 0} {
            error "$cell did not build: $text"
        }
    }
    lassign [common::run $output env BUILD_DIR=$output tclsh cells/lef.tcl {*}$cells] status text
    if {$status != 0} {
        error "cells/lef.tcl failed: $text"
    }
}

test views-1.1 {the library's cells build into the test tree} -body {
    view_cases::build
} -result {}

# port order
foreach cell [view_cases::library] {
    test views-2.$cell "$cell numbers its ports in the order of its .subckt line" -body {
        view_cases::mag_ports [file join $view_cases::output mag $cell.mag]
    } -result [template::subckt_ports [file join $view_cases::root cells $cell $cell.cdl] $cell]
}

test views-2.1 {inv_x1's .subckt line gives A Y VDD VDDL VSS} -body {
    template::subckt_ports [file join $view_cases::root cells inv_x1 inv_x1.cdl] inv_x1
} -result {A Y VDD VDDL VSS}

# reading the .subckt line
test views-3.1 {a .subckt line runs on over + lines and stops at parameters} -body {
    set path [file join $view_cases::output schematic_plus.cdl]
    view_cases::write_file $path "* two cells\n.subckt other A B\n.ENDS\n.SUBCKT cell A\n+ Y VDD\n+ VDDL VSS w=1u\n.ENDS\n"
    template::subckt_ports $path cell
} -result {A Y VDD VDDL VSS}

test views-3.2 {a missing schematic is an error} -body {
    template::subckt_ports [file join $view_cases::output no_such.cdl] cell
} -returnCodes error -match glob -result {no schematic */no_such.cdl}

test views-3.3 {a schematic without the cell is an error} -body {
    set path [file join $view_cases::output schematic_other.cdl]
    view_cases::write_file $path ".SUBCKT cell_x1 A VDD VSS\n.ENDS\n"
    template::subckt_ports $path cell
} -returnCodes error -match glob -result {*schematic_other.cdl has no .subckt line for cell}

test views-3.4 {a port named twice is an error} -body {
    set path [file join $view_cases::output schematic_twice.cdl]
    view_cases::write_file $path ".SUBCKT cell A VDD A VSS\n.ENDS\n"
    template::subckt_ports $path cell
} -returnCodes error -match glob -result {*: port A of cell is named twice}

test views-3.5 {a garbled port name is an error} -body {
    set path [file join $view_cases::output schematic_garbled.cdl]
    view_cases::write_file $path ".SUBCKT cell A Y\{ VDD VSS\n.ENDS\n"
    template::subckt_ports $path cell
} -returnCodes error -match glob -result {*: port 'Y\{' of cell is not a plain name}

test views-3.6 {a .subckt line without ports is an error} -body {
    set path [file join $view_cases::output schematic_empty.cdl]
    view_cases::write_file $path ".SUBCKT cell\n.ENDS\n"
    template::subckt_ports $path cell
} -returnCodes error -match glob -result {*: the .subckt line of cell names no port}

# symmetry in the LEF
test views-4.1 {the rebuilt LEF says SYMMETRY X Y for every row cell} -body {
    set found [view_cases::symmetries [file join $view_cases::output lef mostrand.lef]]
    list [dict keys $found] [lsort -unique [dict values $found]]
} -result [list [view_cases::library] {{X Y}}]

test views-4.2 {the committed LEF says SYMMETRY X Y for every row cell} -body {
    set found [view_cases::symmetries [file join $view_cases::root lef mostrand.lef]]
    list [dict keys $found] [lsort -unique [dict values $found]]
} -result [list [view_cases::library] {{X Y}}]

test views-4.3 {the committed site keeps SYMMETRY Y} -body {
    regexp -inline -line {^\s*SYMMETRY .*$} [common::read_file [file join $view_cases::root lef site.lef]]
} -result {{  SYMMETRY Y ;}}

# cells/lef.tcl refusals
test views-5.1 {cells/lef.tcl fails on a cell without a LEF and writes no library} -body {
    set tree [file join $view_cases::output lef_missing]
    file mkdir [file join $tree mag]
    file copy [file join $view_cases::output mag tap.lef] [file join $tree mag tap.lef]
    lassign [common::run $view_cases::output env BUILD_DIR=$tree tclsh cells/lef.tcl tap no_such_cell] status text
    list $status $text [file exists [file join $tree lef mostrand.lef]]
} -match glob -result {1 {lef: no_such_cell: no LEF at */mag/no_such_cell.lef*} 0}

test views-5.2 {cells/lef.tcl fails on a macro with SYMMETRY Y alone} -body {
    set tree [file join $view_cases::output lef_symmetry]
    set text [common::read_file [file join $view_cases::output mag tap.lef]]
    view_cases::write_file [file join $tree mag tap.lef] [string map {"SYMMETRY X Y ;" "SYMMETRY Y ;"} $text]
    lassign [common::run $view_cases::output env BUILD_DIR=$tree tclsh cells/lef.tcl tap] status text
    list $status $text [file exists [file join $tree lef mostrand.lef]]
} -match glob -result {1 {lef: tap: the macro in * does not say SYMMETRY X Y*} 0}

test views-5.3 {cells/lef.tcl fails on a LEF without the cell's macro} -body {
    set tree [file join $view_cases::output lef_macro]
    set text [common::read_file [file join $view_cases::output mag tap.lef]]
    view_cases::write_file [file join $tree mag fill.lef] $text
    lassign [common::run $view_cases::output env BUILD_DIR=$tree tclsh cells/lef.tcl fill] status text
    list $status $text
} -match glob -result {1 {lef: fill: no MACRO fill in *}}

file delete -force $view_cases::output
cleanupTests
