package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval seu_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases seu]
    variable output [file join $root build test seu_[pid]]
}

source [file join $seu_cases::root benches seu.tcl]

proc seu_cases::python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set; it must name the Python that the project's scripts run on"
    }
    return $::env(PYTHON_EXE)
}

proc seu_cases::extracted {cell} {
    variable root
    set path [file join $root build extracted $cell.spice]
    if {![file readable $path]} {
        error "no extracted netlist $path; run make extract with $cell in the cell list"
    }
    return $path
}

proc seu_cases::header {} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    return "* slow\n.lib [file join $models cornerMOSlv.lib] mos_ss\n.lib [file join $models cornerMOShv.lib] mos_ss\n.temp 125\n"
}

# the bench's results on the extracted lsdn_x1 at the slow corner, run once
proc seu_cases::lsdn_slow {} {
    variable output
    variable lsdn_slow
    if {![info exists lsdn_slow]} {
        set lsdn_slow [seu::simulate lsdn_x1 \
            {pins {A {direction input supply VDD} Y {direction output supply VDDL function A}}} \
            [extracted lsdn_x1] [header] {name slow process ss temp 125 vdd 3.0 vddl 1.08} \
            [file join $output bench_slow]]
    }
    return $lsdn_slow
}

proc seu_cases::charge_of {results name} {
    foreach result $results {
        if {[dict get $result name] eq $name} {
            return [dict get $result search charge]
        }
    }
    error "no search $name"
}

proc seu_cases::threshold {calls limit charge} {
    upvar #0 $calls called
    lappend called $charge
    return [expr {$charge >= $limit}]
}

# the netlist

test seu-1.1 {node kinds come from the devices: n, p with its well, or both} -body {
    set devices [seu::devices [file join $seu_cases::cases cell.spice] cell]
    seu::nodes $devices
} -result {mid {n VSS p VDD} low {n VSS} high {p VDDL} Y {n VSS p VDD}}

test seu-1.2 {a device that is no MOS of the kit, a short device line and a missing netlist fail} -body {
    lmap name {resistor.spice short_line.spice no_such.spice} {
        catch {seu::devices [file join $seu_cases::cases $name] cell} message
        regsub {^.*/} $message ""
    }
} -result {{resistor.spice line 4: 'rhigh' is not a MOS model of the kit} {short_line.spice line 3: a device line with 4 words} no_such.spice}

test seu-1.3 {the cross-coupled pairs of the extracted shifters are found, and the inverter's is none} -body {
    lmap cell {lsup_x1 lsdn_x1 isolo_x1} {
        seu::pairs [seu::devices [seu_cases::extracted $cell] $cell]
    }
} -result {{{q q_n}} {{Y inner}} {}}

test seu-1.4 {a subcircuit without MOS devices fails} -body {
    catch {seu::devices [file join $seu_cases::cases no_devices.spice] cell} message
    regsub {^.*/} $message ""
} -result {no_devices.spice: cell has no MOS device}

test seu-1.5 {a garbled ngspice figure of a strike run fails} -body {
    set log "run 1\ny_low = 0.0\ny_high = 1.O8\nngspice-45 done\n"
    catch {bench::results [dict create strike [list 0 $log]] strike run {1} {y_low y_high}} message
    set message
} -result {run strike: measure y_high at run 1: '1.O8' is not a number}

# the search

test seu-2.1 {the search takes 14 runs, the top first and then the bottom, and brackets a known charge} -body {
    set ::seu_cases::calls {}
    set found [seu::search {seu_cases::threshold ::seu_cases::calls 37.0}]
    list [llength $::seu_cases::calls] [lrange $::seu_cases::calls 0 1] [dict get $found bound] \
        [expr {[dict get $found charge] >= 37.0 && [dict get $found below] < 37.0}] \
        [expr {[dict get $found charge] / [dict get $found below] < 1.003}]
} -result {14 {1000.0 0.1} {} 1 1}

