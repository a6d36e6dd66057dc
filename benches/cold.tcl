source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval cold {
    variable processes {sf ss}
    variable temp -40
    variable vdd 3.6
    variable vddl 1.08
    variable band 10
    variable load_ff 5

    # A's edges and the run, in ns
    variable first_edge 1
    variable ramp 0.1
    variable spacing 25
    variable window 20
    variable step 0.01
}

# The edges of A as a list of edge, start, the time of its 50 % point, and
# the end of its window, which is the start of the next edge or the end of
# the run.
proc cold::edges {} {
    variable first_edge
    variable ramp
    variable spacing
    set edges {}
    foreach edge {rise fall} index {0 1} {
        set start [expr {$first_edge + $index * $spacing}]
        lappend edges [dict create edge $edge start $start middle [expr {$start + $ramp / 2.0}] \
            end [expr {$start + $spacing}]]
    }
    return $edges
}

# the contention points, each a dict of name, process, temp, vdd and vddl
proc cold::points {} {
    variable processes
    variable temp
    variable vdd
    variable vddl
    return [lmap process $processes {
        dict create name $process process $process temp $temp vdd $vdd vddl $vddl
    }]
}

# One run of A's two edges at a point. A swings to the point's supply
# named by input, and seed gives node and level pairs for .nodeset.
proc cold::deck {cell netlist header point input seed data} {
    variable load_ff
    variable step
    variable ramp
    dict with point {}
    set swing [dict get $point $input]
    set lines [list "$cell switched both ways, $process, $temp C, VDD $vdd V, VDDL $vddl V"]
    lappend lines {*}[bench::header $header $process $temp]
    lappend lines ".include $netlist"
    lappend lines "vsupply_vdd vdd 0 $vdd" "vsupply_vddl vddl 0 $vddl" "vsupply_vss vss 0 0"
    set wave {0 0}
    foreach edge [edges] {
        set from [expr {[dict get $edge edge] eq "rise" ? 0 : $swing}]
        set to [expr {[dict get $edge edge] eq "rise" ? $swing : 0}]
        lappend wave [dict get $edge start]n $from [expr {[dict get $edge start] + $ramp}]n $to
    }
    lappend lines "vpin_a a 0 pwl($wave)"
    lappend lines "cload y 0 ${load_ff}f"
    lappend lines [bench::instance xcell $cell $netlist [dict create A a Y y VDD vdd VDDL vddl VSS vss]]
    if {[llength $seed] > 0} {
        lappend lines ".nodeset [join [lmap {node level} $seed {string cat "v(xcell.$node)=$level"}]]"
    }
    lappend lines ".option method=gear reltol=1e-4"
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran ${step}n [dict get [lindex [edges] end] end]n 0 ${step}n"
    lappend lines "wrdata $data v(a) v(y)" "echo run 1" quit .endc .end
    return [join $lines \n]\n
}

# Reads the table that wrdata writes, a line of names and then time, v(a)
# and v(y) on each line. Times come back in ns.
proc cold::waveform {text} {
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time v(a) v(y)}} {
        error "the waveform does not begin with the names time v(a) v(y)"
    }
    set times {}
    set a {}
    set y {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "waveform line $number has [llength $words] values, not 3"
        }
        lassign [lmap word $words {char::number $word "waveform line $number"}] time at_a at_y
        if {[llength $times] > 0 && $time * 1e9 < [lindex $times end]} {
            error "waveform line $number goes back in time"
        }
        lappend times [expr {$time * 1e9}]
        lappend a $at_a
        lappend y $at_y
    }
    if {[llength $times] < 2} {
        error "the waveform has fewer than two points"
    }
    return [dict create time $times a $a y $y]
}

