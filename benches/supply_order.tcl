source [file join [file dirname [file normalize [info script]]] seu.tcl]

namespace eval supply_order {
    # ramps, in us
    variable ramp 1.0
    variable step 0.002
    variable band 10
}

# The cases of one cell: each supply off while the other is up, at DC in
# each state of the inputs on the supply that is up and in each state of
# the cell's pairs, and each order of the two ramps. Inputs on a supply
# that is off stand at 0 V.
proc supply_order::dc_cases {description pairs point} {
    set cases {}
    foreach off {vddl vdd} {
        set up [expr {$off eq "vddl" ? "vdd" : "vddl"}]
        set live [lmap pin [char::pins_of $description input] {
            if {[string tolower [dict get $description pins $pin supply]] ne $up} continue
            set pin
        }]
        set seeds {{}}
        foreach pair $pairs {
            set next {}
            foreach seed $seeds {
                lappend next [dict merge $seed [dict create [lindex $pair 0] high [lindex $pair 1] low]] \
                    [dict merge $seed [dict create [lindex $pair 0] low [lindex $pair 1] high]]
            }
            set seeds $next
        }
        foreach state [char::states $live] {
            set levels {}
            foreach pin [char::pins_of $description input] {
                set level 0
                if {[dict exists $state $pin] && [dict get $state $pin]} {
                    set level [dict get $point $up]
                }
                dict set levels $pin $level
            }
            foreach seed $seeds {
                set name [join [concat ${off}_off [lmap {pin value} $state {string cat [string tolower $pin] $value}] \
                    [lmap {node level} $seed {string cat [string tolower $node] _ $level}]] _]
                lappend cases [dict create name $name off $off levels $levels seed $seed]
            }
        }
    }
    return $cases
}

proc supply_order::supplies {point off} {
    return [dict create vdd [expr {$off eq "vdd" ? 0 : [dict get $point vdd]}] \
        vddl [expr {$off eq "vddl" ? 0 : [dict get $point vddl]}]]
}

# One DC operating point with one supply off, seeded by .nodeset, printing
# the current of the supply that is up and the level of Y.
proc supply_order::dc_deck {cell netlist header point case} {
    dict with case {}
    set supplies [supplies $point $off]
    set lines [list "$cell with [string toupper $off] off, [dict get $point process], [dict get $point temp] C"]
    lappend lines {*}[bench::header $header [dict get $point process] [dict get $point temp]]
    lappend lines ".include $netlist"
    lappend lines "vsupply_vdd vdd 0 [dict get $supplies vdd]" "vsupply_vddl vddl 0 [dict get $supplies vddl]" \
        "vsupply_vss vss 0 0"
    set nets [dict create Y y VDD vdd VDDL vddl VSS vss]
    dict for {pin level} $levels {
        lappend lines "vpin_[string tolower $pin] [string tolower $pin] 0 $level"
        dict set nets $pin [string tolower $pin]
    }
    lappend lines [seu::instance $cell $netlist $nets]
    set up [expr {$off eq "vddl" ? "vdd" : "vddl"}]
    if {[dict size $seed] > 0} {
        lappend lines ".nodeset [join [lmap {node level} $seed {
            string cat "v([seu::net_of $node])=" [expr {$level eq "high" ? [dict get $point $up] : 0}]
        }]]"
    }

    # the default abstol of 1 pA would hide the leakage
    lappend lines ".option abstol=1e-16"

    lappend lines .control "set num_threads=1" op "echo run 1" "let current = -i(vsupply_$up)" \
        "let y_level = v(y)" "print current y_level" quit .endc .end
    return [join $lines \n]\n
}

# Both supplies ramped up in turn over the ramp time each, with every input
# at 0 V. The supply named first ramps from 0 and then stands for a ramp
# time before the other ramps, so that its current at the end of that wait,
# while the other is still off, holds no charging current. The deck prints
# that current and Y at the end.
proc supply_order::ramp_deck {cell netlist header point first description} {
    variable ramp
    variable step
    set second [expr {$first eq "vdd" ? "vddl" : "vdd"}]
    set lines [list "$cell with [string toupper $first] up first, [dict get $point process], [dict get $point temp] C"]
    lappend lines {*}[bench::header $header [dict get $point process] [dict get $point temp]]
    lappend lines ".include $netlist"
    lappend lines "vsupply_$first $first 0 pwl(0 0 ${ramp}u [dict get $point $first])"
    lappend lines "vsupply_$second $second 0 pwl(0 0 [expr {2 * $ramp}]u 0 [expr {3 * $ramp}]u [dict get $point $second])"
    lappend lines "vsupply_vss vss 0 0"
    set nets [dict create Y y VDD vdd VDDL vddl VSS vss]
    foreach pin [char::pins_of $description input] {
        lappend lines "vpin_[string tolower $pin] [string tolower $pin] 0 0"
        dict set nets $pin [string tolower $pin]
    }
    lappend lines [seu::instance $cell $netlist $nets]
    lappend lines ".option abstol=1e-16"
    set end [expr {4 * $ramp}]
    lappend lines .control "set num_threads=1" "tran ${step}u ${end}u 0 ${step}u" "echo run 1" \
        "meas tran current find i(vsupply_$first) at=[expr {2 * $ramp}]u" "let current = -current" \
        "let y_level = v(y)\[length(v(y)) - 1\]" "print current y_level" quit .endc .end
    return [join $lines \n]\n
}