test seu-2.2 {no upset up to the top and an upset at the bottom end the search at the bound} -body {
    set ::seu_cases::calls {}
    set never [seu::search {seu_cases::threshold ::seu_cases::calls 5000.0}]
    set always [seu::search {seu_cases::threshold ::seu_cases::calls 0.01}]
    list [dict get $never bound] [dict get $always bound] $::seu_cases::calls
} -result {greatest least {1000.0 1000.0 0.1}}

test seu-2.4 {a charge just inside each end of the range is measured, and one just past it ends at the bound} -body {
    set results {}
    foreach limit {999.0 1000.5 0.1001 0.1} {
        set ::seu_cases::calls {}
        set found [seu::search [list seu_cases::threshold ::seu_cases::calls $limit]]
        lappend results [dict get $found bound]
    }
    set results
} -result {{} greatest {} least}

test seu-2.3 {the least measured charge is found in either order, and bounds are left out} -body {
    set low {name low search {bound {} charge 12.0 below 11.9}}
    set high {name high search {bound {} charge 40.0 below 39.9}}
    set none {name none search {bound greatest charge 1000.0}}
    list [dict get [seu::least_charge [list $low $high $none]] name] \
        [dict get [seu::least_charge [list $none $high $low]] name] [seu::least_charge [list $none]]
} -result {low low {}}

# against a second simulation

test seu-3.1 {the pulse of 10 fC carries 10 fC, integrated by ngspice} -body {
    set lines [list "pulse charge" "rload y 0 1k" [string map {vss 0} [seu::pulse Y n VSS 10.0]]]
    lappend lines .control "tran 1p 4n" "meas tran charge integ v(y) from=0 to=4n" "echo run 1" \
        "print charge" quit .endc .end
    set logs [bench::run [file join $seu_cases::output pulse] [list pulse [join $lines \n]\n]]
    set charge [dict get [lindex [bench::results $logs pulse run {1} charge] 0] charge]
    set fc [expr {-$charge / 1000.0 * 1e15}]
    list [expr {abs($fc - 10.0) < 0.2}] [format "%.3f fC" $fc]
} -match glob -result {1 *}

# A deck written here, not by the bench, strikes lsdn_x1's inner node to
# VSS with A low at 0.9 and 1.1 times the bench's critical charge, and reads
# Y's peak and the inner node 2 ns after the pulse. Either one past half of
# VDDL is an upset.
test seu-3.2 {lsdn_x1 holds a strike on its inner node of 0.9 times the bench's critical charge and upsets at 1.1 times} -body {
    set netlist [seu_cases::extracted lsdn_x1]
    set folder [file join $seu_cases::output second]
    set charge [seu_cases::charge_of [seu_cases::lsdn_slow] inner_a0_n]
    set jobs {}
    foreach factor {0.9 1.1} {
        set current [expr {$factor * $charge * 1e-15 / 150e-12}]
        set lines [list "lsdn_x1 inner node struck at $factor times" {*}[bench::header [seu_cases::header] ss 125]]
        lappend lines ".include $netlist" "vdd vdd 0 3.0" "vddl vddl 0 1.08" "vss vss 0 0" "va a 0 0"
        lappend lines "xcell a y vdd vddl vss lsdn_x1" "iout xcell.inner vss exp(0 $current 1n 50p 1n 200p)"
        lappend lines .control "set num_threads=1" "tran 2p 3n" "echo run 1" \
            "let after = v(xcell.inner)\[length(v(xcell.inner)) - 1\]" "let peak = maximum(v(y))" \
            "print after peak" quit .endc .end
        lappend jobs strike_$factor [join $lines \n]\n
    }
    set logs [bench::run [file join $folder hand] $jobs]
    lmap factor {0.9 1.1} {
        set values [lindex [bench::results $logs strike_$factor run {1} {after peak}] 0]
        expr {[dict get $values after] > 0.54 && [dict get $values peak] < 0.54}
    }
} -result {1 0}

