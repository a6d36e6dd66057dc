source [file join [file dirname [file normalize [info script]]] .. cells template.tcl]

namespace eval char {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limits [file join $root signoff mostrand.limits.toml]

    # library thresholds in percent of each pin's own supply
    variable delay_threshold 50
    variable slew_lower 20
    variable slew_upper 80

    # index grid, in ns and pF
    variable slew_limit 1.2
    variable slews {0.02 0.06 0.18 0.5 1.2}
    variable least_loads {0.001 0.005}
    variable sizing_loads {0.01 0.05 0.2}

    # transient runs, in ns
    variable edge_start 0.1
    variable largest_step 0.005
    variable settle_limits 8

    # arc deck whose input charge gives the pin capacitance
    variable capacitance_slew 2
    variable capacitance_load 0

    variable supplies {VDD VDDL VSS}
    variable ranges {}
    variable cells {}
    variable current {}
}

proc char::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

proc char::read_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc char::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# corners

# Reads the [[corner]] tables of the locked limits. Any line inside such
# a table that is not understood is refused, so a corner is never taken
# with a key missed.
proc char::corners {{path ""}} {
    variable limits
    if {$path eq ""} {
        set path $limits
    }
    set corners {}
    set corner ""
    set inside 0
    set number 0
    foreach line [concat [split [read_file $path] \n] {{[end]}}] {
        incr number
        set line [string trim [regsub {\s#.*$|^#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                dict set corners [corner_checked $corner $path] $corner
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set corner {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line - key value]} {
            dict set corner $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line - key value]} {
            dict set corner $key [number $value "$path:$number: $key"]
        } elseif {[regexp {^params\s*=\s*\{(.*)\}$} $line - inner]} {
            foreach pair [split $inner ,] {
                if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair - key value]} {
                    error "$path:$number: unparsed corner parameter '$pair'"
                }
                dict set corner $key [number $value "$path:$number: $key"]
            }
        } else {
            error "$path:$number: unparsed corner line '$line'"
        }
    }
    if {[dict size $corners] == 0} {
        error "$path has no \[\[corner\]\] table"
    }
    return $corners
}

proc char::corner_checked {corner path} {
    foreach key {name process vdd temp vddl} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    return [dict get $corner name]
}

proc char::supply_level {corner supply} {
    switch -- $supply {
        VDD {return [dict get $corner vdd]}
        VDDL {return [dict get $corner vddl]}
        VSS {return 0}
    }
    error "unknown supply $supply"
}

# The file name gives the corner's supplies and temperature, as the kit's
# libraries do: mostrand_typ_3p30v_1p20v_25c.
proc char::library_name {corner} {
    set parts [list mostrand [dict get $corner name]]
    foreach key {vdd vddl} {
        lappend parts [string map {. p} [format %.2f [dict get $corner $key]]]v
    }
    set temp [expr {round([dict get $corner temp])}]
    lappend parts [string map {- m} $temp]c
    return [join $parts _]
}

# cell descriptions

namespace eval char::description {}

proc char::description::input {name supply} {
    char::add_pin $name [dict create direction input supply $supply]
}

proc char::description::output {name supply function} {
    char::add_pin $name [dict create direction output supply $supply function $function]
}

proc char::description::physical {role} {
    if {$role ni {tap fill}} {
        error "physical role '$role' is neither tap nor fill"
    }
    dict set char::current role $role
}

proc char::description::level_shifter {type} {
    if {$type ni {LH HL}} {
        error "level shifter type '$type' is neither LH nor HL"
    }
    dict set char::current level_shifter $type
}

proc char::description::isolation {pin} {
    dict set char::current isolation $pin
}

proc char::add_pin {name pin} {
    variable current
    variable supplies
    if {[dict exists $current pins $name]} {
        error "pin $name is described twice"
    }
    if {[dict get $pin supply] ni [lrange $supplies 0 end-1]} {
        error "pin $name is on '[dict get $pin supply]', which is not a supply"
    }
    dict set current pins $name $pin
}

