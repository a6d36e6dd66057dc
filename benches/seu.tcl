source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval seu {
    # charge search, in fC
    variable least 0.1
    variable greatest 1000.0
    variable steps 14

    # double-exponential pulse, in ps, from the time below
    variable rise 50
    variable fall 200
    variable strike 1.0

    # a pair is judged this long after the pulse, in ns
    variable settle 2.0
    variable step 0.002

    variable supplies {VDD VDDL VSS}
}

# the netlist

# The MOS devices of the cell's subcircuit in a flat extracted netlist, each
# as a dict of name, kind (n or p), drain, gate, source and bulk.
proc seu::devices {path cell} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set inside 0
    set found {}
    set number 0
    foreach line [split [char::read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$first eq ".ends" && $inside} {
            if {[llength $found] == 0} {
                error "$path: $cell has no MOS device"
            }
            return $found
        } elseif {$inside && [string match x* $first] && [llength $words] >= 6} {
            set model [lindex $words 5]
            if {![regexp {^sg13_(lv|hv)_(n|p)mos$} $model - - kind]} {
                error "$path line $number: '$model' is not a MOS model of the kit"
            }
            lassign [lrange $words 1 4] drain gate source bulk
            lappend found [dict create name [lindex $words 0] kind $kind drain $drain gate $gate \
                source $source bulk $bulk]
        } elseif {$inside && [string match x* $first]} {
            error "$path line $number: a device line with [llength $words] words"
        }
    }
    error "$path has no complete .subckt $cell"
}

# Each node that a strike can reach, with its kinds of diffusion: n where an
# NMOS drain or source lies on it, and p, with the PMOS bulk as its well net,
# where a PMOS drain or source does. Supplies and the nodes that reach only
# gates are left out.
proc seu::nodes {devices} {
    variable supplies
    set nodes {}
    foreach device $devices {
        foreach terminal {drain source} {
            set node [dict get $device $terminal]
            if {$node in $supplies} {
                continue
            }
            set kind [dict get $device kind]
            if {$kind eq "p"} {
                set well [dict get $device bulk]
                if {[dict exists $nodes $node p] && [dict get $nodes $node p] ne $well} {
                    error "node $node lies in two wells, [dict get $nodes $node p] and $well"
                }
                dict set nodes $node p $well
            } else {
                dict set nodes $node n VSS
            }
        }
    }
    return $nodes
}

# The drains of the cross-coupled pairs: two devices of one kind, each with
# its gate on a drain or source of the other.
proc seu::pairs {devices} {
    set pairs {}
    foreach a $devices {
        foreach b $devices {
            if {[dict get $a name] >= [dict get $b name] || [dict get $a kind] ne [dict get $b kind]} {
                continue
            }
            set ga [dict get $a gate]
            set gb [dict get $b gate]
            if {$ga ne $gb && $ga in [list [dict get $b drain] [dict get $b source]] \
                    && $gb in [list [dict get $a drain] [dict get $a source]]} {
                set pair [lsort [list $ga $gb]]
                if {$pair ni $pairs} {
                    lappend pairs $pair
                }
            }
        }
    }
    return $pairs
}

# searching

# The least charge that upsets the cell, by bench::bisect between the
# least and the greatest charge. upsets is a command that takes a charge in
# fC and returns 1 when it upsets the cell. The result holds the bound at
# which the search ended, or the least charge found to upset with the
# greatest found not to.
proc seu::search {upsets} {
    variable least
    variable greatest
    variable steps
    set found [bench::bisect $upsets $least $greatest $steps]
    switch -- [dict get $found bound] {
        greatest { return [dict create bound greatest charge $greatest] }
        least { return [dict create bound least charge $least] }
    }
    return [dict create bound "" charge [dict get $found above] below [dict get $found below]]
}

# The least measured charge of the results, each a dict with name and
# search, as its name and charge. A search that ended at a bound is no
# measured value.
proc seu::least_charge {results} {
    set least {}
    foreach result $results {
        set found [dict get $result search]
        if {[dict get $found bound] ne ""} {
            continue
        }
        if {$least eq "" || [dict get $found charge] < [dict get $least charge]} {
            set least [dict create name [dict get $result name] charge [dict get $found charge]]
        }
    }
    return $least
}

# decks

# the deck's net of a node, the output Y being a port
proc seu::net_of {node} {
    return [expr {$node eq "Y" ? "y" : "xcell.$node"}]
}

