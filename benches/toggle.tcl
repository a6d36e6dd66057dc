source [file join [file dirname [file normalize [info script]]] cold.tcl]

namespace eval toggle {
    # rate search, in Mbit/s
    variable lowest 10
    variable highest 20000
    variable steps 14

    # the window
    variable duty_least 45
    variable duty_greatest 55
    variable band 10
    variable least_crossings 8
    variable periods 8

    # rates of the duty figures, the serial lane's and four times it, in
    # Mbit/s
    variable lane_rate 160
    variable margin_rate 640

    # runs, times in ns
    variable driver sg13g2_buf_1
    variable settling 4
    variable ramp 0.02
    variable samples 250
}

proc toggle::driver_netlist {} {
    variable driver
    set path [file join $char::root build extracted $driver.spice]
    if {![file readable $path]} {
        error "no netlist of the driver $driver at $path; make extract writes it with signoff extract"
    }
    return $path
}

# points

# the contention points of benches/cold.tcl
proc toggle::cold_points {} {
    return [lmap point [cold::points] {dict set point name cold_[dict get $point name]}]
}

proc toggle::describe {point} {
    dict with point {
        return [format "%s, %g C, VDD %g V, VDDL %g V" $process $temp $vdd $vddl]
    }
}

# decks

# The pattern at the driver's input as a pulse source, high for high ns
# and low for low ns between the 50 % points of its edges.
proc toggle::pattern {vddl high low} {
    variable ramp
    set width [expr {$high - $ramp}]
    if {$width <= 0 || $low <= $ramp} {
        error "a pattern of $high ns high and $low ns low is too short for edges of $ramp ns"
    }
    return [format "pulse(0 %g %gn %gn %gn %gn %gn)" $vddl $ramp $ramp $ramp $width [expr {$high + $low}]]
}

# The run lasts the settling periods and the periods of the window.
proc toggle::stop {high low} {
    variable settling
    variable periods
    return [expr {($settling + $periods) * ($high + $low)}]
}

# One run of the pattern from the kit's buffer on VDDL into A, with Y
# loaded by load_ff.
proc toggle::deck {cell netlist header point load_ff high low data} {
    variable driver
    variable samples
    set title [format "%s toggled, %g ns high and %g ns low, %s, %g fF" $cell $high $low [describe $point] $load_ff]
    set lines [list $title]
    lappend lines {*}[bench::header $header [dict get $point process] [dict get $point temp]]
    set driver_netlist [driver_netlist]
    lappend lines ".include $netlist" ".include $driver_netlist"
    lappend lines "vsupply_vdd vdd 0 [dict get $point vdd]" "vsupply_vddl vddl 0 [dict get $point vddl]" \
        "vsupply_vss vss 0 0"
    lappend lines "vpin_in in 0 [pattern [dict get $point vddl] $high $low]"

    # driver on VDDL
    set ports [template::subckt_ports $driver_netlist $driver]
    if {[lsort $ports] ne {A VDD VSS X}} {
        error "$driver in $driver_netlist has the ports ($ports), not (A VDD VSS X)"
    }
    set nets [dict create A in X a VDD vddl VSS vss]
    lappend lines "xdriver [join [lmap port $ports {dict get $nets $port}]] $driver"

    lappend lines [bench::instance xcell $cell $netlist [dict create A a Y y VDD vdd VDDL vddl VSS vss]]
    lappend lines "cload y 0 ${load_ff}f"
    lappend lines ".option method=gear reltol=1e-4"
    set step [expr {($high + $low) / $samples}]
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines [format "tran %gn %gn 0 %gn" $step [stop $high $low] $step]
    lappend lines "wrdata $data v(a) v(y)" "echo run 1" quit .endc .end
    return [join $lines \n]\n
}

# decisions

