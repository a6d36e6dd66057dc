source [file join [file dirname [file normalize [info script]]] .. char char.tcl]

namespace eval bench {
    variable processes {tt ss sf fs ff}
    variable ports {A Y VDD VDDL VSS}
}

# files of the run

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; a bench runs under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR"
    }
    return $::env($name)
}

proc bench::inputs {} {
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set folder [file normalize [setting SIGNOFF_DIR]]
    foreach {what path} [list header $header netlist $netlist] {
        if {![file readable $path]} {
            error "no $what $path"
        }
    }
    return [dict create header [char::read_file $header] netlist $netlist folder $folder]
}

# the corner that signoff runs a bench at
proc bench::corner_point {} {
    set point [dict create name [setting SIGNOFF_CORNER] process [setting SIGNOFF_PROCESS]]
    foreach {key name} {temp SIGNOFF_TEMP vdd SIGNOFF_VDD vddl SIGNOFF_VDDL} {
        dict set point $key [char::number [setting $name] $name]
    }
    return $point
}

# decks

# Rewrites signoff's header for the bench's own process and temperature.
# The two MOS corner lines get the bench's section and the supply
# parameters are dropped, because the bench sets its own supplies. The
# other lines (seed, the corners of the other device kinds) are kept as
# signoff writes them.
proc bench::header {text process temp} {
    variable processes
    if {$process ni $processes} {
        error "process '$process' is none of $processes"
    }
    set lines {}
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.lib\s+(\S*cornerMOS(lv|hv)\.lib)\s+\S+$} $line - path kind]} {
            lappend found [string tolower $kind]
            lappend lines ".lib $path mos_$process"
        } elseif {[regexp -nocase {^\.temp\s} $line]} {
            continue
        } elseif {[regexp -nocase {^\.param\s+vddl?\s*=\s*\S+$} $line]} {
            continue
        } else {
            lappend lines $line
        }
    }
    foreach kind {lv hv} {
        if {$kind ni $found} {
            error "the header has no .lib line for cornerMOS$kind.lib, so the process $process cannot be set"
        }
    }
    lappend lines ".temp $temp"
    return $lines
}

# An instance line of the cell, its nets given by port name. The netlist
# must have exactly the shifter's ports.
proc bench::instance {name cell netlist nets} {
    variable ports
    set found [template::subckt_ports $netlist $cell]
    if {[lsort $found] ne [lsort $ports]} {
        error "$cell in $netlist has the ports ($found), not ($ports)"
    }
    return "$name [join [lmap port $found {dict get $nets $port}]] $cell"
}

# 3.6 gives 3p6, for figure names
proc bench::volts {value} {
    return [string map {. p} [format %.1f $value]]
}

# runs and figures

proc bench::run {folder jobs} {
    set workers [expr {min([exec nproc], [llength $jobs] / 2)}]
    return [char::run_pool $folder $jobs $workers]
}

# Reads a run's log as char::parse_log does. A .nodeset on a node that
# is not in the netlist and a print of a vector that does not exist are
# only warnings in ngspice, so both are refused here.
proc bench::figures {log status marker points names} {
    foreach pattern {{Nodeset on non-existent node} {is not available}} {
        if {[regexp -line "^.*$pattern.*\$" $log line]} {
            error "ngspice: [string trim $line]"
        }
    }
    return [char::parse_log $log $status $marker $points $names]
}

proc bench::results {logs job marker points names} {
    if {![dict exists $logs $job]} {
        error "run $job has no log"
    }
    lassign [dict get $logs $job] status log
    if {[catch {figures $log $status $marker $points $names} message]} {
        error "run $job: $message"
    }
    return $message
}

# decisions

# 1 when a level lies within band percent of the supply from its rail
proc bench::at_rail {level rail supply band} {
    switch -- $rail {
        high {return [expr {$level >= $supply * (1 - $band / 100.0)}]}
        low {return [expr {$level <= $supply * $band / 100.0}]}
    }
    error "rail '$rail' is neither high nor low"
}

# the entry with the greatest value under key, the first of equal ones
proc bench::greatest {entries key} {
    if {[llength $entries] == 0} {
        error "no entry to take the greatest $key from"
    }
    set greatest [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry $key] > [dict get $greatest $key]} {
            set greatest $entry
        }
    }
    return $greatest
}

# 1 when every entry holds 1 under key
proc bench::all {entries key what} {
    if {[llength $entries] == 0} {
        error "no $what to judge"
    }
    foreach entry $entries {
        if {![dict get $entry $key]} {
            return 0
        }
    }
    return 1
}

# Bisection on a log scale between least and greatest for the given steps
# in all, greatest first and then least. above is a command that takes a
# value and returns 1 when the value lies at or above the boundary sought.
# The result names the bound at which the search ended (least when least
# already lies above, greatest when greatest does not), or holds the last
# bracket, below and above, with the number of runs.
proc bench::bisect {above least greatest steps} {
    if {![{*}$above $greatest]} {
        return [dict create bound greatest runs 1]
    }
    if {[{*}$above $least]} {
        return [dict create bound least runs 2]
    }
    set below $least
    set upper $greatest
    for {set run 3} {$run <= $steps} {incr run} {
        set value [expr {sqrt($below * $upper)}]
        if {[{*}$above $value]} {
            set upper $value
        } else {
            set below $value
        }
    }
    return [dict create bound "" below $below above $upper runs $steps]
}

proc bench::figure {name value} {
    puts [format "%s = %.4g" $name $value]
}

proc bench::main {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}