# The charge of lsdn_x1's Y at half of VDDL with A low, and the current that
# its thin NMOS sinks there. The capacitance is charged in a copy of the
# netlist without that NMOS, and the current is an operating point of the
# whole cell with Y held at half of VDDL.
proc seu_cases::hand_y {} {
    variable output
    variable hand_y
    if {[info exists hand_y]} {
        return $hand_y
    }
    set netlist [extracted lsdn_x1]
    set folder [file join $output hand]
    set lines {}
    foreach line [split [char::read_file $netlist] \n] {
        if {[regexp {^X\S+ (Y \S+ VSS|VSS \S+ Y) VSS sg13_lv_nmos } $line]} {
            continue
        }
        lappend lines $line
    }
    set without [file join $folder without_nmos.spice]
    char::write_file $without [join $lines \n]\n
    set jobs {}
    foreach {name path} [list charge $without current $netlist] {
        set deck [list "lsdn_x1 Y at half of VDDL, $name" {*}[bench::header [header] ss 125]]
        lappend deck ".include $path" "vdd vdd 0 3.0" "vddl vddl 0 1.08" "vss vss 0 0" "va a 0 0"
        lappend deck "xcell a y vdd vddl vss lsdn_x1"
        if {$name eq "charge"} {
            lappend deck "vforce y 0 pwl(0 0 1n 0 2n 0.54)" .control "set num_threads=1" "tran 1p 2n" \
                "meas tran taken integ i(vforce) from=1n to=2n" "echo run 1" "print taken" quit .endc .end
        } else {
            lappend deck "vforce y 0 0.54" .control "set num_threads=1" op "echo run 1" \
                "let taken = i(vforce)" "print taken" quit .endc .end
        }
        lappend jobs $name [join $deck \n]\n
    }
    set logs [bench::run $folder $jobs]
    set hand_y [dict create \
        charge [expr {abs([dict get [lindex [bench::results $logs charge run {1} taken] 0] taken]) * 1e15}] \
        current [expr {abs([dict get [lindex [bench::results $logs current run {1} taken] 0] taken])}]]
    return $hand_y
}

test seu-3.3 {lsdn_x1's critical charge at Y lies within a factor of 1.5 of C times half the swing plus the restoring current times 200 ps} -body {
    set hand [seu_cases::hand_y]
    dict with hand {}
    set estimate [expr {$charge + $current * 200e-12 * 1e15}]
    set measured [seu_cases::charge_of [seu_cases::lsdn_slow] Y_a0_p]
    set ratio [expr {$measured / $estimate}]
    list [expr {$ratio >= 1 / 1.5 && $ratio <= 1.5}] \
        [format "%.1f fC against %.1f fC (%.1f fC of capacitance, %.1f uA)" $measured $estimate $charge [expr {$current * 1e6}]]
} -match glob -result {1 *}

# The pulse reaches 0.472 of its peak parameter at 92 ps, and Y turns only
# when the pulse there outruns the NMOS, so the charge is estimated as
# that of Y's capacitance plus 150 ps times the restoring current over
# 0.472.
test seu-3.4 {lsdn_x1's critical charge at Y lies within a factor of 1.5 of the pulse whose peak equals the restoring current} -body {
    set hand [seu_cases::hand_y]
    dict with hand {}
    set estimate [expr {$charge + $current / 0.472 * 150e-12 * 1e15}]
    set measured [seu_cases::charge_of [seu_cases::lsdn_slow] Y_a0_p]
    set ratio [expr {$measured / $estimate}]
    list [expr {$ratio >= 1 / 1.5 && $ratio <= 1.5}] [format "%.1f fC against %.1f fC" $measured $estimate]
} -match glob -result {1 *}

# the whole bench