# The crossings of a level between from and to, each as its time and
# sense, found between samples, and the time the trace spends at or above
# the level there.
proc toggle::crossings {times values level from to} {
    set crossings {}
    set above 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
        v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $from || $t0 >= $to || $t1 == $t0} {
            continue
        }

        # the segment clipped to the window
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]

        if {$va >= $level && $vb >= $level} {
            set above [expr {$above + $b - $a}]
        } elseif {$va < $level && $vb >= $level} {
            set time [expr {$a + ($level - $va) * ($b - $a) / ($vb - $va)}]
            set above [expr {$above + $b - $time}]
            lappend crossings [list $time rise]
        } elseif {$va >= $level && $vb < $level} {
            set time [expr {$a + ($level - $va) * ($b - $a) / ($vb - $va)}]
            set above [expr {$above + $time - $a}]
            lappend crossings [list $time fall]
        }
    }
    return [list $crossings $above]
}

# Judges Y over the last periods of a run. The result holds the duty
# cycle in percent (empty without a crossing), the number of crossings,
# whether every period reached both rails, whether the run lies inside the
# window, and the reason when it does not.
proc toggle::judge {waveform period vdd} {
    variable periods
    variable band
    variable least_crossings
    variable duty_least
    variable duty_greatest
    set times [dict get $waveform time]
    set values [dict get $waveform y]
    set end [lindex $times end]
    set from [expr {$end - $periods * $period}]
    if {$from < [lindex $times 0] - 1e-9} {
        error "the waveform lasts [expr {$end - [lindex $times 0]}] ns, less than the $periods periods of $period ns that are judged"
    }
    lassign [crossings $times $values [expr {$vdd / 2.0}] $from $end] found above
    set result [dict create crossings [llength $found] duty "" swing 0 inside 0 reason ""]
    if {[llength $found] == 0} {
        return [dict replace $result reason "no output crossing"]
    }
    dict set result duty [expr {100.0 * $above / ($end - $from)}]
    if {[llength $found] < $least_crossings} {
        return [dict replace $result reason "[llength $found] output crossings, fewer than $least_crossings"]
    }

    # both rails in every period
    for {set index 0} {$index < $periods} {incr index} {
        set start [expr {$from + $index * $period}]
        set slice {}
        foreach time $times value $values {
            if {$time >= $start && $time <= $start + $period} {
                lappend slice $value
            }
        }
        if {[llength $slice] == 0} {
            error "no waveform point in period [expr {$index + 1}] of the window"
        }
        set high [tcl::mathfunc::max {*}$slice]
        set low [tcl::mathfunc::min {*}$slice]
        if {![bench::at_rail $high high $vdd $band] || ![bench::at_rail $low low $vdd $band]} {
            return [dict replace $result reason [format "Y swings from %.3f to %.3f V in period %d of the window, not within %g %% of both rails" \
                $low $high [expr {$index + 1}] $band]]
        }
    }
    dict set result swing 1

    set duty [dict get $result duty]
    if {$duty < $duty_least || $duty > $duty_greatest} {
        return [dict replace $result reason [format "duty cycle %.2f %% outside %g to %g %%" $duty $duty_least $duty_greatest]]
    }
    return [dict replace $result inside 1]
}

# The highest rate inside the window, by bench::bisect between the lowest
# and the highest rate. probe is a command that takes a rate and returns 1
# inside the window. The result is that rate with the bracket of the last
# step, or the bound at which the search ended.
proc toggle::search {probe} {
    variable lowest
    variable highest
    variable steps
    set found [bench::bisect [list toggle::outside $probe] $lowest $highest $steps]
    switch -- [dict get $found bound] {
        greatest { return [dict create bound highest rate $highest runs 1] }
        least { return [dict create bound lowest rate $lowest runs 2] }
    }
    return [dict create bound "" rate [dict get $found below] above [dict get $found above] runs $steps]
}

proc toggle::outside {probe rate} {
    return [expr {![{*}$probe $rate]}]
}

# runs

# A context holds what every run shares: cell, netlist, header, load_ff
# and folder. Each run is a list of its name, point, and high and low
# times, and the result of each is the judged run by name.
proc toggle::simulate {context runs} {
    dict with context {}
    set jobs {}
    foreach run $runs {
        lassign $run name point high low
        set data [file join $folder $name.data]
        file delete $data
        lappend jobs $name [deck $cell $netlist $header $point $load_ff $high $low $data]
    }
    set logs [bench::run [file join $folder runs] $jobs]
    set results {}
    foreach run $runs {
        lassign $run name point high low
        bench::results $logs $name run {1} {}
        dict set results $name [read_run [file join $folder $name.data] [expr {$high + $low}] [dict get $point vdd]]
    }
    return $results
}

