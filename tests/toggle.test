package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval toggle_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases toggle]
    variable output [file join $root build test toggle_[pid]]
    variable extracted [file join $root build extracted lsup_x1.spice]
    variable typical [file join $root lib mostrand_typ_3p30v_1p20v_25c.lib]
    variable vdd 3.0
    variable period 2.0
}

source [file join $toggle_cases::root benches toggle.tcl]
source [file join $toggle_cases::root char specify.tcl]

# A waveform of Y as wrdata writes it, one period of period ns for each
# entry of periods. An entry is the high time in ns and the levels of Y's
# low and high rail in percent of VDD, or an empty high time for a period
# that stays at its low level. A high time of a whole period rises and
# stays high. Edges take 0.1 ns, so each 50 % point lies halfway up its
# edge.
proc toggle_cases::waveform {periods} {
    variable vdd
    variable period
    set points {}
    set start 0.0
    foreach entry $periods {
        lassign $entry high low_pct high_pct
        set low [expr {$vdd * $low_pct / 100.0}]
        set top [expr {$vdd * $high_pct / 100.0}]
        lappend points $start $low
        if {$high ne ""} {
            lappend points [expr {$start + 0.1}] $top
        }
        if {$high ne "" && $high < $period} {
            lappend points [expr {$start + $high}] $top [expr {$start + $high + 0.1}] $low
        }
        set start [expr {$start + $period}]
    }
    lappend points $start [lindex $points end]
    set text " time            v(a)            v(y)\n"
    foreach {time y} $points {
        append text [format " %.8e  %.8e  %.8e\n" [expr {$time * 1e-9}] 0.0 $y]
    }
    return $text
}

# ten periods of one kind, the last eight of which are judged
proc toggle_cases::steady {high {low_pct 0} {high_pct 100}} {
    return [waveform [lrepeat 10 [list $high $low_pct $high_pct]]]
}

proc toggle_cases::judged {text} {
    variable vdd
    variable period
    set result [toggle::judge [cold::waveform $text] $period $vdd]
    set duty [dict get $result duty]
    if {$duty ne ""} {
        set duty [format %.2f $duty]
    }
    return [list [dict get $result inside] $duty [dict get $result crossings] [dict get $result reason]]
}

proc toggle_cases::header {name} {
    variable root
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set corner [dict get {typ {process tt temp 25 vdd 3.3 vddl 1.2} slow {process ss temp 125 vdd 3.0 vddl 1.08}} $name]
    dict with corner {}
    set text "* $name\n.lib [file join $models cornerMOSlv.lib] mos_$process\n"
    append text ".lib [file join $models cornerMOShv.lib] mos_$process\n.option seed=1\n"
    append text ".temp $temp\n.param vdd=$vdd\n.param vddl=$vddl\n"
    return [dict create text $text point [dict create name $name process $process temp $temp vdd $vdd vddl $vddl]]
}

proc toggle_cases::context {name folder} {
    variable extracted
    if {![file readable $extracted]} {
        error "no extracted netlist $extracted; run make extract with lsup_x1 in the cell list"
    }
    return [dict create cell lsup_x1 netlist $extracted header [dict get [header $name] text] \
        load_ff 10 folder $folder]
}

# Runs the bench as signoff would at a corner, or at the cold points, and
# returns its exit status, stderr, figures as name and value pairs, and its
# other lines.
proc toggle_cases::run_bench {folder corner netlist args} {
    set header [header $corner]
    set path [file join $folder header.spice]
    char::write_file $path [dict get $header text]
    set settings [list SIGNOFF_HEADER=$path SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder SIGNOFF_CORNER=$corner]
    dict with header point {
        lappend settings SIGNOFF_PROCESS=$process SIGNOFF_TEMP=$temp SIGNOFF_VDD=$vdd SIGNOFF_VDDL=$vddl
    }
    lassign [common::run $folder env {*}$settings [info nameofexecutable] benches/toggle.tcl {*}$args] status errors
    set figures {}
    set lines {}
    foreach line [split [common::read_file [file join $folder stdout.txt]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            lappend figures $name $value
        } elseif {$line ne ""} {
            lappend lines $line
        }
    }
    return [list $status $errors $figures $lines]
}

# the time of the first crossing of a level in one sense after a time
proc toggle_cases::first {times values level sense after} {
    lassign [toggle::crossings $times $values $level $after [lindex $times end]] found
    foreach crossing $found {
        if {[lindex $crossing 1] eq $sense} {
            return [lindex $crossing 0]
        }
    }
    error "no $sense crossing of $level after $after ns"
}

# window decisions