proc char::cell {name body} {
    variable cells
    variable current [dict create role logic pins {}]
    namespace eval description $body
    set pins [dict get $current pins]
    if {[dict get $current role] eq "logic" && [dict size $pins] == 0} {
        error "cell $name has no pins and is not physical"
    }
    if {[dict exists $current isolation]} {
        set enable [dict get $current isolation]
        if {![dict exists $pins $enable] || [dict get $pins $enable direction] ne "input"} {
            error "cell $name: the isolation enable $enable is not an input"
        }
    }
    dict set cells $name $current
}

proc char::supply_range {supply least greatest} {
    variable ranges
    dict set ranges $supply [list [number $least $supply] [number $greatest $supply]]
}

proc char::load_cells {{path ""}} {
    variable root
    variable cells {}
    variable ranges {}
    if {$path eq ""} {
        set path [file join $root char cells.tcl]
    }
    namespace eval ::char [list source $path]
    return $cells
}

proc char::pins_of {description direction} {
    set found {}
    dict for {name pin} [dict get $description pins] {
        if {[dict get $pin direction] eq $direction} {
            lappend found $name
        }
    }
    return $found
}

# functions and arcs

# Evaluates a Liberty function (! & | ^ * + and parentheses) for the pin
# values given as a dict of 0 and 1.
proc char::evaluate {function values} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^*+()]|\s+|.} $function]
    set expression ""
    foreach token $tokens {
        if {[regexp {^\s+$} $token]} {
            continue
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                error "function '$function' names $token, which is not an input"
            }
            append expression [dict get $values $token]
        } elseif {$token in {& *}} {
            append expression " && "
        } elseif {$token in {| +}} {
            append expression " || "
        } elseif {$token in {! ^ ( )}} {
            append expression $token
        } else {
            error "function '$function' has '$token'"
        }
    }
    if {[catch {expr $expression} result] || ![string is boolean -strict $result]} {
        error "function '$function' cannot be evaluated"
    }
    return [expr {$result ? 1 : 0}]
}

# every assignment of 0 and 1 to the pins, the first pin slowest
proc char::states {pins} {
    set states {{}}
    foreach pin $pins {
        set next {}
        foreach state $states {
            lappend next [dict merge $state [dict create $pin 0]] [dict merge $state [dict create $pin 1]]
        }
        set states $next
    }
    return $states
}

# Finds every arc from an input to an output, with its sense and the side
# states that let the input through.
proc char::arcs {description} {
    set inputs [pins_of $description input]
    set arcs {}
    foreach output [pins_of $description output] {
        set function [dict get $description pins $output function]
        foreach input $inputs {
            set sides {}
            set senses {}
            foreach side [states [lsearch -all -inline -not -exact $inputs $input]] {
                set low [evaluate $function [dict merge $side [dict create $input 0]]]
                set high [evaluate $function [dict merge $side [dict create $input 1]]]
                if {$low != $high} {
                    lappend sides $side
                    lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
                }
            }
            if {[llength $sides] == 0} {
                continue
            }
            if {[llength [lsort -unique $senses]] > 1} {
                error "arc $input to $output is not unate"
            }
            lappend arcs [dict create from $input to $output sense [lindex $senses 0] sides $sides]
        }
    }
    set reached [lmap arc $arcs {dict get $arc from}]
    foreach input $inputs {
        if {$input ni $reached} {
            error "input $input reaches no output, so its capacitance cannot be measured"
        }
    }
    return $arcs
}