test seu-4.1 {the bench runs end to end on the extracted lsdn_x1 and names its least node} -body {
    set folder [file join $seu_cases::output whole]
    set header [file join $folder header.spice]
    char::write_file $header [seu_cases::header]
    lassign [common::run $folder env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[seu_cases::extracted lsdn_x1] \
        SIGNOFF_DIR=$folder SIGNOFF_CORNER=slow SIGNOFF_PROCESS=ss SIGNOFF_TEMP=125 SIGNOFF_VDD=3.0 \
        SIGNOFF_VDDL=1.08 [info nameofexecutable] benches/seu.tcl lsdn_x1] status errors
    set lines [split [string trim [common::read_file [file join $folder stdout.txt]]] \n]
    set figures [lsearch -all -inline -regexp $lines {^qcrit_\S+_fc = }]
    regexp {^qcrit_min_fc = (\S+)$} [lindex $lines end] - least
    set values [lmap line $figures {lindex $line end}]
    list $status $errors [llength $lines] [expr {$least == [tcl::mathfunc::min {*}$values]}] \
        [regexp {^least: \S+$} [lindex $lines end-1]]
} -result {0 {} 10 1 1}

test seu-4.2 {a missing netlist and a cell that char/cells.tcl does not describe exit with an error} -body {
    set folder [file join $seu_cases::output errors]
    set header [file join $folder header.spice]
    char::write_file $header [seu_cases::header]
    set settings [list SIGNOFF_HEADER=$header SIGNOFF_DIR=$folder SIGNOFF_CORNER=slow SIGNOFF_PROCESS=ss \
        SIGNOFF_TEMP=125 SIGNOFF_VDD=3.0 SIGNOFF_VDDL=1.08]
    lassign [common::run $folder env {*}$settings SIGNOFF_NETLIST=[file join $folder no_such.spice] \
        [info nameofexecutable] benches/seu.tcl lsdn_x1] first first_errors
    lassign [common::run $folder env {*}$settings SIGNOFF_NETLIST=[seu_cases::extracted lsdn_x1] \
        [info nameofexecutable] benches/seu.tcl nokit_cell] second second_errors
    list $first [string match "*no netlist*no_such.spice*" $first_errors] $second \
        [string match "*does not describe nokit_cell*" $second_errors]
} -result {1 1 1 1}

# the kit's cells under the library's port names

source [file join $seu_cases::root benches kit_netlist.tcl]

test seu-6.1 {the kit's ports are renamed on the .subckt line and on every device, and nothing else is} -body {
    set text ".subckt kit i o vdd iovdd vss\nX0 o i vss vss sg13_hv_nmos w=1u\nX1 o i iovdd iovdd sg13_hv_pmos w=1u\nCw0 i vddx 1e-15\n.ends kit"
    kit_netlist::rename $text kit {i A o Y vdd VDDL iovdd VDD vss VSS}
} -result ".subckt kit A Y VDDL VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos w=1u\nX1 Y A VDD VDD sg13_hv_pmos w=1u\nCw0 A vddx 1e-15\n.ends kit"

test seu-6.2 {a port that the map does not name and a netlist without the cell fail} -body {
    list [catch {kit_netlist::rename ".subckt kit i o vss\n.ends kit" kit {i A o Y}} message] $message \
        [catch {kit_netlist::rename ".subckt other i\n.ends other" kit {i A}} message] $message
} -result {1 {kit has the port vss, which the map does not name} 1 {no .subckt kit}}

# the tables of doc/hardening.rst

test seu-5.1 {the table writer gives a row for each search with both corners and the node's spacing} -body {
    set spec [file join $seu_cases::cases spec]
    set harden [file join $seu_cases::cases harden]
    lassign [common::run [file join $seu_cases::output table] [seu_cases::python] benches/seu_table.py cell $spec $harden] status errors
    set text [common::read_file [file join $seu_cases::output table stdout.txt]]
    list $status [regexp -all {\n   \* - } $text] [regexp {\* - Y\n     - a1\n     - to VSS\n     - 70.4\n     - 41.1\n     - 1.200} $text]
} -result {0 4 1}

test seu-5.2 {a log without figures and a log with a garbled figure fail the table writer} -body {
    set spec [file join $seu_cases::cases spec]
    set harden [file join $seu_cases::cases harden]
    lmap cell {empty garbled} {
        lassign [common::run [file join $seu_cases::output table_$cell] [seu_cases::python] benches/seu_table.py $cell $spec $harden] status errors
        list $status [regexp {no figure|is not a number} $errors]
    }
} -result {{1 1} {1 1}}

file delete -force $seu_cases::output
cleanupTests