# The time from which Y stays within the band of the rail up to the end
# of the window, found between the samples where it last enters the band.
# Empty when Y is outside the band at the end of the window.
proc cold::settled {times values from to rail supply band} {
    set inside {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend inside [list $time $value]
        }
    }
    if {[llength $inside] == 0} {
        error "no waveform point between $from and $to ns"
    }
    set last [expr {[llength $inside] - 1}]
    if {![bench::at_rail [lindex $inside $last 1] $rail $supply $band]} {
        return ""
    }
    set index $last
    while {$index > 0 && [bench::at_rail [lindex $inside $index-1 1] $rail $supply $band]} {
        incr index -1
    }
    if {$index == 0} {
        return $from
    }
    lassign [lindex $inside $index-1] t0 v0
    lassign [lindex $inside $index] t1 v1
    set level [expr {$rail eq "high" ? $supply * (1 - $band / 100.0) : $supply * $band / 100.0}]
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# Each edge with the time Y took to settle at its rail after the 50 %
# point of A, empty when it did not, and whether the edge passed. An edge
# passes only when Y also stood at the other rail as the edge began, so
# that an output already at its rail is no proof of switching. Y's supply
# is VDD unless another is given.
proc cold::judge {waveform {supply ""}} {
    variable vdd
    variable band
    variable window
    if {$supply eq ""} {
        set supply $vdd
    }
    set times [dict get $waveform time]
    set values [dict get $waveform y]
    set results {}
    foreach edge [edges] {
        set rail [expr {[dict get $edge edge] eq "rise" ? "high" : "low"}]
        set other [expr {$rail eq "high" ? "low" : "high"}]
        set start [dict get $edge start]
        set index [lsearch -real -bisect $times $start]
        if {$index < 0} {
            error "no waveform point at or before the [dict get $edge edge] edge at $start ns"
        }
        set started [bench::at_rail [lindex $values $index] $other $supply $band]
        set time [settled $times $values [dict get $edge middle] [dict get $edge end] $rail $supply $band]
        set settle [expr {$time eq "" ? "" : $time - [dict get $edge middle]}]
        lappend results [dict merge $edge [dict create started $started settle $settle \
            ok [expr {$started && $settle ne "" && $settle <= $window}]]]
    }
    return $results
}

proc cold::full_swing {results} {
    return [bench::all $results ok edge]
}

# Each point's edges judged against Y's supply, named by output, by the
# point's name. The run of a point is named prefix_NAME.
proc cold::simulate {cell inputs points prefix input output seed} {
    set folder [dict get $inputs folder]
    set jobs {}
    foreach point $points {
        set name ${prefix}_[dict get $point name]
        set data [file join $folder $name.data]
        file delete $data
        lappend jobs $name [deck $cell [dict get $inputs netlist] [dict get $inputs header] \
            $point $input $seed $data]
    }
    set logs [bench::run [file join $folder runs] $jobs]
    set results {}
    foreach point $points {
        set name ${prefix}_[dict get $point name]
        bench::results $logs $name run {1} {}
        set data [file join $folder $name.data]
        if {![file readable $data]} {
            error "run $name wrote no waveform $data"
        }
        if {[catch {waveform [char::read_file $data]} waveform]} {
            error "$data: $waveform"
        }
        dict set results [dict get $point name] [judge $waveform [dict get $point $output]]
    }
    return $results
}

proc cold::report {results} {
    variable band
    set all {}
    dict for {process edges} $results {
        foreach result $edges {
            set edge [dict get $result edge]
            if {![dict get $result started]} {
                puts "$process $edge: Y was not within $band % of the other rail as the edge began"
            }
            if {[dict get $result settle] eq ""} {
                puts "$process $edge: Y is not within $band % of its rail when the window of the edge ends"
            } else {
                bench::figure settle_${process}_${edge}_ns [dict get $result settle]
            }
            lappend all $result
        }
    }
    puts "full_swing = [full_swing $all]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main {
        if {[llength $argv] != 1} {
            error "usage: tclsh benches/cold.tcl CELL"
        }
        # A cell too weak to pull its latch over can also settle at DC
        # between the states, so the start is seeded with the state that A
        # at 0 drives.
        cold::report [cold::simulate [lindex $argv 0] [bench::inputs] [cold::points] cold vddl vdd \
            [list q 0 q_n $cold::vdd]]
    }
}
