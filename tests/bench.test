package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval bench_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases bench]
    variable output [file join $root build test bench_[pid]]
    variable extracted [file join $root build extracted lsup_x1.spice]
    variable schematic [file join $root cells lsup_x1 lsup_x1.cdl]
}

source [file join $bench_cases::root benches hold.tcl]
source [file join $bench_cases::root benches cold.tcl]
source [file join $bench_cases::root benches contend.tcl]

proc bench_cases::case {name} {
    variable cases
    return [common::read_file [file join $cases $name]]
}

proc bench_cases::hold_log {name {status 0}} {
    return [bench::figures [case $name] $status point {1} [hold::measures]]
}

# the two entries of a hold point with Y given in percent of VDD
proc bench_cases::hold_point {high_pct low_pct {idd_high 1e-10} {idd_low 2e-10}} {
    set vdd 3.6
    set values [dict create idd_qhigh $idd_high idd_qlow $idd_low \
        y_qhigh [expr {$vdd * $high_pct / 100.0}] y_qlow [expr {$vdd * $low_pct / 100.0}]]
    return [hold::entries tt $vdd $values]
}

# a table as wrdata writes it, of Y at the times given in ns
proc bench_cases::table {points} {
    set text " time            v(a)            v(y)\n"
    foreach {time y} $points {
        append text [format " %.8e  %.8e  %.8e\n" [expr {$time * 1e-9}] 0.0 $y]
    }
    return $text
}

# Y starts low, crosses the edge of the high band rise_ns after the 50 %
# point of A's rising edge (1.05 ns) and that of the low band fall_ns after
# the falling edge's (26.05 ns). The two samples around each crossing lie
# 0.1 ns either side of it, and the band's edge lies halfway between their
# levels.
proc bench_cases::waveform {rise_ns fall_ns} {
    set rise 1.05
    set fall 26.05
    return [table [list 0 0.0 1.0 0.0 \
        [expr {$rise + $rise_ns - 0.1}] 3.0 [expr {$rise + $rise_ns + 0.1}] 3.48 26.0 3.6 \
        [expr {$fall + $fall_ns - 0.1}] 0.6 [expr {$fall + $fall_ns + 0.1}] 0.12 51.0 0.0]]
}

# each edge's name, settling time and decision
proc bench_cases::edges {text} {
    return [lmap result [cold::judge [cold::waveform $text]] {
        set settle [dict get $result settle]
        if {$settle ne ""} {
            set settle [format %.2f $settle]
        }
        list [dict get $result edge] $settle [dict get $result ok]
    }]
}

# the lines of signoff's header that the benches rewrite
proc bench_cases::header {} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set text "* typ\n.lib [file join $models cornerMOSlv.lib] mos_tt\n.lib [file join $models cornerMOShv.lib] mos_tt\n"
    append text ".temp 25\n.param vdd=3.3\n.param vddl=1.2\n"
    return $text
}

# Runs one bench as signoff would, on an extracted cell (lsup_x1 unless
# another is given) with the typical header, and returns its exit status,
# stderr and figures.
proc bench_cases::run_bench {bench {cell lsup_x1}} {
    variable output
    variable root
    set extracted [file join $root build extracted $cell.spice]
    if {![file readable $extracted]} {
        error "no extracted netlist $extracted; run make extract with $cell in the cell list"
    }
    set folder [file join $output run_$bench]
    set header [file join $folder header.spice]
    char::write_file $header [header]
    lassign [common::run $folder env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$extracted \
        SIGNOFF_DIR=$folder [info nameofexecutable] benches/$bench.tcl $cell] status errors
    set figures {}
    set lines {}
    foreach line [split [common::read_file [file join $folder stdout.txt]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        } elseif {$line ne ""} {
            lappend lines $line
        }
    }
    return [list $status $errors $figures $lines]
}

# terminals, model and parameters of a device line of the schematic
proc bench_cases::device {name} {
    variable schematic
    foreach line [split [common::read_file $schematic] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} {
            return [dict create terminals [lrange $words 1 4] model [lindex $words 5] \
                parameters [lrange $words 6 end]]
        }
    }
    error "$schematic has no device $name"
}