proc seu::current {charge_fc} {
    variable rise
    variable fall
    return [expr {$charge_fc * 1e-15 / (($fall - $rise) * 1e-12)}]
}

# The pulse between two nets: a source into the node from its well for a p
# strike, and out of it to VSS for an n strike. Its charge is the integral
# of the double exponential, the current times the fall time less the rise
# time.
proc seu::pulse {node sense well charge_fc} {
    variable rise
    variable fall
    variable strike
    set net [net_of $node]
    set shape [format "exp(0 %g %gn %gp %gn %gp)" [current $charge_fc] $strike $rise $strike $fall]
    if {$sense eq "n"} {
        return "istrike $net vss $shape"
    }
    return "istrike [string tolower $well] $net $shape"
}

# The title, models, supplies, inputs at their levels and the cell, the
# lines that every deck of the bench begins with.
proc seu::circuit {title cell netlist header point levels} {
    dict with point {}
    set lines [list "$title, $process, $temp C"]
    lappend lines {*}[bench::header $header $process $temp]
    lappend lines ".include $netlist"
    lappend lines "vsupply_vdd vdd 0 $vdd" "vsupply_vddl vddl 0 $vddl" "vsupply_vss vss 0 0"
    set nets [dict create Y y VDD vdd VDDL vddl VSS vss]
    dict for {pin level} $levels {
        lappend lines "vpin_[string tolower $pin] [string tolower $pin] 0 $level"
        dict set nets $pin [string tolower $pin]
    }
    lappend lines [instance $cell $netlist $nets]
    return $lines
}

# One strike in one input state. levels maps each input to its level in
# volts, and the deck prints Y's extremes and each pair node's level after
# the settling time.
proc seu::deck {cell netlist header point levels node sense well charge_fc pair_nodes} {
    variable strike
    variable settle
    variable step
    set lines [circuit "$cell struck on $node ($sense) with $charge_fc fC" $cell $netlist $header $point $levels]
    lappend lines [pulse $node $sense $well $charge_fc]
    lappend lines ".option method=gear reltol=1e-4"
    set end [expr {$strike + $settle}]
    lappend lines .control "set num_threads=1" "tran ${step}n ${end}n 0 ${step}n" "echo run 1"
    lappend lines "let y_low = minimum(v(y))" "let y_high = maximum(v(y))"
    set names {y_low y_high}
    foreach pair_node $pair_nodes {
        set net [net_of $pair_node]
        lappend lines "let [measure $pair_node] = v($net)\[length(v($net)) - 1\]"
        lappend names [measure $pair_node]
    }
    lappend lines "print [join $names]" quit .endc .end
    return [join $lines \n]\n
}

# ngspice prints vector names in lower case
proc seu::measure {node} {
    return at_[string tolower $node]
}

proc seu::measures {pair_nodes} {
    return [concat {y_low y_high} [lmap node $pair_nodes {measure $node}]]
}

# An upset: Y crosses half its supply, or a pair node ends on the other side
# of half VDD from where it stood before the strike.
proc seu::upset {values output_supply y_before pair_before vdd} {
    set half [expr {$output_supply / 2.0}]
    if {$y_before > $half ? [dict get $values y_low] < $half : [dict get $values y_high] > $half} {
        return 1
    }
    dict for {node before} $pair_before {
        set after [dict get $values [measure $node]]
        if {($before > $vdd / 2.0) != ($after > $vdd / 2.0)} {
            return 1
        }
    }
    return 0
}

# an instance line of the cell with a net for every port
proc seu::instance {cell netlist nets} {
    set ports [template::subckt_ports $netlist $cell]
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "$cell in $netlist has the port $port, which the bench does not drive"
        }
    }
    return "xcell [join [lmap port $ports {dict get $nets $port}]] $cell"
}

# The DC levels of Y and of the pair nodes in one input state, before any
# strike.
proc seu::operating_deck {cell netlist header point levels pair_nodes} {
    set lines [circuit "$cell operating point" $cell $netlist $header $point $levels]
    lappend lines .control "set num_threads=1" op "echo run 1" "let y_level = v(y)"
    set names {y_level}
    foreach pair_node $pair_nodes {
        lappend lines "let [measure $pair_node] = v([net_of $pair_node])"
        lappend names [measure $pair_node]
    }
    lappend lines "print [join $names]" quit .endc .end
    return [join $lines \n]\n
}

# runs