test toggle-1.1 {a full swing at 54.9 % and 45.1 % is inside the window, at 55.1 % and 44.9 % outside} -body {
    lmap high {1.098 0.902 1.102 0.898} {
        toggle_cases::judged [toggle_cases::steady $high]
    }
} -result {{1 54.90 16 {}} {1 45.10 16 {}} {0 55.10 16 {duty cycle 55.10 % outside 45 to 55 %}} {0 44.90 16 {duty cycle 44.90 % outside 45 to 55 %}}}

test toggle-1.2 {Y at 90.1 % of VDD in every period passes, and 89.9 % in one period of the window fails} -body {
    set periods [lrepeat 10 {1.0 0 100}]
    set inside [toggle_cases::judged [toggle_cases::waveform [lreplace $periods 6 6 {1.0 0 90.1}]]]
    set outside [toggle_cases::judged [toggle_cases::waveform [lreplace $periods 6 6 {1.0 0 89.9}]]]
    list [lindex $inside 0] [lindex $outside 0] [lindex $outside 3]
} -result {1 0 {Y swings from 0.000 to 2.697 V in period 5 of the window, not within 10 % of both rails}}

test toggle-1.3 {Y at 9.9 % of VDD in every period passes, and 10.1 % in one period of the window fails} -body {
    list [lindex [toggle_cases::judged [toggle_cases::steady 1.0 9.9]] 0] \
        [lindex [toggle_cases::judged [toggle_cases::waveform [lreplace [lrepeat 10 {1.0 0 100}] 9 9 {1.0 10.1 100}]]] 0]
} -result {1 0}

test toggle-1.4 {seven crossings in the window are too few, and eight are judged further} -body {
    set toggling {1.0 0 100}
    set seven [concat [lrepeat 5 $toggling] [list {2.0 0 100}] [lrepeat 4 {{} 100 100}]]
    set eight [concat [lrepeat 6 $toggling] [lrepeat 4 {{} 0 0}]]
    list [toggle_cases::judged [toggle_cases::waveform $seven]] \
        [lrange [toggle_cases::judged [toggle_cases::waveform $eight]] 2 end]
} -result {{0 80.94 7 {7 output crossings, fewer than 8}} {8 {Y swings from 0.000 to 0.000 V in period 5 of the window, not within 10 % of both rails}}}

test toggle-1.5 {an output that never crosses VDD/2 is outside the window and has no duty cycle} -body {
    toggle_cases::judged [toggle_cases::waveform [lrepeat 10 {{} 40 40}]]
} -result {0 {} 0 {no output crossing}}

test toggle-1.6 {a waveform shorter than the eight periods judged fails} -body {
    catch {toggle_cases::judged [toggle_cases::waveform [lrepeat 7 {1.0 0 100}]]} message
    set message
} -result {the waveform lasts 14.0 ns, less than the 8 periods of 2.0 ns that are judged}

test toggle-1.7 {a waveform with a garbled number and a missing waveform fail, naming the file} -body {
    set garbled [file join $toggle_cases::cases waveform_garbled.txt]
    list [catch {toggle::read_run $garbled 2.0 3.0} message] [string match "*waveform_garbled.txt: waveform line 4: '1.5Oe+00' is not a number" $message] \
        [catch {toggle::read_run [file join $toggle_cases::cases no_such.data] 2.0 3.0} message] [string match "no waveform *no_such.data" $message]
} -result {1 1 1 1}

test toggle-1.8 {the driver's pattern gives 6.55 ns high and 5.95 ns low between its 50 % points} -body {
    toggle::pattern 1.2 6.55 5.95
} -result {pulse(0 1.2 0.02n 0.02n 0.02n 6.53n 12.5n)}

test toggle-1.9 {a bit time no longer than the driver's input edge fails} -body {
    common::fails {toggle::pattern 1.2 0.02 0.02}
} -result 1

# the search

proc toggle_cases::threshold {calls limit rate} {
    upvar #0 $calls called
    lappend called $rate
    return [expr {$rate <= $limit}]
}

test toggle-2.1 {the search takes 14 runs, the top first and then the bottom, and brackets the limit within its last step} -body {
    set ::toggle_cases::calls {}
    set found [toggle::search {toggle_cases::threshold ::toggle_cases::calls 640.0}]
    set rate [dict get $found rate]
    set above [dict get $found above]
    list [llength $::toggle_cases::calls] [lrange $::toggle_cases::calls 0 1] \
        [expr {$rate <= 640.0 && $above > 640.0}] [expr {$above / $rate < 1.002}] [dict get $found bound]
} -result {14 {20000 10} 1 1 {}}