# One device alone, its terminals at VDD or 0 as they stand in the cell
# with q high, and the current that VDD gives it.
proc bench_cases::off_deck {name levels vdd} {
    set device [device $name]
    set nets [lmap terminal [dict get $device terminals] {
        expr {[dict get $levels $terminal] eq "VDD" ? "vdd" : "0"}
    }]
    set lines [list "$name off, tt, $hold::temp C, VDD $vdd V"]
    lappend lines {*}[bench::header [header] tt $hold::temp]
    lappend lines "vsupply_vdd vdd 0 $vdd"
    lappend lines "x$name [join $nets] [dict get $device model] [join [dict get $device parameters]]"
    lappend lines ".option abstol=1e-16"
    lappend lines .control "set num_threads=1" op "echo point 1" "let idd = -i(vsupply_vdd)" "print idd" quit .endc .end
    return [join $lines \n]\n
}

# figure parser

test bench-1.1 {a hold log gives every figure of both states} -body {
    set values [lindex [bench_cases::hold_log hold_good.txt] 0]
    list [dict get $values idd_qhigh] [dict get $values y_qlow] [dict size $values]
} -result {3.434409e-10 1.188121e-07 4}

test bench-1.2 {a log without one figure fails} -body {
    catch {bench_cases::hold_log hold_missing_figure.txt} message
    set message
} -result {measure y_qlow is missing at point 1}

test bench-1.3 {a garbled number fails} -body {
    catch {bench_cases::hold_log hold_garbled_number.txt} message
    set message
} -match glob -result {*'3.43O409e-10' is not a number}

test bench-1.4 {a run that ended with a non-zero status fails, even with a whole log} -body {
    catch {bench_cases::hold_log hold_good.txt 1} message
    set message
} -result {ngspice ended with status 1}

test bench-1.5 {a log with an ngspice error fails at status 0, whether the run finished or not} -body {
    lmap name {hold_unknown_subckt.txt hold_error_finished.txt} {
        catch {bench_cases::hold_log $name} message
        set message
    }
} -result {{ngspice did not finish the run} {ngspice: Error: RHS "v(xqhigh.q_n)" invalid}}

test bench-1.6 {a .nodeset on a node that the netlist lacks fails though every figure is there} -body {
    catch {bench_cases::hold_log hold_nodeset_ignored.txt} message
    set message
} -match glob -result {ngspice: Warning : Nodeset on non-existent node*}

test bench-1.7 {a print of a vector that does not exist fails though every figure is there} -body {
    catch {bench_cases::hold_log hold_vector_missing.txt} message
    set message
} -match glob -result {ngspice: Warning from checkvalid: vector xqhigh.q_n is not available*}

test bench-1.8 {the log of a netlist without the latch node q_n fails} -body {
    common::fails {bench_cases::hold_log hold_missing_node.txt}
} -result 1

test bench-1.9 {a cold log with its marker passes, and names its run when it fails} -body {
    set logs [dict create good [list 0 [bench_cases::case cold_good.txt]] broken [list 1 [bench_cases::case cold_good.txt]]]
    list [bench::results $logs good run {1} {}] \
        [catch {bench::results $logs broken run {1} {}} message] $message
} -result {{{}} 1 {run broken: ngspice ended with status 1}}

# header and netlist

test bench-2.1 {the header takes the bench's process and temperature and keeps the other lines} -body {
    set lines [bench::header [bench_cases::case header_typ.txt] sf -40]
    list [llength [lsearch -all -regexp $lines {cornerMOS(lv|hv)\.lib mos_sf$}]] \
        [llength [lsearch -all -regexp $lines {mos_tt|^\.param|^\*}]] \
        [lsearch -all -inline -regexp $lines {^\.temp}] \
        [llength [lsearch -all -regexp $lines {cornerDIO\.lib dio_tt$|^\.option seed=1$}]]
} -result {2 0 {{.temp -40}} 2}

test bench-2.2 {a header without the thick-oxide MOS line fails} -body {
    catch {bench::header [bench_cases::case header_without_hv.txt] sf -40} message
    set message
} -result {the header has no .lib line for cornerMOShv.lib, so the process sf cannot be set}