# the judged waveform of one run, with the waveform itself
proc toggle::read_run {data period vdd} {
    if {![file readable $data]} {
        error "no waveform $data"
    }
    if {[catch {cold::waveform [char::read_file $data]} waveform]} {
        error "$data: $waveform"
    }
    return [dict merge [judge $waveform $period $vdd] [dict create waveform $waveform]]
}

# the run of the 1010 pattern at a rate in Mbit/s
proc toggle::at_rate {point rate} {
    set bit [expr {1000.0 / $rate}]
    return [list [char::job_name [dict get $point name] [format %.6g $rate]] $point $bit $bit]
}

proc toggle::verdict {result} {
    if {[dict get $result inside]} {
        return [format "duty cycle %.2f %%, inside" [dict get $result duty]]
    }
    return "outside, [dict get $result reason]"
}

# the probe of the search, which prints each run
proc toggle::probe {context point rate} {
    set run [at_rate $point $rate]
    set result [dict get [simulate $context [list $run]] [lindex $run 0]]
    puts [format "%s at %.5g Mbit/s: %s" [dict get $point name] $rate [verdict $result]]
    return [dict get $result inside]
}

# The duty figure of a run, or the reason why there is none. A run that
# misses a rail or crosses too few times gives no duty cycle.
proc toggle::duty_figure {name result} {
    if {[dict get $result swing]} {
        bench::figure $name [dict get $result duty]
    } else {
        puts "$name: none, [dict get $result reason]"
    }
}

# duty and rate figures at signoff's corner
proc toggle::at_corner {context point} {
    variable lane_rate
    variable margin_rate
    variable lowest
    variable highest
    puts "[dict get $point name]: [describe $point], [dict get $context load_ff] fF"
    set rates [list $lane_rate $margin_rate]
    set runs [lmap rate $rates {at_rate $point $rate}]
    set results [simulate $context $runs]
    foreach rate $rates run $runs {
        duty_figure duty_${rate}_pct [dict get $results [lindex $run 0]]
    }

    set found [search [list toggle::probe $context $point]]
    switch -- [dict get $found bound] {
        highest {
            puts "rate_mbps: none, inside the window at $highest Mbit/s, the top of the search, so the rate is at least that"
        }
        lowest {
            puts "rate_mbps: none, outside the window at $lowest Mbit/s, the bottom of the search"
        }
        default {
            bench::figure rate_mbps [dict get $found rate]
            puts [format "rate bracket: %.5g to %.5g Mbit/s after %d runs" \
                [dict get $found rate] [dict get $found above] [dict get $found runs]]
        }
    }
}

# The duty figure at the lane's rate at each contention point, printed
# under one name, because signoff judges every value printed under a name.
proc toggle::at_cold {context} {
    variable lane_rate
    set runs [lmap point [cold_points] {at_rate $point $lane_rate}]
    set results [simulate $context $runs]
    foreach point [cold_points] run $runs {
        puts "[dict get $point name]: [describe $point], [dict get $context load_ff] fF"
        duty_figure duty_${lane_rate}_pct [dict get $results [lindex $run 0]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main {
        if {[llength $argv] ni {2 3} || ([llength $argv] == 3 && [lindex $argv 2] ne "cold")} {
            error "usage: tclsh benches/toggle.tcl CELL LOAD_FF ?cold?"
        }
        lassign $argv cell load_ff mode
        set load_ff [char::number $load_ff "the load in fF"]
        set inputs [bench::inputs]
        set context [dict create cell $cell netlist [dict get $inputs netlist] header [dict get $inputs header] \
            load_ff $load_ff folder [dict get $inputs folder]]
        if {$mode eq "cold"} {
            toggle::at_cold $context
        } else {
            toggle::at_corner $context [bench::corner_point]
        }
    }
}
