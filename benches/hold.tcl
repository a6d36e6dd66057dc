source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval hold {
    variable processes $bench::processes
    variable temp 125
    variable supplies {3.0 3.6}
    variable states {qhigh qlow}
    variable band 10
}

proc hold::point {process vdd} {
    return ${process}_[bench::volts $vdd]
}

proc hold::measures {} {
    variable states
    set names {}
    foreach state $states {
        lappend names idd_$state y_$state
    }
    return $names
}

# One DC operating point at a process and supply, with VDDL and A at 0 V.
# The deck holds one instance for each latch state, each seeded by
# .nodeset and fed by its own VDD source, so that one run gives both.
proc hold::deck {cell netlist header process vdd} {
    variable temp
    variable states
    set lines [list "$cell hold, $process, $temp C, VDD $vdd V, VDDL 0 V"]
    lappend lines {*}[bench::header $header $process $temp]
    lappend lines ".include $netlist"
    lappend lines "vsupply_vss vss 0 0" "vsupply_vddl vddl 0 0" "vpin_a a 0 0"
    foreach state $states {
        lappend lines "vsupply_vdd_$state vdd_$state 0 $vdd"
        lappend lines [bench::instance x$state $cell $netlist \
            [dict create A a Y y_$state VDD vdd_$state VDDL vddl VSS vss]]
    }
    lappend lines ".nodeset v(xqhigh.q)=$vdd v(xqhigh.q_n)=0 v(xqlow.q)=0 v(xqlow.q_n)=$vdd"

    # the default abstol of 1 pA would hide the leakage
    lappend lines ".option abstol=1e-16"

    lappend lines .control "set num_threads=1" op "echo point 1"
    foreach state $states {
        lappend lines "let idd_$state = -i(vsupply_vdd_$state)" "let y_$state = v(y_$state)"
    }
    lappend lines "print [join [measures]]"

    # latch nodes for whoever reads the log
    lappend lines "print [join [lmap state $states {string cat "v(x$state.q) v(x$state.q_n)"}]]"
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# The two entries of one point from its measures, with the VDD current in
# nA and whether Y sits within the band of its seeded state's rail.
proc hold::entries {process vdd values} {
    variable states
    variable band
    set entries {}
    foreach state $states rail {high low} {
        set y [dict get $values y_$state]
        lappend entries [dict create process $process vdd $vdd state $state \
            idd_na [expr {[dict get $values idd_$state] * 1e9}] y $y \
            out_ok [bench::at_rail $y $rail $vdd $band]]
    }
    return $entries
}

# the state of greater VDD current at one point
proc hold::worse_state {entries} {
    return [bench::greatest $entries idd_na]
}

# the point whose worse state draws the most, given the entries of every
# point
proc hold::worst_point {entries} {
    set worse {}
    foreach point [lsort -unique [lmap entry $entries {point [dict get $entry process] [dict get $entry vdd]}]] {
        set own [lmap entry $entries {
            if {[point [dict get $entry process] [dict get $entry vdd]] ne $point} continue
            set entry
        }]
        lappend worse [worse_state $own]
    }
    return [bench::greatest $worse idd_na]
}

proc hold::out_ok {entries} {
    return [bench::all $entries out_ok "hold point"]
}

proc hold::simulate {cell inputs processes supplies} {
    set netlist [dict get $inputs netlist]
    set jobs {}
    foreach process $processes {
        foreach vdd $supplies {
            lappend jobs [point $process $vdd] [deck $cell $netlist [dict get $inputs header] $process $vdd]
        }
    }
    set logs [bench::run [file join [dict get $inputs folder] runs] $jobs]
    set entries {}
    foreach process $processes {
        foreach vdd $supplies {
            set values [lindex [bench::results $logs [point $process $vdd] point {1} [measures]] 0]
            lappend entries {*}[entries $process $vdd $values]
        }
    }
    return $entries
}

proc hold::report {entries} {
    variable temp
    foreach entry $entries {
        dict with entry {
            set name [point $process $vdd]_$state
            bench::figure idd_${name}_na $idd_na
            bench::figure y_${name}_v $y
        }
    }
    set worst [worst_point $entries]
    dict with worst {
        puts "worst point: $process, $temp C, VDD $vdd V, [string map {qhigh {q high} qlow {q low}} $state]"
    }
    bench::figure idd_na [dict get $worst idd_na]
    puts "out_ok = [out_ok $entries]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main {
        if {[llength $argv] != 1} {
            error "usage: tclsh benches/hold.tcl CELL"
        }
        hold::report [hold::simulate [lindex $argv 0] [bench::inputs] $hold::processes $hold::supplies]
    }
}