test bench-2.3 {a process that the kit's MOS corners do not have fails} -body {
    common::fails {bench::header [bench_cases::case header_typ.txt] typical 125}
} -result 1

test bench-2.4 {a cell with other ports than the shifter's fails} -body {
    catch {bench::instance xcell lsup_x1 [file join $bench_cases::cases other_ports.spice] \
        {A a Y y VDD vdd VDDL vddl VSS vss}} message
    set message
} -match glob -result {lsup_x1 in * has the ports (A Y VDD VSS), not (A Y VDD VDDL VSS)}

test bench-2.5 {each bench with a missing netlist exits with an error} -body {
    set results {}
    foreach bench {hold cold contend} {
        set folder [file join $bench_cases::output missing_$bench]
        file mkdir $folder
        lassign [common::run $folder env SIGNOFF_HEADER=[file join $bench_cases::cases header_typ.txt] \
            SIGNOFF_NETLIST=[file join $folder no_such.spice] SIGNOFF_DIR=$folder \
            [info nameofexecutable] benches/$bench.tcl lsup_x1] status errors
        lappend results $status [string match "*no netlist*no_such.spice*" $errors]
    }
    set results
} -result {1 1 1 1 1 1}

test bench-2.6 {a bench run outside signoff without its header exits with an error} -body {
    set folder [file join $bench_cases::output no_header]
    lassign [common::run $folder env -u SIGNOFF_HEADER SIGNOFF_NETLIST=$bench_cases::schematic \
        SIGNOFF_DIR=$folder [info nameofexecutable] benches/hold.tcl lsup_x1] status errors
    list $status [string match "*SIGNOFF_HEADER is not set*" $errors]
} -result {1 1}

# hold decisions

test bench-3.1 {Y at 90.5 % of VDD with q high and 9.5 % with q low passes} -body {
    hold::out_ok [bench_cases::hold_point 90.5 9.5]
} -result 1

test bench-3.2 {Y at 89.5 % of VDD with q high fails} -body {
    hold::out_ok [bench_cases::hold_point 89.5 9.5]
} -result 0

test bench-3.3 {Y at 10.5 % of VDD with q low fails} -body {
    hold::out_ok [bench_cases::hold_point 90.5 10.5]
} -result 0

test bench-3.4 {the worse state is the one of greater current, in either order} -body {
    list [dict get [hold::worse_state [bench_cases::hold_point 100 0 3e-10 2e-10]] state] \
        [dict get [hold::worse_state [bench_cases::hold_point 100 0 2e-10 3e-10]] state]
} -result {qhigh qlow}

test bench-3.5 {the worst point is the one whose worse state draws most, in either order} -body {
    set tt [bench_cases::hold_point 100 0 3e-10 1e-10]
    set ff_high [lmap entry [bench_cases::hold_point 100 0 1e-10 5e-10] {dict set entry process ff}]
    set ff_low [lmap entry [bench_cases::hold_point 100 0 1e-10 2e-10] {dict set entry process ff}]
    lmap entries [list [concat $tt $ff_high] [concat $ff_high $tt] [concat $tt $ff_low] [concat $ff_low $tt]] {
        set worst [hold::worst_point $entries]
        list [dict get $worst process] [dict get $worst state] [format %.1f [dict get $worst idd_na]]
    }
} -result {{ff qlow 0.5} {ff qlow 0.5} {tt qhigh 0.3} {tt qhigh 0.3}}

test bench-3.6 {the greatest of two unequal entries is found in either order} -body {
    list [dict get [bench::greatest {{name a value 1} {name b value 2}} value] name] \
        [dict get [bench::greatest {{name b value 2} {name a value 1}} value] name]
} -result {b b}

test bench-3.7 {no hold point to judge fails} -body {
    list [common::fails {hold::out_ok {}}] [common::fails {hold::worst_point {}}]
} -result {1 1}

test bench-3.8 {a level exactly at the edge of the band counts as at the rail, and one just past does not} -body {
    list [bench::at_rail 0.5 low 2.0 25] [bench::at_rail 0.5001 low 2.0 25] \
        [bench::at_rail 1.5 high 2.0 25] [bench::at_rail 1.4999 high 2.0 25]
} -result {1 0 1 0}