test toggle-2.2 {a cell inside the window at the top of the search, or outside at its bottom, gives the bound} -body {
    set ::toggle_cases::calls {}
    set top [toggle::search {toggle_cases::threshold ::toggle_cases::calls 1e6}]
    set bottom [toggle::search {toggle_cases::threshold ::toggle_cases::calls 5}]
    list [dict get $top bound] [dict get $top runs] [dict get $bottom bound] [dict get $bottom runs] $::toggle_cases::calls
} -result {highest 1 lowest 2 {20000 20000 10}}

test toggle-2.3 {the search on the extracted lsup_x1 at the slow corner lies within one step of a sweep of 16 rates} -body {
    set context [toggle_cases::context slow [file join $toggle_cases::output sweep]]
    set point [dict get [toggle_cases::header slow] point]

    # sweep from 10 Mbit/s to 20 Gbit/s in equal ratios
    set rates {}
    for {set index 0} {$index < 16} {incr index} {
        lappend rates [expr {$toggle::lowest * pow(double($toggle::highest) / $toggle::lowest, $index / 15.0)}]
    }
    set runs [lmap rate $rates {toggle::at_rate $point $rate}]
    set results [toggle::simulate $context $runs]
    set inside [lmap run $runs {dict get $results [lindex $run 0] inside}]
    set last [expr {[string last 1 [join $inside ""]]}]

    set found [toggle::search [list toggle::probe $context $point]]
    set rate [dict get $found rate]
    list [lrange $inside 0 $last] [lsearch [lrange $inside $last+1 end] 1] \
        [expr {$rate >= [lindex $rates $last] && $rate < [lindex $rates $last+1]}]
} -match glob -result {{1 *1} -1 1}

# against the Liberty delays

test toggle-3.1 {with A 6.55 ns high and 5.95 ns low, Y's duty cycle is A's plus the Liberty fall delay less the rise delay, over the period} -body {
    set context [toggle_cases::context typ [file join $toggle_cases::output unequal]]
    set point [dict get [toggle_cases::header typ] point]
    set results [toggle::simulate $context [list [list unequal $point 6.55 5.95]]]
    set result [dict get $results unequal]
    set waveform [dict get $result waveform]
    set times [dict get $waveform time]
    set a [dict get $waveform a]
    set vddl [dict get $point vddl]
    set period 12.5
    set end [lindex $times end]
    set from [expr {$end - 8 * $period}]

    # A's duty cycle and its slews over the same window
    lassign [toggle::crossings $times $a [expr {$vddl / 2.0}] $from $end] - above
    set input_duty [expr {100.0 * $above / ($end - $from)}]
    set low [expr {$vddl * 0.2}]
    set high [expr {$vddl * 0.8}]
    set rise_slew [expr {[toggle_cases::first $times $a $high rise $from] - [toggle_cases::first $times $a $low rise $from]}]
    set fall_slew [expr {[toggle_cases::first $times $a $low fall $from] - [toggle_cases::first $times $a $high fall $from]}]

    # the Liberty's delays at those slews and 10 fF
    set library [specify::read_liberty $toggle_cases::typical]
    set timing [lindex [specify::groups [specify::group [specify::group $library cell lsup_x1] pin Y] timing] 0]
    set rise [specify::lookup [specify::table $library [lindex [specify::groups $timing cell_rise] 0]] $rise_slew 0.010]
    set fall [specify::lookup [specify::table $library [lindex [specify::groups $timing cell_fall] 0]] $fall_slew 0.010]
    set expected [expr {$input_duty + 100.0 * ($fall - $rise) / $period}]
    set measured [dict get $result duty]
    list [expr {abs($measured - $expected) <= 0.5}] [expr {abs($input_duty - 52.4) < 1.0}] \
        [format "Y %.2f %%, expected %.2f %% from A %.2f %%, rise %.3f ns, fall %.3f ns" $measured $expected $input_duty $rise $fall]
} -match glob -result {1 1 *}

# the two edges of lsup_x1

