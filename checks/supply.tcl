namespace eval supply {
    # the net each supply pin must be on, by the library of the master
    variable domains {
        mostrand {VDD VDD VDDL VDDL VSS VSS}
        sg13g2_stdcell {VDD VDDL VSS VSS}
    }
}

proc supply::read_database {} {
    if {![info exists ::env(SUPPLY_DB)] || $::env(SUPPLY_DB) eq ""} {
        error "SUPPLY_DB is not set; run as SUPPLY_DB=design.odb openroad -exit -no_init -no_splash checks/supply.tcl"
    }
    set path $::env(SUPPLY_DB)
    if {![file isfile $path]} {
        error "no database at $path"
    }

    # OpenROAD crashes on the next call into a database that failed to
    # read, so the check stops at a failed read_db.
    if {[catch {read_db $path} message]} {
        error "$path is not a readable OpenDB database: $message"
    }
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        error "$path holds no design"
    }
    if {[llength [$block getInsts]] == 0} {
        error "the design in $path has no instances"
    }
    return $block
}

# one line per supply pin off its domain's net, and the counts checked
proc supply::findings {block} {
    variable domains
    set findings {}
    set instances 0
    set pins 0
    foreach inst [$block getInsts] {
        incr instances
        set master [$inst getMaster]
        set library [[$master getLib] getName]
        set name "[$inst getName] ([$master getName], $library)"
        if {![dict exists $domains $library]} {
            lappend findings "$name: library $library is neither mostrand nor sg13g2_stdcell, so its supplies cannot be checked"
            continue
        }

        foreach iterm [$inst getITerms] {
            if {[$iterm getSigType] ni {POWER GROUND}} {
                continue
            }
            incr pins
            set pin [[$iterm getMTerm] getName]
            if {![dict exists $domains $library $pin]} {
                lappend findings "$name: supply pin $pin has no domain in library $library"
                continue
            }
            set wanted [dict get $domains $library $pin]
            set net [$iterm getNet]
            if {$net eq "NULL"} {
                lappend findings "$name: $pin is on no net, must be on $wanted"
            } elseif {[$net getName] ne $wanted} {
                lappend findings "$name: $pin is on [$net getName], must be on $wanted"
            }
        }
    }
    return [list $findings $instances $pins]
}

if {[catch {
    lassign [supply::findings [supply::read_database]] findings instances pins
} message]} {
    puts stderr "supply: $message"
    exit 1
}
foreach finding $findings {
    puts stderr "supply: $finding"
}
if {[llength $findings] > 0} {
    set count [llength $findings]
    puts stderr "supply: $count [expr {$count == 1 ? "finding" : "findings"}] in $instances instances"
    exit 1
}
puts "supply: $instances instances and $pins supply pins on their domains' nets"
exit 0