proc char::output_edge {sense edge} {
    if {$sense eq "positive_unate"} {
        return $edge
    }
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# decks

proc char::header {title corner netlist} {
    set models [file join [kit] libs.tech ngspice models]
    set process [dict get $corner process]
    set lines [list $title]
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$process"
    lappend lines ".lib [file join $models cornerMOShv.lib] mos_$process"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include $netlist"
    return $lines
}

proc char::supplies_and_cell {cell ports corner} {
    variable supplies
    set lines {}
    foreach supply $supplies {
        lappend lines "vsupply_$supply $supply 0 [supply_level $corner $supply]"
    }
    lappend lines "xcell [join $ports] $cell"
    return $lines
}

# the whole input ramp, whose 20 to 80 % time is the slew
proc char::ramp {slew} {
    variable slew_lower
    variable slew_upper
    return [expr {$slew / (($slew_upper - $slew_lower) / 100.0)}]
}

# from the start of the edge to the end of the run
proc char::window {slew} {
    variable settle_limits
    variable slew_limit
    return [expr {[ramp $slew] + $settle_limits * $slew_limit}]
}

proc char::si {value scale} {
    return [format %.6g [expr {$value * $scale}]]
}

# One deck for an arc, side state, input edge and input slew. The loads
# are swept inside the deck, and every point prints its measures.
proc char::arc_deck {cell description ports corner netlist arc side edge slew loads} {
    variable delay_threshold
    variable slew_lower
    variable slew_upper
    variable edge_start
    variable largest_step
    set input [dict get $arc from]
    set output [dict get $arc to]
    set input_level [supply_level $corner [dict get $description pins $input supply]]
    set output_level [supply_level $corner [dict get $description pins $output supply]]
    set out_edge [output_edge [dict get $arc sense] $edge]

    set ramp [ramp $slew]
    set stop [expr {$edge_start + [window $slew]}]
    set from [expr {$edge eq "rise" ? 0 : $input_level}]
    set to [expr {$edge eq "rise" ? $input_level : 0}]

    set lines [header "$cell $input $edge to $output, slew $slew ns, [dict get $corner name]" $corner $netlist]
    lappend lines {*}[supplies_and_cell $cell $ports $corner]
    lappend lines "vpin_$input $input 0 pwl(0 $from [si $edge_start 1e-9] $from [si [expr {$edge_start + $ramp}] 1e-9] $to)"
    dict for {pin value} $side {
        set level [supply_level $corner [dict get $description pins $pin supply]]
        lappend lines "vpin_$pin $pin 0 [expr {$value ? $level : 0}]"
    }
    lappend lines "cload $output 0 [si [lindex $loads 0] 1e-12]"
    lappend lines ".option method=gear reltol=1e-4"

    set start [si $edge_start 1e-9]
    set end [si $stop 1e-9]
    set last [si [expr {$stop - $largest_step}] 1e-9]
    set low [expr {$output_level * $slew_lower / 100.0}]
    set high [expr {$output_level * $slew_upper / 100.0}]
    set slew_from [expr {$out_edge eq "rise" ? $low : $high}]
    set slew_to [expr {$out_edge eq "rise" ? $high : $low}]
    lappend lines .control "set num_threads=1"
    lappend lines "foreach load [join [lmap load $loads {si $load 1e-12}]]"
    lappend lines "  alter cload \$load"
    lappend lines "  tran [si $largest_step 1e-9] $end 0 [si $largest_step 1e-9]"
    lappend lines "  echo load \$load"
    lappend lines "  meas tran delay trig v($input) val=[expr {$input_level * $delay_threshold / 100.0}] $edge=1 targ v($output) val=[expr {$output_level * $delay_threshold / 100.0}] $out_edge=1"
    lappend lines "  meas tran transition trig v($output) val=$slew_from $out_edge=1 targ v($output) val=$slew_to $out_edge=1"
    lappend lines "  meas tran q_input integ i(vpin_$input) from=$start to=$end"
    foreach supply {VDD VDDL} {
        set name [string tolower $supply]
        lappend lines "  meas tran q_$name integ i(vsupply_$supply) from=$start to=$end"
        lappend lines "  meas tran i_${name}_start find i(vsupply_$supply) at=$start"
        lappend lines "  meas tran i_${name}_end find i(vsupply_$supply) at=$last"
    }
    lappend lines "  destroy all" end quit .endc .end
    return [join $lines \n]\n
}

proc char::arc_measures {} {
    return {delay transition q_input q_vdd i_vdd_start i_vdd_end q_vddl i_vddl_start i_vddl_end}
}

# one deck for every input state, each a DC operating point
proc char::leakage_deck {cell description ports corner netlist} {
    set inputs [pins_of $description input]
    set lines [header "$cell leakage, [dict get $corner name]" $corner $netlist]
    lappend lines {*}[supplies_and_cell $cell $ports $corner]
    foreach input $inputs {
        lappend lines "vpin_$input $input 0 0"
    }
    lappend lines ".option abstol=1e-16"
    lappend lines .control "set num_threads=1"
    set index 0
    foreach state [states $inputs] {
        dict for {pin value} $state {
            set level [supply_level $corner [dict get $description pins $pin supply]]
            lappend lines "alter vpin_$pin [expr {$value ? $level : 0}]"
        }
        lappend lines op "echo state $index"
        lappend lines "let leak_vdd = -i(vsupply_VDD)" "let leak_vddl = -i(vsupply_VDDL)"
        lappend lines "print leak_vdd leak_vddl" "destroy all"
        incr index
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# results

# Reads the log of one ngspice run. Each point starts with a marker line
# ("load 1e-15" or "state 0"), and every measure named must follow it with
# a number. A run that did not end, a failed measure, an error and a value
# that is not a number are refused.
proc char::parse_log {log status marker points names} {
    if {$status != 0} {
        error "ngspice ended with status $status"
    }
    if {![regexp -line {^ngspice-\S+ done$} $log]} {
        error "ngspice did not finish the run"
    }
    if {[regexp -line {^(.*failed!.*|Error.*|.*simulation\(s\) aborted.*)$} $log - line]} {
        error "ngspice: [string trim $line]"
    }
    set results {}
    set point -1
    foreach line [split $log \n] {
        if {[regexp "^$marker (\\S+)\\s*\$" $line - value]} {
            incr point
            if {$point >= [llength $points]} {
                error "more points than the [llength $points] expected"
            }
            set expected [lindex $points $point]
            if {[catch {expr {abs($value - $expected) > 1e-6 * abs($expected)}} differs] || $differs} {
                error "point $point is '$value', not $expected"
            }
            lappend results {}
        } elseif {$point >= 0 && [regexp {^(\w+)\s*=\s*(\S+)} $line - name value]} {
            if {$name in $names} {
                set values [lindex $results $point]
                dict set values $name [number $value "measure $name at $marker $expected"]
                lset results $point $values
            }
        }
    }
    if {[llength $results] != [llength $points]} {
        error "[llength $results] points in the log, [llength $points] expected"
    }
    set point 0
    foreach values $results {
        foreach name $names {
            if {![dict exists $values $name]} {
                error "measure $name is missing at $marker [lindex $points $point]"
            }
        }
        incr point
    }
    return $results
}

# the state of greatest leakage, as a list of state and power
proc char::worst_leakage {leakage} {
    set worst {}
    foreach entry $leakage {
        if {$worst eq "" || [dict get $entry power] > [dict get $worst power]} {
            set worst $entry
        }
    }
    if {$worst eq ""} {
        error "no leakage state"
    }
    return $worst
}

# The largest load that keeps both output transitions within the limit,
# from a straight line through the two largest sizing loads, rounded down
# to two significant digits. Transition is close to linear in the load
# there, and check_grid refuses a grid that the tables prove too wide.
proc char::largest_load {loads transitions limit} {
    set last [expr {[llength $loads] - 1}]
    set c0 [lindex $loads $last-1]
    set c1 [lindex $loads $last]
    set t0 [lindex $transitions $last-1]
    set t1 [lindex $transitions $last]
    if {$t1 <= $t0} {
        error "output transition does not grow with the load ($t0 ns at $c0 pF, $t1 ns at $c1 pF)"
    }
    set load [expr {$c0 + ($limit - $t0) * ($c1 - $c0) / ($t1 - $t0)}]
    set digits [expr {int(floor(log10($load))) - 1}]
    set step [expr {pow(10, $digits)}]
    return [format %.6g [expr {floor($load / $step + 1e-9) * $step}]]
}

# 5 loads: the least two, then geometric steps up to the largest
proc char::load_grid {largest} {
    variable least_loads
    set least [lindex $least_loads end]
    if {$largest < 4 * $least} {
        error "the largest load within the slew limit is $largest pF, under [expr {4 * $least}] pF"
    }
    set ratio [expr {pow($largest / $least, 1.0 / 3)}]
    set grid $least_loads
    foreach power {1 2} {
        lappend grid [format %.3g [expr {$least * pow($ratio, $power)}]]
    }
    lappend grid $largest
    return $grid
}

# Refuses a transition table with a value past the slew limit.
proc char::check_grid {cell table limit} {
    foreach row $table {
        foreach value $row {
            if {$value > $limit} {
                error "$cell: an output transition of $value ns is past the slew limit of $limit ns, so the load grid is refused"
            }
        }
    }
}

# pool

namespace eval char::pool {
    variable queue {}
    variable logs {}
    variable running 0
    variable failure ""
}

# Runs each deck in the folder of a worker, as many workers as cores, and
# returns each run's exit status and output by job name.
proc char::run_pool {folder jobs {workers 0}} {
    set kit [kit]
    if {$workers == 0} {
        set workers [exec nproc]
    }
    set pool::queue $jobs
    set pool::logs {}
    set pool::running 0
    set pool::failure ""
    set ::env(PDK) ihp-sg13g2
    for {set worker 0} {$worker < $workers} {incr worker} {
        set place [file join $folder worker_$worker]
        file mkdir $place
        file copy -force [file join $kit libs.tech ngspice .spiceinit] $place
        pool::next $place
    }
    while {$pool::running > 0} {
        vwait char::pool::running
    }
    if {$pool::failure ne ""} {
        error "a run could not start: $pool::failure"
    }
    return $pool::logs
}

proc char::pool::next {place} {
    variable queue
    variable running
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue name deck]
    char::write_file [file join $place $name.sp] $deck
    set channel [open [list | env -C $place ngspice -b $name.sp 2>@1] r]
    fconfigure $channel -blocking 0
    incr running
    fileevent $channel readable [list char::pool::read $channel $place $name ""]
}

proc char::pool::read {channel place name text} {
    variable logs
    variable running
    append text [::read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list char::pool::read $channel $place $name $text]
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    char::write_file [file join $place $name.log] $text
    dict set logs $name [list $status $text]

    # A run that cannot start stops the pool here, because an error in an
    # event handler would leave run_pool waiting for ever.
    if {[catch {next $place} message]} {
        variable failure $message
        variable queue {}
    }
    incr running -1
}

# characterisation

proc char::job_name {args} {
    set parts [lmap part $args {regsub -all {[^A-Za-z0-9._]} $part ""}]
    return [join [lsearch -all -inline -not -exact $parts ""] -]
}

proc char::side_name {side} {
    return [join [lmap {pin value} $side {string cat $pin $value}] ""]
}

proc char::first_arc {arcs output} {
    foreach arc $arcs {
        if {[dict get $arc to] eq $output} {
            return $arc
        }
    }
    error "output $output has no arc"
}

# the greatest of several tables, entry by entry
proc char::greatest {tables} {
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set result [lmap mine $result theirs $table {
            lmap a $mine b $theirs {expr {max($a, $b)}}
        }]
    }
    return $result
}

# The greatest capacitance of each input and edge over its arcs and side
# states, from a dict of input to a list of edge and value pairs.
proc char::pin_capacitance {measured} {
    set pins {}
    dict for {input entries} $measured {
        foreach edge {rise fall} {
            set values [lmap {which value} $entries {
                if {$which ne $edge} continue
                set value
            }]
            if {[llength $values] == 0} {
                error "input $input has no $edge capacitance"
            }
            dict set pins $input $edge [tcl::mathfunc::max {*}$values]
        }
    }
    return $pins
}

# Internal energy of one point in pJ: the charge that each supply gave,
# less its leakage over the window, times its voltage, less the energy
# that a rising output puts into the load.
proc char::energy {values corner load output_level out_edge window} {
    set energy 0.0
    foreach supply {VDD VDDL} {
        set name [string tolower $supply]
        set charge [expr {-[dict get $values q_$name]}]
        set leakage [expr {-([dict get $values i_${name}_start] + [dict get $values i_${name}_end]) / 2.0 * $window}]
        set energy [expr {$energy + [supply_level $corner $supply] * ($charge - $leakage)}]
    }
    if {$out_edge eq "rise"} {
        set energy [expr {$energy - $load * 1e-12 * $output_level * $output_level}]
    }
    return [expr {$energy * 1e12}]
}

proc char::run_results {logs job marker points names} {
    lassign [dict get $logs $job] status log
    if {[catch {parse_log $log $status $marker $points $names} message]} {
        error "run $job: $message"
    }
    return $message
}

proc char::characterise {cells build} {
    variable slews
    variable slew_limit
    variable sizing_loads
    variable capacitance_slew
    variable capacitance_load
    variable supplies

    # no kit, no runs
    kit
    set descriptions [load_cells]
    set corners [corners]
    set runs [file join $build char runs]
    file delete -force $runs

    # leakage and sizing
    set jobs {}
    set setup {}
    foreach cell $cells {
        if {![dict exists $descriptions $cell]} {
            error "char/cells.tcl does not describe $cell"
        }
        set description [dict get $descriptions $cell]
        set netlist [file normalize [file join $build extracted $cell.spice]]
        if {![file readable $netlist]} {
            error "no extracted netlist $netlist; run make extract"
        }
        set ports [template::subckt_ports $netlist $cell]
        set expected [concat [dict keys [dict get $description pins]] $supplies]
        if {[lsort $ports] ne [lsort $expected]} {
            error "$cell: the extracted ports ($ports) are not the described ones ($expected)"
        }
        set arcs [arcs $description]
        dict set setup $cell [dict create netlist $netlist ports $ports arcs $arcs description $description]
        dict for {name corner} $corners {
            lappend jobs [job_name $cell $name leakage] [leakage_deck $cell $description $ports $corner $netlist]
            foreach output [pins_of $description output] {
                set arc [first_arc $arcs $output]
                foreach edge {rise fall} {
                    lappend jobs [job_name $cell $name sizing $output $edge] \
                        [arc_deck $cell $description $ports $corner $netlist $arc \
                            [lindex [dict get $arc sides] 0] $edge [lindex $slews end] $sizing_loads]
                }
            }
        }
    }
    set logs [run_pool $runs $jobs]

    set results {}
    set jobs {}
    foreach cell $cells {
        dict with setup $cell {}
        dict for {name corner} $corners {
            set inputs [pins_of $description input]
            set leakage {}
            set points [run_results $logs [job_name $cell $name leakage] state \
                [lsearch -all [states $inputs] *] {leak_vdd leak_vddl}]
            foreach state [states $inputs] values $points {
                set power [expr {([supply_level $corner VDD] * [dict get $values leak_vdd] \
                    + [supply_level $corner VDDL] * [dict get $values leak_vddl]) * 1e12}]
                lappend leakage [dict create state $state power $power]
            }
            set result [dict create cell $cell corner $name slews $slews leakage $leakage loads {} arcs {} capacitance {}]

            foreach output [pins_of $description output] {
                set worst {}
                foreach edge {rise fall} {
                    set points [run_results $logs [job_name $cell $name sizing $output $edge] load \
                        [lmap load $sizing_loads {si $load 1e-12}] [arc_measures]]
                    lappend worst [lmap values $points {expr {[dict get $values transition] * 1e9}}]
                }
                set transitions [lindex [greatest [lmap edge $worst {list $edge}]] 0]
                set largest [largest_load $sizing_loads $transitions $slew_limit]
                dict set result loads $output [load_grid $largest]
            }

            foreach arc $arcs {
                set loads [dict get $result loads [dict get $arc to]]
                foreach side [dict get $arc sides] {
                    foreach edge {rise fall} {
                        foreach slew $slews {
                            lappend jobs [job_name $cell $name [dict get $arc from] [dict get $arc to] [side_name $side] $edge $slew] \
                                [arc_deck $cell $description $ports $corner $netlist $arc $side $edge $slew $loads]
                        }
                    }
                }
            }
            dict set results $cell $name $result
        }
    }
    set logs [run_pool $runs $jobs]

    foreach cell $cells {
        dict with setup $cell {}
        dict for {name corner} $corners {
            set result [dict get $results $cell $name]
            set capacitance {}
            set measured {}
            foreach arc $arcs {
                set input [dict get $arc from]
                set output [dict get $arc to]
                set loads [dict get $result loads $output]
                set input_level [supply_level $corner [dict get $description pins $input supply]]
                set output_level [supply_level $corner [dict get $description pins $output supply]]
                set tables {}
                foreach side [dict get $arc sides] {
                    foreach edge {rise fall} {
                        set out_edge [output_edge [dict get $arc sense] $edge]
                        set delays {}
                        set transitions {}
                        set energies {}
                        set row 0
                        foreach slew $slews {
                            set window [expr {[window $slew] * 1e-9}]
                            set points [run_results $logs [job_name $cell $name $input $output [side_name $side] $edge $slew] \
                                load [lmap load $loads {si $load 1e-12}] [arc_measures]]
                            lappend delays [lmap values $points {expr {[dict get $values delay] * 1e9}}]
                            lappend transitions [lmap values $points {expr {[dict get $values transition] * 1e9}}]
                            lappend energies [lmap values $points load $loads {
                                energy $values $corner $load $output_level $out_edge $window
                            }]
                            if {$row == $capacitance_slew} {
                                set charge [dict get [lindex $points $capacitance_load] q_input]
                                dict lappend capacitance $input $edge [expr {abs($charge) / $input_level * 1e12}]
                            }
                            incr row
                        }
                        dict lappend tables cell_$out_edge $delays
                        dict lappend tables ${out_edge}_transition $transitions
                        dict lappend tables ${out_edge}_power $energies
                    }
                }
                set arc_result [dict create from $input to $output sense [dict get $arc sense]]
                dict for {kind list} $tables {
                    dict set arc_result $kind [greatest $list]
                }
                check_grid $cell [dict get $arc_result rise_transition] $slew_limit
                check_grid $cell [dict get $arc_result fall_transition] $slew_limit
                lappend measured $arc_result
            }
            dict set result arcs $measured
            dict set result capacitance [pin_capacitance $capacitance]
            write_file [file join $build char $name $cell.dict] [format_result $result]
        }
    }
}

proc char::format_result {result} {
    set text ""
    dict for {key value} $result {
        append text [list $key $value] \n
    }
    return $text
}

proc char::read_result {path} {
    set text [read_file $path]
    if {[catch {dict size $text}] || ![dict exists $text cell] || ![dict exists $text arcs]} {
        error "$path is not a characterisation result"
    }
    return $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set build build
    if {[lindex $argv 0] eq "-build"} {
        set argv [lassign $argv - build]
    }
    set started [clock milliseconds]
    if {[catch {char::characterise $argv $build} message]} {
        puts stderr "char: $message"
        exit 1
    }
    puts "characterised [llength $argv] cells at every corner in [expr {([clock milliseconds] - $started) / 1000.0}] s"
}