# A deck that switches A up at 1 ns and down at 6 ns with 20 ps edges at
# the slow corner into 10 fF, and measures when each node of the latch
# crosses half its supply.
proc toggle_cases::edges_deck {netlist} {
    set header [toggle_cases::header slow]
    dict with header point {}
    set lines [list "lsup_x1 edges, ss, 125 C, VDD $vdd V, VDDL $vddl V, 10 fF"]
    lappend lines {*}[bench::header [dict get $header text] $process $temp]
    lappend lines ".include $netlist"
    lappend lines "vsupply_vdd vdd 0 $vdd" "vsupply_vddl vddl 0 $vddl" "vsupply_vss vss 0 0"
    lappend lines "vpin_a a 0 pwl(0 0 1n 0 1.02n $vddl 6n $vddl 6.02n 0)"
    lappend lines [bench::instance xcell lsup_x1 $netlist [dict create A a Y y VDD vdd VDDL vddl VSS vss]]
    lappend lines "cload y 0 10f"
    lappend lines ".option method=gear reltol=1e-4"
    lappend lines .control "set num_threads=1" "tran 1p 11n 0 1p" "echo run 1"
    set half [expr {$vdd / 2.0}]
    set low_half [expr {$vddl / 2.0}]
    foreach {name node level sense} [list \
        qn_fall v(xcell.q_n) $half fall y_rise v(y) $half rise q_rise v(xcell.q) $half rise \
        an_rise v(xcell.a_n) $low_half rise q_fall v(xcell.q) $half fall \
        qn_rise v(xcell.q_n) $half rise y_fall v(y) $half fall] {
        lappend lines "meas tran $name when $node=$level $sense=1"
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

test toggle-5.1 {on A's falling edge at the slow corner, q falls before q_n rises, and q_n's rise sets Y's fall} -body {
    if {![file readable $toggle_cases::extracted]} {
        error "no extracted netlist $toggle_cases::extracted; run make extract with lsup_x1 in the cell list"
    }
    set logs [bench::run [file join $toggle_cases::output edges] [list edges [toggle_cases::edges_deck $toggle_cases::extracted]]]
    set rising {qn_fall y_rise q_rise}
    set falling {an_rise q_fall qn_rise y_fall}
    set times [lindex [bench::results $logs edges run {1} [concat $rising $falling]] 0]

    # in ps from A's 50 % points
    foreach names [list $rising $falling] edge {1.01e-9 6.01e-9} {
        foreach name $names {
            set $name [expr {([dict get $times $name] - $edge) * 1e12}]
        }
    }
    list [expr {$an_rise < $q_fall && $q_fall < $qn_rise && $qn_rise < $y_fall}] \
        [expr {$qn_fall < $y_rise}] \
        [format "rising A: q_n falls %.0f ps, Y rises %.0f ps, q rises %.0f ps; falling A: a_n rises %.0f ps, q falls %.0f ps, q_n rises %.0f ps, Y falls %.0f ps" \
            $qn_fall $y_rise $q_rise $an_rise $q_fall $qn_rise $y_fall]
} -match glob -result {1 1 *}

# the whole bench

test toggle-4.1 {the bench at the typical corner prints its two duty figures and the rate, with its bracket} -body {
    lassign [toggle_cases::run_bench [file join $toggle_cases::output corner] typ $toggle_cases::extracted lsup_x1 10] \
        status errors figures lines
    set rate [dict get $figures rate_mbps]
    list $status $errors [dict keys $figures] [llength [lsearch -all $lines {typ at *}]] \
        [regexp {^rate bracket: (\S+) to (\S+) Mbit/s after 14 runs$} [lindex $lines end] - low high] \
        [expr {abs($low - $rate) <= 1e-3 * $rate && $high > $low}]
} -result {0 {} {duty_160_pct duty_640_pct rate_mbps} 14 1 1}

test toggle-4.2 {the bench at the cold points prints one duty figure for each point} -body {
    lassign [toggle_cases::run_bench [file join $toggle_cases::output cold] typ $toggle_cases::extracted lsup_x1 10 cold] \
        status errors figures lines
    list $status $errors [lmap {name value} $figures {set name}] [lmap line $lines {lindex $line 0}]
} -result {0 {} {duty_160_pct duty_160_pct} {cold_sf: cold_ss:}}

test toggle-4.3 {the bench with a missing netlist exits with an error} -body {
    set folder [file join $toggle_cases::output missing]
    lassign [toggle_cases::run_bench $folder slow [file join $folder no_such.spice] lsup_x1 10] status errors
    list $status [string match "*no netlist*no_such.spice*" $errors]
} -result {1 1}

test toggle-4.4 {a missing driver netlist fails} -body {
    set driver $toggle::driver
    set toggle::driver sg13g2_no_such_buffer
    catch {toggle::driver_netlist} message
    set toggle::driver $driver
    string match "no netlist of the driver sg13g2_no_such_buffer at *" $message
} -result 1

test toggle-4.5 {a load that is not a number and an unknown mode exit with an error} -body {
    set folder [file join $toggle_cases::output arguments]
    lmap arguments {{lsup_x1 ten} {lsup_x1 10 hot}} {
        lassign [toggle_cases::run_bench $folder slow $toggle_cases::extracted {*}$arguments] status errors
        list $status [string trim $errors]
    }
} -result {{1 {toggle.tcl: the load in fF: 'ten' is not a number}} {1 {toggle.tcl: usage: tclsh benches/toggle.tcl CELL LOAD_FF ?cold?}}}

file delete -force $toggle_cases::output
cleanupTests
