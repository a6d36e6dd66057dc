package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval supply_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases supply]
    variable output [file join $root build test supply_[pid]]
    variable built 0
}

# Builds every test database in one openroad run, the first time a test
# asks for one, and returns the folder that holds them.
proc supply_cases::databases {} {
    variable cases
    variable output
    variable built
    set folder [file join $output databases]
    if {!$built} {
        file mkdir $folder
        lassign [common::run $folder env SUPPLY_CASES_OUTPUT=$folder \
            openroad -exit -no_init -no_splash [file join $cases databases.tcl]] status errors
        if {$status != 0} {
            set log [common::read_file [file join $folder stdout.txt]]
            error "the test databases were not built (status $status): $log$errors"
        }
        set built 1
    }
    return $folder
}

# Runs the check with the settings given to env and returns its exit status
# and its lines. OpenROAD writes Tcl's stderr to stdout, so both are read.
proc supply_cases::run_check {name args} {
    variable output
    set folder [file join $output $name]
    lassign [common::run $folder env {*}$args \
        openroad -exit -no_init -no_splash checks/supply.tcl] status errors
    set text [common::read_file [file join $folder stdout.txt]]$errors
    return [list $status [lsearch -all -inline -glob [split $text \n] "supply: *"]]
}

proc supply_cases::check {name database} {
    return [run_check $name SUPPLY_DB=$database]
}

# the snippet against the check

test supply-1.1 {the snippet connects the netlist and a filler of each library, and the check passes} -body {
    supply_cases::check snippet [file join [supply_cases::databases] snippet.odb]
} -result {0 {{supply: 5 instances and 13 supply pins on their domains' nets}}}

test supply-1.2 {connections by pin name alone put the kit cells' VDD on the 3.3 V net, and the check fails} -body {
    supply_cases::check by_name [file join [supply_cases::databases] by_name.odb]
} -result {1 {{supply: core_inv (sg13g2_inv_1, sg13g2_stdcell): VDD is on VDD, must be on VDDL} {supply: FILLER_0_0 (sg13g2_fill_1, sg13g2_stdcell): VDD is on VDD, must be on VDDL} {supply: 2 findings in 5 instances}}}

test supply-1.3 {a filler's VDD taken off its net after the snippet fails the check} -body {
    supply_cases::check open_filler [file join [supply_cases::databases] open_filler.odb]
} -result {1 {{supply: FILLER_0_1 (fill, mostrand): VDD is on no net, must be on VDD} {supply: 1 finding in 5 instances}}}

test supply-1.4 {the README shows block/supplies.tcl as it stands} -body {
    set readme [common::read_file [file join $supply_cases::root README.md]]
    set shown ""
    regexp {\n### Supplies\n.*?\n```tcl\n(.*?)```\n} $readme - shown
    expr {$shown ne "" && $shown eq [common::read_file [file join $supply_cases::root block supplies.tcl]]}
} -result 1

# a third library

test supply-2.1 {the snippet stops on an instance of a third library, naming it, its master and library} -body {
    string trim [common::read_file [file join [supply_cases::databases] nokit_snippet.txt]]
} -result {instance nokit_0 of nokit_cell is from library nokit, neither mostrand nor sg13g2_stdcell}

test supply-2.2 {the check fails on that instance left unconnected, naming its library} -body {
    supply_cases::check nokit [file join [supply_cases::databases] nokit.odb]
} -result {1 {{supply: nokit_0 (nokit_cell, nokit): library nokit is neither mostrand nor sg13g2_stdcell, so its supplies cannot be checked} {supply: 1 finding in 6 instances}}}

# databases the check cannot read

test supply-3.1 {a missing database and an unset SUPPLY_DB fail} -body {
    list [supply_cases::check missing [file join $supply_cases::output no_such.odb]] \
        [supply_cases::run_check unset -u SUPPLY_DB]
} -match glob -result {{1 {{supply: no database at */no_such.odb}}} {1 {{supply: SUPPLY_DB is not set; run as SUPPLY_DB=*}}}}

test supply-3.2 {a text file given as the database fails} -body {
    set garbled [file join $supply_cases::output garbled.odb]
    file mkdir $supply_cases::output
    set f [open $garbled w]
    puts $f "VDD VDDL VSS"
    close $f
    supply_cases::check garbled $garbled
} -match glob -result {1 {{supply: */garbled.odb is not a readable OpenDB database: database file is not an OpenDB Database}}}

test supply-3.3 {a database with no instances fails} -body {
    supply_cases::check empty [file join [supply_cases::databases] empty.odb]
} -match glob -result {1 {{supply: the design in */empty.odb has no instances}}}

file delete -force $supply_cases::output
cleanupTests