# cold decisions

test bench-4.1 {a crossing 19.9 ns after each edge passes} -body {
    set text [bench_cases::waveform 19.9 19.9]
    list [bench_cases::edges $text] [cold::full_swing [cold::judge [cold::waveform $text]]]
} -result {{{rise 19.90 1} {fall 19.90 1}} 1}

test bench-4.2 {a crossing 20.1 ns after the rising edge fails} -body {
    set text [bench_cases::waveform 20.1 19.9]
    list [bench_cases::edges $text] [cold::full_swing [cold::judge [cold::waveform $text]]]
} -result {{{rise 20.10 0} {fall 19.90 1}} 0}

test bench-4.3 {a crossing 20.1 ns after the falling edge fails} -body {
    set text [bench_cases::waveform 19.9 20.1]
    list [bench_cases::edges $text] [cold::full_swing [cold::judge [cold::waveform $text]]]
} -result {{{rise 19.90 1} {fall 20.10 0}} 0}

test bench-4.4 {an output already high at the rising edge has not switched} -body {
    bench_cases::edges [bench_cases::table {0 3.6 1.0 3.6 26.0 3.6 26.2 0.0 51.0 0.0}]
} -result {{rise 0.00 0} {fall 0.00 1}}

test bench-4.5 {an output that enters the band and leaves it again has not settled} -body {
    cold::settled {0 1 2 3 4} {0 3.5 3.5 2.0 2.0} 0 4 high 3.6 10
} -result {}

test bench-4.6 {a garbled waveform, a short line and a table without names fail} -body {
    lmap name {waveform_garbled.txt waveform_short_line.txt waveform_without_names.txt} {
        catch {cold::waveform [bench_cases::case $name]} message
        set message
    }
} -result {{waveform line 3: '4.8897322Ge-10' is not a number} {waveform line 3 has 2 values, not 3} {the waveform does not begin with the names time v(a) v(y)}}

test bench-4.7 {no edge to judge fails} -body {
    common::fails {cold::full_swing {}}
} -result 1

test bench-4.8 {A's 50 % points lie halfway up its 0.1 ns ramps, at 1.05 and 26.05 ns} -body {
    lmap edge [cold::edges] {
        format "%s %.3f %.3f %.3f" [dict get $edge edge] [dict get $edge start] [dict get $edge middle] [dict get $edge end]
    }
} -result {{rise 1.000 1.050 26.000} {fall 26.000 26.050 51.000}}

# contention of a down-shifter

test bench-7.1 {the down-shifter's contention points are sf and ss hot with VDDL high, and fs cold with VDDL low} -body {
    lmap point $contend::points {
        dict with point {}
        list $name $process $temp $vdd $vddl
    }
} -result {{sf_hot sf 125 3.0 1.32} {ss_hot ss 125 3.0 1.32} {fs_cold fs -40 3.6 1.08}}

test bench-7.2 {Y is judged against VDDL: 90.1 % of 1.32 V settles, and at 89.9 % neither edge passes} -body {
    lmap top {1.1893 1.1867} {
        set text [bench_cases::table [list 0 0.0 1.0 0.0 1.2 $top 26.0 $top 26.2 0.0 51.0 0.0]]
        lmap result [cold::judge [cold::waveform $text] 1.32] {dict get $result ok}
    }
} -result {{1 1} {0 0}}

test bench-7.3 {a down-shifter's A swings to VDD without a seed, and an up-shifter's to VDDL with q and q_n seeded} -body {
    set netlist $bench_cases::extracted
    set header [bench_cases::header]
    set down [cold::deck lsup_x1 $netlist $header [lindex $contend::points 0] vdd {} run.data]
    set up [cold::deck lsup_x1 $netlist $header [lindex [cold::points] 0] vddl {q 0 q_n 3.6} run.data]
    list [lindex [regexp -inline {pwl\([^)]*\)} $down] 0] [regexp -all {\.nodeset} $down] \
        [lindex [regexp -inline {pwl\([^)]*\)} $up] 0] [regexp -inline -line {^\.nodeset.*$} $up]
} -result {{pwl(0 0 1n 0 1.1n 3.0 26n 3.0 26.1n 0)} 0 {pwl(0 0 1n 0 1.1n 1.08 26n 1.08 26.1n 0)} {{.nodeset v(xcell.q)=0 v(xcell.q_n)=3.6}}}

