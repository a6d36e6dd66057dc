package require tcltest 2.5
namespace import ::tcltest::*

namespace eval runner_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases runner]
    variable output [file join $root build test runner_[pid]]
}

# Copies the named files of tests/cases/runner into a folder of their own,
# with an expected count and a misses list, and runs tests/all.tcl on it.
# Returns the exit status, the closing line and the problems it printed.
# A file given as NAME=SOURCE is copied from SOURCE under the name NAME.
proc runner_cases::run {name files count {misses ""}} {
    variable root
    variable cases
    variable output
    set folder [file join $output $name]
    file delete -force $folder
    file mkdir $folder
    foreach file $files {
        lassign [split $file =] target source
        if {$source eq ""} {
            set source $target
        }
        file copy [file join $cases $source] [file join $folder $target]
    }
    if {$count ne "none"} {
        set f [open [file join $folder expected_count] w]
        puts $f $count
        close $f
    }
    if {$misses ne "none"} {
        set f [open [file join $folder misses] w]
        puts -nonewline $f $misses
        close $f
    }

    set log [file join $output $name.txt]
    set status 0
    try {
        exec [info nameofexecutable] [file join $root tests all.tcl] \
            -testdir $folder -jobs 2 << {} > $log 2>@1
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set f [open $log]
    set text [read $f]
    close $f
    set lines [split [string trimright $text \n] \n]
    set problems [lsearch -all -inline -glob $lines "problem: *"]
    return [list $status [lindex $lines end] $problems]
}

# a clean suite
test runner-1.1 {a clean copy passes with its closing line} -body {
    runner_cases::run clean {sample.test} 3
} -result {0 {3 passed, 0 failed} {}}

test runner-1.2 {a count one above the cases that ran fails} -body {
    runner_cases::run count_above {sample.test} 4
} -result {1 {3 passed, 0 failed} {{problem: 3 cases ran, fewer than the 4 of expected_count}}}

# planted test files
test runner-2.1 {a planted file that calls exit 0 fails the run} -body {
    runner_cases::run exits_early {sample.test exits_early.test} 3
} -result {1 {3 passed, 1 failed} {{problem: exits_early.test did not reach its totals}}}

test runner-2.2 {a planted copy that returns early fails the run} -body {
    runner_cases::run returns_early {sample.test=returns_early.test} 3
} -result {1 {1 passed, 0 failed} {{problem: 1 cases ran, fewer than the 3 of expected_count}}}

test runner-2.3 {a garbled test file fails the run} -body {
    runner_cases::run garbled {sample.test garbled.test} 3
} -result {1 {3 passed, 1 failed} {{problem: garbled.test did not reach its totals}}}

test runner-2.4 {a skipped case fails the run} -body {
    runner_cases::run skipping {sample.test skipping.test} 3
} -result {1 {3 passed, 0 failed} {{problem: 1 tests were skipped}}}

test runner-2.5 {a file whose totals count a failure that it does not name fails the run} -body {
    runner_cases::run unnamed {sample.test unnamed_failure.test} 3
} -result {1 {3 passed, 1 failed} {{problem: unnamed_failure.test counts 1 failed but names 0}}}

# failures and listed misses
test runner-3.1 {a failure that is not listed fails the run} -body {
    runner_cases::run failing {sample.test failing.test} 4
} -result {1 {3 passed, 1 failed} {{problem: failing-1 failed}}}

test runner-3.2 {a failure that is listed as a miss passes the run} -body {
    runner_cases::run listed {sample.test failing.test} 4 "failing-1 the sum is wrong on purpose\n"
} -result {0 {3 passed, 1 failed} {}}

test runner-3.3 {a listed miss that passes fails the run} -body {
    runner_cases::run stale {sample.test} 3 "sample-2 listed although it passes\n"
} -result {1 {3 passed, 0 failed} {{problem: listed miss sample-2 did not fail; take it off the misses list}}}

test runner-3.4 {a misses line without a reason fails the run} -body {
    runner_cases::run misses_garbled {sample.test} 3 "sample-2\n"
} -match glob -result {1 {3 passed, 0 failed} {{problem: */misses:1: not a test name and a reason: sample-2}}}

test runner-3.5 {a missing misses list fails the run} -body {
    runner_cases::run misses_missing {sample.test} 3 none
} -match glob -result {1 {3 passed, 0 failed} {{problem: no misses list at */misses}}}

# expected count
test runner-4.1 {a missing expected count fails the run} -body {
    runner_cases::run count_missing {sample.test} none
} -match glob -result {1 {3 passed, 0 failed} {{problem: no expected count at */expected_count}}}

test runner-4.2 {a garbled expected count fails the run} -body {
    runner_cases::run count_garbled {sample.test} "3 cases"
} -match glob -result {1 {3 passed, 0 failed} {{problem: */expected_count does not hold one whole number}}}

test runner-4.3 {a folder without test files fails the run} -body {
    runner_cases::run empty {} 0
} -match glob -result {1 {0 passed, 0 failed} {{problem: no .test files in *}}}

file delete -force $runner_cases::output
cleanupTests
