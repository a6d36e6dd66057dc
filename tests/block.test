package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval block_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases block]
    variable output [file join $root build test block_[pid]]
    variable routed build/block/routed.v
}

proc block_cases::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# The routed netlist that make block writes, or the path given, relative
# to the repository root.
proc block_cases::routed {{path ""}} {
    variable root
    variable routed
    if {$path eq ""} {
        set path $routed
    }
    if {![file readable [file join $root $path]]} {
        error "no routed netlist $path; run make block"
    }
    return [file join $root $path]
}

# Compiles the netlist with the cells' models and the testbench, runs it,
# and returns the testbench's log. A compile or a run that fails raises an
# error. Icarus ignores specify blocks without -gspecify, so the option is
# given for the testbench to run with the cells' delays. Each extra root is
# a module of tests/cases/block compiled beside the testbench.
proc block_cases::simulate {name netlist {roots {}}} {
    variable root
    variable cases
    variable output
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set folder [file join $output $name]
    set models [lsort [glob -directory [file join $root cells] */*.v]]
    set program [file join $folder central_test.vvp]

    # compile
    set extra {}
    foreach module $roots {
        lappend extra -s $module [file join $cases $module.v]
    }
    lassign [common::run [file join $folder compile] iverilog -g2012 -gspecify -s central_test \
        -o $program {*}$models $netlist [file join $cases central_test.v] {*}$extra] status errors
    if {$status != 0} {
        error "iverilog failed on $netlist with status $status: $errors"
    }

    # run
    lassign [common::run [file join $folder run] vvp -n $program] status errors
    if {$status != 0} {
        error "vvp failed on $netlist with status $status: $errors"
    }
    return [common::read_file [file join $folder run stdout.txt]]
}

# Judges a testbench log. It returns pass when the log ends in its closing
# line, no check failed and every other line reports a failed check, and
# otherwise the reason the log fails.
proc block_cases::judge {log} {
    set lines {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $line
        }
    }

    # closing line
    set closings [lsearch -all -inline -regexp $lines {\mchecks?\M.*\mfailed\M}]
    if {$closings eq ""} {
        return "no closing line"
    }
    if {[llength $closings] > 1} {
        return "more than one closing line"
    }
    set closing [lindex $closings 0]
    if {$closing ne [lindex $lines end]} {
        return "lines after the closing line"
    }
    if {![regexp {^(0|[1-9][0-9]*) checks, (0|[1-9][0-9]*) failed$} $closing - checks failed]
            || $failed > $checks} {
        return "garbled closing line: $closing"
    }
    if {$checks == 0} {
        return "no checks ran"
    }

    # failed checks
    set reported 0
    foreach line [lrange $lines 0 end-1] {
        if {![string match "FAIL *" $line]} {
            return "unexpected line: $line"
        }
        incr reported
    }
    if {$reported != $failed} {
        return "the closing line counts $failed failed and the log reports $reported"
    }
    if {$failed > 0} {
        return "$failed of $checks checks failed"
    }
    return pass
}

# the inputs and the output of each failed check, sorted
proc block_cases::failures {log} {
    set found {}
    foreach {- failure} [regexp -all -inline -line {^FAIL (TXEN=\d ISO=\d S=\d\d: \w+)} $log] {
        lappend found $failure
    }
    return [lsort -unique $found]
}

# A copy of block/central.v with a fault of tests/faults applied.
proc block_cases::planted {fault} {
    variable root
    variable output
    set folder [file join $output faults $fault]
    file mkdir [file join $folder block]
    file copy -force [file join $root block central.v] [file join $folder block central.v]
    lassign [common::run [file join $folder patch] patch -p1 -d $folder \
        -i [file join $root tests faults $fault.patch]] status errors
    if {$status != 0} {
        error "tests/faults/$fault.patch does not apply to block/central.v: $errors"
    }
    return [file join $folder block central.v]
}

# Swaps the nets on the A and ISO pins of the one isolo_x1 instance in a
# netlist's text. It finds the instance by its cell, because the routed
# netlist writes its connections on lines and with spacing of its own.
proc block_cases::swap_isolo_inputs {text} {
    set instances [regexp -all -indices -inline {\misolo_x1\s+[^;]*;} $text]
    if {[llength $instances] != 1} {
        error "the netlist has [llength $instances] isolo_x1 instances, not one"
    }
    set start [lindex $instances 0 0]
    set instance [string range $text {*}[lindex $instances 0]]
    if {![regexp -indices {\.A\s*\(([^()]*)\)} $instance - a]
            || ![regexp -indices {\.ISO\s*\(([^()]*)\)} $instance - iso]} {
        error "the isolo_x1 instance connects no A or no ISO: $instance"
    }
    set a_net [string range $instance {*}$a]
    set iso_net [string range $instance {*}$iso]

    # later pin first, so that the earlier pin's indices still hold
    if {[lindex $a 0] > [lindex $iso 0]} {
        set instance [string replace $instance {*}$a $iso_net]
        set instance [string replace $instance {*}$iso $a_net]
    } else {
        set instance [string replace $instance {*}$iso $a_net]
        set instance [string replace $instance {*}$a $iso_net]
    }
    return [string replace $text $start [lindex $instances 0 1] $instance]
}

# the routed netlist

test block-1.1 {the routed netlist passes every check of the testbench} -body {
    set log [block_cases::simulate routed [block_cases::routed]]
    list [block_cases::judge $log] [lindex [split [string trim $log] \n] end]
} -result {pass {32 checks, 0 failed}}

# planted faults

test block-1.2 {block/central.v with isolo_x1's A and ISO swapped fails TXOFF wherever TXEN and ISO differ} -body {
    set netlist [block_cases::planted block_isolo_swap]
    set log [block_cases::simulate isolo_swap $netlist]
    set swapped [block_cases::swap_isolo_inputs \
        [common::read_file [file join $block_cases::root block central.v]]]
    list [block_cases::judge $log] [block_cases::failures $log] \
        [expr {$swapped eq [common::read_file $netlist]}]
} -result {{8 of 32 checks failed} {{TXEN=0 ISO=1 S=00: TXOFF} {TXEN=0 ISO=1 S=01: TXOFF} {TXEN=0 ISO=1 S=10: TXOFF} {TXEN=0 ISO=1 S=11: TXOFF} {TXEN=1 ISO=0 S=00: TXOFF} {TXEN=1 ISO=0 S=01: TXOFF} {TXEN=1 ISO=0 S=10: TXOFF} {TXEN=1 ISO=0 S=11: TXOFF}} 1}

# runs that cannot be judged

test block-1.3 {a missing netlist fails with its message, and a run that stops before its closing line fails} -body {
    set missing [list [catch {block_cases::routed build/block/no_such.v} message] $message]
    set log [block_cases::simulate stops_early [file join $block_cases::root block central.v] stop_early]
    list $missing [block_cases::judge $log] \
        [common::fails {block_cases::simulate missing [file join $block_cases::output no_such.v]}]
} -result {{1 {no routed netlist build/block/no_such.v; run make block}} {no closing line} 1}

# the closing line

test block-1.4 {the judge passes only a complete log with no failed check} -body {
    set failure "FAIL TXEN=1 ISO=0 S=00: TXOFF is 1, expected 0"
    lmap log [list \
        "8 checks, 0 failed\n" \
        "$failure\n8 checks, 1 failed\n" \
        "" \
        "$failure\n8 checks, 1 fa" \
        "8 checks, x failed\n" \
        "8 checks, 0 failed\n$failure\n" \
        "8 checks, 1 failed\n"] {
        block_cases::judge $log
    }
} -result {pass {1 of 8 checks failed} {no closing line} {no closing line} {garbled closing line: 8 checks, x failed} {lines after the closing line} {the closing line counts 1 failed and the log reports 0}}

# the fault in the routed netlist

# The patch is written against block/central.v, and block-1.2 shows that
# swap_isolo_inputs makes the same edit there, so the routed netlist gets
# the fault from that procedure instead of a second patch.
test block-1.5 {the routed netlist with isolo_x1's A and ISO swapped fails the same checks} -body {
    set netlist [file join $block_cases::output faults routed_isolo_swap routed.v]
    block_cases::write_file $netlist \
        [block_cases::swap_isolo_inputs [common::read_file [block_cases::routed]]]
    set log [block_cases::simulate routed_isolo_swap $netlist]
    list [block_cases::judge $log] [block_cases::failures $log]
} -result {{8 of 32 checks failed} {{TXEN=0 ISO=1 S=00: TXOFF} {TXEN=0 ISO=1 S=01: TXOFF} {TXEN=0 ISO=1 S=10: TXOFF} {TXEN=0 ISO=1 S=11: TXOFF} {TXEN=1 ISO=0 S=00: TXOFF} {TXEN=1 ISO=0 S=01: TXOFF} {TXEN=1 ISO=0 S=10: TXOFF} {TXEN=1 ISO=0 S=11: TXOFF}}}

file delete -force $block_cases::output
cleanupTests