test bench-7.4 {the contention bench runs end to end on the extracted lsdn_x1 and settles each edge at all three points} -body {
    lassign [bench_cases::run_bench contend lsdn_x1] status errors figures lines
    set settles [dict filter $figures key settle_*_ns]
    list $status $errors [lsort [dict keys $settles]] \
        [llength [lmap value [dict values $settles] {if {$value > 0 && $value < 20} {set value} else continue}]] \
        [dict get $figures full_swing] $lines
} -result {0 {} {settle_fs_cold_fall_ns settle_fs_cold_rise_ns settle_sf_hot_fall_ns settle_sf_hot_rise_ns settle_ss_hot_fall_ns settle_ss_hot_rise_ns} 6 1 {}}

# against a hand calculation

test bench-5.1 {lsup_x1's hold current at tt, 125 C, 3.6 V, q high lies within 0.8 to 1.25 times its off devices' sum} -body {
    if {![file readable $bench_cases::extracted]} {
        error "no extracted netlist $bench_cases::extracted; run make extract with lsup_x1 in the cell list"
    }
    set vdd 3.6

    # levels with q high, VDDL and A at 0
    set levels {VDD VDD VSS 0 A 0 VDDL 0 a_n 0 q VDD q_n 0 Y VDD}
    set jobs {}
    foreach name {MP1 MN2 MK1 MN3} {
        lappend jobs $name [bench_cases::off_deck $name $levels $vdd]
    }
    lappend jobs cell [hold::deck lsup_x1 $bench_cases::extracted [bench_cases::header] tt $vdd]
    set logs [bench::run [file join $bench_cases::output hand] $jobs]

    set sum 0.0
    foreach name {MP1 MN2 MK1 MN3} {
        set sum [expr {$sum + [dict get [lindex [bench::results $logs $name point {1} idd] 0] idd] * 1e9}]
    }
    set values [lindex [bench::results $logs cell point {1} [hold::measures]] 0]
    set measured [dict get [lindex [hold::entries tt $vdd $values] 0] idd_na]
    set ratio [expr {$measured / $sum}]
    list [expr {$sum > 0}] [expr {$ratio >= 0.8 && $ratio <= 1.25}] [format "%.3f nA against %.3f nA" $measured $sum]
} -match glob -result {1 1 *}

# whole benches on the extracted lsup_x1

test bench-6.1 {the hold bench runs end to end, and its idd_na is the greatest of its 20 points} -body {
    lassign [bench_cases::run_bench hold] status errors figures lines
    set currents [dict filter $figures key idd_*_q*_na]
    set levels [dict filter $figures key y_*_v]
    set greatest [tcl::mathfunc::max {*}[dict values $currents]]
    set worst [lindex [dict keys [dict filter $currents value $greatest]] 0]
    regexp {^idd_(\w+)_(\d)p(\d)_(q\w+)_na$} $worst - process whole tenth state
    list $status $errors [dict size $currents] [dict size $levels] \
        [expr {[dict get $figures idd_na] == $greatest}] [dict get $figures out_ok] \
        [expr {$lines eq [list "worst point: $process, 125 C, VDD $whole.$tenth V, [string map {qhigh {q high} qlow {q low}} $state]"]}]
} -result {0 {} 20 20 1 1 1}

test bench-6.2 {the cold bench runs end to end and settles each edge at both points within the window} -body {
    lassign [bench_cases::run_bench cold] status errors figures lines
    set settles [dict filter $figures key settle_*_ns]
    list $status $errors [lsort [dict keys $settles]] \
        [llength [lmap value [dict values $settles] {if {$value > 0 && $value < 20} {set value} else continue}]] \
        [dict get $figures full_swing] $lines
} -result {0 {} {settle_sf_fall_ns settle_sf_rise_ns settle_ss_fall_ns settle_ss_rise_ns} 4 1 {}}

file delete -force $bench_cases::output
cleanupTests
