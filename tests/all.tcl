package require cmdline

set options {
    {testdir.arg "" "folder of the .test files, expected_count and misses"}
    {jobs.arg 0 "test files run at once, 0 for the number of cores"}
}
if {[catch {cmdline::getoptions argv $options "tclsh tests/all.tcl ?options?"} given]} {
    puts stderr $given
    exit 2
}
set folder [dict get $given testdir]
if {$folder eq ""} {
    set folder [file dirname [file normalize [info script]]]
}
set jobs [dict get $given jobs]
if {![string is integer -strict $jobs]} {
    puts stderr "-jobs takes a whole number, not '$jobs'"
    exit 2
}
if {$jobs < 1} {
    set jobs [exec nproc]
}

set problems {}

proc read_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# the least count of cases, raised as tests are added
set expected ""
set path [file join $folder expected_count]
if {![file readable $path]} {
    lappend problems "no expected count at $path"
} elseif {![regexp {^\s*(\d+)\s*$} [read_file $path] - expected]} {
    lappend problems "$path does not hold one whole number"
    set expected ""
}

# Failures listed here are known misses. They are printed and do not fail
# the run, but a listed miss that does not fail must be taken off the list.
set misses [dict create]
set path [file join $folder misses]
if {![file readable $path]} {
    lappend problems "no misses list at $path"
} else {
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line - name reason]} {
            lappend problems "$path:$number: not a test name and a reason: $line"
            continue
        }
        dict set misses $name $reason
    }
}

# Each file runs in a tclsh of its own, so that an exit inside a file ends
# only that file and shows up as a file that did not reach its totals.
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {$files eq ""} {
    lappend problems "no .test files in $folder"
}
set waiting $files
set running 0
set outputs [dict create]
set statuses [dict create]

proc start_next {} {
    global waiting running jobs
    while {$running < $jobs && $waiting ne ""} {
        set waiting [lassign $waiting file]
        set channel [open |[list [info nameofexecutable] $file << {} 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $file]
        dict set ::outputs $file ""
        incr running
    }
}

proc collect {channel file} {
    global running
    dict append ::outputs $file [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    dict set ::statuses $file $status
    incr running -1
    start_next
    if {$running == 0} {
        set ::finished 1
    }
}

# A file that never started must show up as a problem, not as a runner
# that waits for it, so the loop waits only while a file runs.
start_next
if {$running > 0} {
    vwait finished
}

# totals
set passed 0
set failed 0
set skipped 0
set failures {}
foreach file $files {
    set name [file tail $file]
    if {![dict exists $statuses $file]} {
        lappend problems "$name was never run"
        incr failed
        continue
    }
    set text [dict get $outputs $file]
    puts -nonewline $text
    set totals [regexp -all -inline -line \
        "^[string map {. \\.} $name]:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)\\s*$" $text]
    if {[llength $totals] != 5} {
        if {$totals eq ""} {
            lappend problems "$name did not reach its totals"
        } else {
            lappend problems "$name printed its totals more than once"
        }
        incr failed
        continue
    }
    lassign $totals - - pass skip fail
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    set named [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
    foreach {- test} $named {
        lappend failures $test
    }
    if {[llength $named] / 2 != $fail} {
        lappend problems "$name counts $fail failed but names [expr {[llength $named] / 2}]"
    }
    if {[dict get $statuses $file] != 0} {
        lappend problems "$name exited with status [dict get $statuses $file]"
    }
}

foreach test $failures {
    if {[dict exists $misses $test]} {
        puts "listed miss: $test, [dict get $misses $test]"
    } else {
        lappend problems "$test failed"
    }
}
dict for {test reason} $misses {
    if {$test ni $failures} {
        lappend problems "listed miss $test did not fail; take it off the misses list"
    }
}
if {$skipped > 0} {
    lappend problems "$skipped tests were skipped"
}
set count [expr {$passed + $failed + $skipped}]
if {$expected ne "" && $count < $expected} {
    lappend problems "$count cases ran, fewer than the $expected of expected_count"
}

puts ""
foreach problem $problems {
    puts "problem: $problem"
}
puts "$passed passed, $failed failed"
exit [expr {$problems ne ""}]
