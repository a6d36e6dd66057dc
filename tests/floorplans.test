package require tcltest 2.5
namespace import ::tcltest::*

namespace eval floorplan_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable status 0
    variable report ""
}

# The floorplans are drawn and judged once for all tests below. signoff's drc
# runs the kit's KLayout deck on each cell between taps, and its abutment
# check places every pair side by side in both mirrors with flipped rows above
# and below.
proc floorplan_cases::run {} {
    variable root
    variable status
    variable report
    set here [pwd]
    cd $root
    try {
        set report [exec env -u MAKEFLAGS make floorplans << {} 2>@1]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        set report $message
    } finally {
        cd $here
    }
}
floorplan_cases::run

test floorplans-1.1 {make floorplans ends without error} -body {
    set floorplan_cases::status
} -result 0

test floorplans-1.2 {signoff's verdict is partial with drc and abutment passed} -body {
    list [regexp {(?n)^PASS +drc } $floorplan_cases::report] \
        [regexp {(?n)^PASS +abutment } $floorplan_cases::report] \
        [regexp {(?n)^SIGNOFF PARTIAL floorplans} $floorplan_cases::report]
} -result {1 1 1}

foreach cell {lsup_x1_floorplan lsdn_x1_floorplan} {
    test floorplans-2.$cell "$cell has no violation of the kit's rules" -body {
        regexp "(?n)pass $cell: no violation" $floorplan_cases::report
    } -result 1
}

cleanupTests
