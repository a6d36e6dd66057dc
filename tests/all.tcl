package require tcltest 2.5

# tcltest clears its counters right after it prints the totals, so the totals
# are copied out of the cleanup hook, which runs just before that.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

# one interpreter for every file
tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -singleproc 1 {*}$argv
set troubled [tcltest::runAllTests]

# closing line
set passed [dict get $totals Passed]
# runAllTests is true when a test failed or a file could not be loaded. A
# file that could not be loaded with no failed test counts as one failed
# test, so that the closing line never reads clean.
set failed [dict get $totals Failed]
if {$troubled && $failed == 0} {
    set failed 1
}
set skipped [dict get $totals Skipped]
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$troubled || $failed > 0}]
