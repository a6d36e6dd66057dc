package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $common::root block taps.tcl]

test taps-1.1 {a cell 20.00 um from the nearest tap passes and one 20.01 um away fails} -body {
    list [taps::check {ROW_0 {{tap_0 tap 1.0} {cell_0 cell 21.0}}}] \
        [catch {taps::check {ROW_0 {{tap_0 tap 1.0} {cell_0 cell 21.01}}}} message] $message
} -result {{taps: every cell within 20.0 um of a tap; the farthest, cell_0 in ROW_0, at 20.00 um} 1 {taps: cell_0 in ROW_0 lies 20.01 um from the nearest tap, beyond 20.0 um}}

test taps-1.2 {the nearer of two taps counts, in either order} -body {
    list [lindex [taps::farthest {ROW_0 {{near tap 10.0} {far tap 40.0} {cell_0 cell 12.0}}}] 0] \
        [lindex [taps::farthest {ROW_0 {{far tap 40.0} {near tap 10.0} {cell_0 cell 12.0}}}] 0]
} -result {2.0 2.0}

test taps-1.3 {the farthest of two cells in two rows is found, in either order} -body {
    list [lrange [taps::farthest {ROW_0 {{tap_0 tap 0.0} {cell_0 cell 5.0}} ROW_1 {{tap_1 tap 0.0} {cell_1 cell 7.0}}}] 1 2] \
        [lrange [taps::farthest {ROW_1 {{tap_1 tap 0.0} {cell_1 cell 7.0}} ROW_0 {{tap_0 tap 0.0} {cell_0 cell 5.0}}}] 1 2]
} -result {{ROW_1 cell_1} {ROW_1 cell_1}}

test taps-1.4 {a row with a cell and no tap, no rows and no cell fail} -body {
    lmap rows {{ROW_0 {{cell_0 cell 5.0}}} {} {ROW_0 {{tap_0 tap 0.0}}}} {
        catch {taps::check $rows} message
        set message
    }
} -result {{row ROW_0 holds cell_0 but no tap} {no rows to judge} {no cell to judge}}

cleanupTests
