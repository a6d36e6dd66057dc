package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval order_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable output [file join $root build test supply_order_[pid]]
    variable slow {name slow process ss temp 125 vdd 3.0 vddl 1.08}
}

source [file join $order_cases::root benches supply_order.tcl]
source [file join $order_cases::root benches hold.tcl]

proc order_cases::header {} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    return "* slow\n.lib [file join $models cornerMOSlv.lib] mos_ss\n.lib [file join $models cornerMOShv.lib] mos_ss\n.temp 125\n"
}

proc order_cases::extracted {cell} {
    variable root
    set path [file join $root build extracted $cell.spice]
    if {![file readable $path]} {
        error "no extracted netlist $path; run make extract with $cell in the cell list"
    }
    return $path
}

proc order_cases::result {name up current y_level rail} {
    return [dict create name $name up $up current $current y_level $y_level supply 1.0 rail $rail]
}

# cases

test order-1.1 {an up-shifter has two seeded states with VDDL off and four with VDD off} -body {
    set description {pins {A {direction input supply VDDL} Y {direction output supply VDD function A}}}
    lmap case [supply_order::dc_cases $description {{q q_n}} $order_cases::slow] {dict get $case name}
} -result {vddl_off_q_high_q_n_low vddl_off_q_low_q_n_high vdd_off_a0_q_high_q_n_low vdd_off_a0_q_low_q_n_high vdd_off_a1_q_high_q_n_low vdd_off_a1_q_low_q_n_high}

# decisions

test order-2.1 {the worse current of each supply is found in either order} -body {
    set low [order_cases::result low vdd 1e-9 0.0 low]
    set high [order_cases::result high vdd 3e-9 0.0 low]
    set other [order_cases::result other vddl 2e-9 0.0 low]
    lmap results [list [list $low $high $other] [list $other $high $low]] {
        set summary [supply_order::summary $results]
        list [dict get $summary idd_na_case] [format %.1f [dict get $summary idd_na]] [dict get $summary iddl_na_case]
    }
} -result {{high 3.0 other} {high 3.0 other}}

test order-2.2 {Y at 9.9 % of its supply from its rail passes, at 10.1 % fails, and an undefined level is not judged} -body {
    set up [order_cases::result up vddl 1e-9 0.0 low]
    lmap y {0.099 0.101} {
        set summary [supply_order::summary [list $up [order_cases::result y vdd 1e-9 $y low] \
            [order_cases::result held vdd 1e-9 0.5 {}]]]
        dict get $summary out_ok
    }
} -result {1 0}

test order-2.3 {results without a case of VDD up fail} -body {
    catch {supply_order::summary [list [order_cases::result up vddl 1e-9 0.0 low]]} message
    set message
} -result {no case with VDD up}

# against the hold bench

test order-3.1 {lsup_x1's VDD current with VDDL off at ss, 125 C, 3.0 V, q high equals the hold bench's within 1 %} -body {
    set netlist [order_cases::extracted lsup_x1]
    set description {pins {A {direction input supply VDDL} Y {direction output supply VDD function A}}}
    set case [lindex [supply_order::dc_cases $description {{q q_n}} $order_cases::slow] 0]
    set jobs [list order [supply_order::dc_deck lsup_x1 $netlist [order_cases::header] $order_cases::slow $case]]
    lappend jobs hold [hold::deck lsup_x1 $netlist [order_cases::header] ss 3.0]
    set logs [bench::run [file join $order_cases::output hold] $jobs]
    set order [dict get [lindex [bench::results $logs order run {1} {current y_level}] 0] current]
    set held [dict get [lindex [bench::results $logs hold point {1} [hold::measures]] 0] idd_qhigh]
    list [dict get $case name] [expr {abs($order / $held - 1) < 0.01}]
} -result {vddl_off_q_high_q_n_low 1}

# the whole bench

test order-4.1 {the bench runs end to end on the extracted lsdn_x1 and prints its figures} -body {
    set folder [file join $order_cases::output whole]
    set header [file join $folder header.spice]
    char::write_file $header [order_cases::header]
    lassign [common::run $folder env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[order_cases::extracted lsdn_x1] \
        SIGNOFF_DIR=$folder SIGNOFF_CORNER=slow SIGNOFF_PROCESS=ss SIGNOFF_TEMP=125 SIGNOFF_VDD=3.0 \
        SIGNOFF_VDDL=1.08 [info nameofexecutable] benches/supply_order.tcl lsdn_x1] status errors
    set lines [split [string trim [common::read_file [file join $folder stdout.txt]]] \n]
    list $status $errors [lmap line [lrange $lines end-2 end] {lindex $line 0}] [lindex $lines end]
} -result {0 {} {idd_na iddl_na out_ok} {out_ok = 1}}

test order-4.2 {the bench with a missing netlist exits with an error} -body {
    set folder [file join $order_cases::output missing]
    set header [file join $folder header.spice]
    char::write_file $header [order_cases::header]
    lassign [common::run $folder env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[file join $folder no_such.spice] \
        SIGNOFF_DIR=$folder SIGNOFF_CORNER=slow SIGNOFF_PROCESS=ss SIGNOFF_TEMP=125 SIGNOFF_VDD=3.0 \
        SIGNOFF_VDDL=1.08 [info nameofexecutable] benches/supply_order.tcl lsdn_x1] status errors
    list $status [string match "*no netlist*no_such.spice*" $errors]
} -result {1 1}

file delete -force $order_cases::output
cleanupTests