# each input state as a name, such as a1_iso0, and the level of each input
proc seu::input_states {description point} {
    set states {}
    foreach state [char::states [char::pins_of $description input]] {
        set name [join [lmap {pin value} $state {string cat [string tolower $pin] $value}] _]
        set levels {}
        dict for {pin value} $state {
            set supply [string tolower [dict get $description pins $pin supply]]
            dict set levels $pin [expr {$value ? [dict get $point $supply] : 0}]
        }
        lappend states $name $levels
    }
    return $states
}

# The probe of one search inside a coroutine: it hands the charge to the
# driver and takes back whether it upset the cell.
proc seu::ask {charge} {
    return [yield $charge]
}

# Runs every search of the cell at one point, one round of runs at a time,
# and returns one result for each node, state and sense.
proc seu::simulate {cell description netlist header point folder} {
    set devices [devices $netlist $cell]
    set pair_nodes [lsort -unique [concat {*}[pairs $devices]]]
    set output_supply [dict get $point [string tolower [dict get $description pins Y supply]]]
    set states [input_states $description $point]

    # levels before the strikes
    set jobs {}
    foreach {state levels} $states {
        lappend jobs op_$state [operating_deck $cell $netlist $header $point $levels $pair_nodes]
    }
    set logs [bench::run [file join $folder runs] $jobs]
    set before {}
    foreach {state levels} $states {
        dict set before $state [lindex [bench::results $logs op_$state run {1} \
            [concat y_level [lmap node $pair_nodes {measure $node}]]] 0]
    }

    # one coroutine for each search
    set searches {}
    set index 0
    dict for {node kinds} [nodes $devices] {
        dict for {sense well} $kinds {
            foreach {state levels} $states {
                set key search_[incr index]
                set charge [coroutine ::seu::$key seu::search seu::ask]
                dict set searches $key [dict create name ${node}_${state}_$sense node $node sense $sense \
                    well $well state $state levels $levels charge $charge]
            }
        }
    }

    set results {}
    set round 0
    while {[dict size $searches] > 0} {
        incr round
        set jobs {}
        dict for {key search} $searches {
            dict with search {
                lappend jobs $key-$round [deck $cell $netlist $header $point $levels $node $sense $well \
                    $charge $pair_nodes]
            }
        }
        set logs [bench::run [file join $folder runs] $jobs]
        dict for {key search} $searches {
            set values [lindex [bench::results $logs $key-$round run {1} [measures $pair_nodes]] 0]
            set state [dict get $search state]
            set pair_before {}
            foreach pair_node $pair_nodes {
                dict set pair_before $pair_node [dict get $before $state [measure $pair_node]]
            }
            set answer [::seu::$key [upset $values $output_supply [dict get $before $state y_level] \
                $pair_before [dict get $point vdd]]]
            if {[string is double -strict $answer]} {
                dict set searches $key charge $answer
            } else {
                lappend results [dict merge [dict remove $search charge levels] [dict create search $answer]]
                dict unset searches $key
            }
        }
    }
    return $results
}

proc seu::report {results} {
    variable least
    variable greatest
    foreach result [lsort -index 1 $results] {
        set name [dict get $result name]
        set found [dict get $result search]
        switch -- [dict get $found bound] {
            greatest {
                puts "qcrit_${name}: no upset up to 1 pC"
            }
            least {
                puts "qcrit_${name}: upset at $least fC, the least charge of the search, so at most that"
            }
            default {
                bench::figure qcrit_${name}_fc [dict get $found charge]
            }
        }
    }
    if {[lsearch -exact [lmap result $results {dict get $result search bound}] least] >= 0} {
        puts "qcrit_min_fc: none, a node upsets at the least charge of the search"
        return
    }
    set found [least_charge $results]
    if {$found eq ""} {
        puts "qcrit_min_fc: none, no node upsets up to 1 pC"
        return
    }
    puts "least: [dict get $found name]"
    bench::figure qcrit_min_fc [dict get $found charge]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main {
        # A kit cell is described as the library cell whose pins it has.
        if {[llength $argv] ni {1 2}} {
            error "usage: tclsh benches/seu.tcl CELL ?DESCRIBED_AS?"
        }
        lassign $argv cell described
        if {$described eq ""} {
            set described $cell
        }
        set cells [char::load_cells]
        if {![dict exists $cells $described]} {
            error "char/cells.tcl does not describe $described"
        }
        set inputs [bench::inputs]
        set point [bench::corner_point]
        seu::report [seu::simulate $cell [dict get $cells $described] [dict get $inputs netlist] \
            [dict get $inputs header] $point [dict get $inputs folder]]
    }
}