# 1 when Y lies within the band of its supply from the rail it must stand
# at, high or low
proc supply_order::settled {y_level rail supply} {
    variable band
    return [bench::at_rail $y_level $rail $supply $band]
}

# The worse current of each kind and whether Y settled wherever its level is
# defined. Each result is a dict of name, up (the supply that was up),
# current in A, y_level, supply (Y's supply level) and rail, the rail that
# Y must stand at, or empty where its level is not defined.
proc supply_order::summary {results} {
    set summary [dict create out_ok 1]
    foreach {key up} {idd_na vdd iddl_na vddl} {
        set cases [lmap result $results {
            if {[dict get $result up] ne $up} continue
            set result
        }]
        if {[llength $cases] == 0} {
            error "no case with [string toupper $up] up"
        }
        set worst [bench::greatest $cases current]
        dict set summary $key [expr {[dict get $worst current] * 1e9}]
        dict set summary ${key}_case [dict get $worst name]
    }
    foreach result $results {
        if {[dict get $result rail] ne "" && ![settled [dict get $result y_level] [dict get $result rail] \
                [dict get $result supply]]} {
            dict set summary out_ok 0
            dict lappend summary unsettled [dict get $result name]
        }
    }
    return $summary
}

proc supply_order::simulate {cell description netlist header point folder} {
    set devices [seu::devices $netlist $cell]
    set pairs [seu::pairs $devices]
    set output_supply [string tolower [dict get $description pins Y supply]]
    set function [dict get $description pins Y function]
    set jobs {}
    set cases [dc_cases $description $pairs $point]
    foreach case $cases {
        lappend jobs [dict get $case name] [dc_deck $cell $netlist $header $point $case]
    }
    foreach first {vdd vddl} {
        lappend jobs ramp_${first}_first [ramp_deck $cell $netlist $header $point $first $description]
    }
    set logs [bench::run [file join $folder runs] $jobs]
    set results {}
    foreach case $cases {
        set values [lindex [bench::results $logs [dict get $case name] run {1} {current y_level}] 0]
        set off [dict get $case off]
        set up [expr {$off eq "vddl" ? "vdd" : "vddl"}]

        # Y stands low while its own supply is off. Otherwise its function
        # defines it only when every input's supply is up, and a shifter
        # whose input supply is off keeps its state instead.
        set inputs_live [expr {[lsearch -exact [lmap pin [char::pins_of $description input] {
            string tolower [dict get $description pins $pin supply]}] $off] < 0}]
        if {$output_supply eq $off} {
            set rail low
        } elseif {$inputs_live} {
            set state [dict map {pin level} [dict get $case levels] {expr {$level > 0}}]
            set rail [expr {[char::evaluate $function $state] ? "high" : "low"}]
        } else {
            set rail ""
        }
        lappend results [dict merge $values [dict create name [dict get $case name] up $up \
            supply [dict get $point $output_supply] rail $rail]]
    }
    foreach first {vdd vddl} {
        set values [lindex [bench::results $logs ramp_${first}_first run {1} {current y_level}] 0]
        set rail [expr {[char::evaluate $function [dict map {pin level} [dict create {*}[concat {*}[lmap pin \
            [char::pins_of $description input] {list $pin 0}]]] {set level}]] ? "high" : "low"}]
        lappend results [dict merge $values [dict create name ramp_${first}_first up $first \
            supply [dict get $point $output_supply] rail $rail]]
    }
    return $results
}

proc supply_order::report {results} {
    foreach result $results {
        puts [format "%s: %.4g nA from %s, Y at %.4g V" [dict get $result name] \
            [expr {[dict get $result current] * 1e9}] [string toupper [dict get $result up]] [dict get $result y_level]]
    }
    set summary [summary $results]
    puts "worst VDD current: [dict get $summary idd_na_case]"
    puts "worst VDDL current: [dict get $summary iddl_na_case]"
    if {[dict exists $summary unsettled]} {
        puts "Y not at its defined level: [join [dict get $summary unsettled] {, }]"
    }
    bench::figure idd_na [dict get $summary idd_na]
    bench::figure iddl_na [dict get $summary iddl_na]
    puts "out_ok = [dict get $summary out_ok]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main {
        if {[llength $argv] != 1} {
            error "usage: tclsh benches/supply_order.tcl CELL"
        }
        set cell [lindex $argv 0]
        set cells [char::load_cells]
        if {![dict exists $cells $cell]} {
            error "char/cells.tcl does not describe $cell"
        }
        set inputs [bench::inputs]
        supply_order::report [supply_order::simulate $cell [dict get $cells $cell] [dict get $inputs netlist] \
            [dict get $inputs header] [bench::corner_point] [dict get $inputs folder]]
    }
}
