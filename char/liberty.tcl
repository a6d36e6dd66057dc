source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval liberty {
    variable text ""
    variable depth 0
}

proc liberty::line {line} {
    variable text
    variable depth
    append text [string repeat "  " $depth] $line \n
}

proc liberty::open_group {head} {
    variable depth
    line "$head \{"
    incr depth
}

proc liberty::close_group {} {
    variable depth
    incr depth -1
    line "\}"
}

proc liberty::value {number} {
    set text [format %.6g $number]
    if {$text eq "-0"} {
        return 0
    }
    return $text
}

proc liberty::values {list} {
    return "\"[join [lmap number $list {value $number}] {, }]\""
}

proc liberty::table {kind template slews loads rows} {
    open_group "$kind ($template)"
    line "index_1 ([values $slews]);"
    line "index_2 ([values $loads]);"
    set lines [lmap row $rows {values $row}]
    line "values ( \\"
    set last [expr {[llength $lines] - 1}]
    set index 0
    foreach row $lines {
        line "  $row[expr {$index < $last ? ", \\" : " \\"}]"
        incr index
    }
    line ");"
    close_group
}

# Liberty's when string of a state, such as "A & !ISO"
proc liberty::when {state} {
    set terms [lmap {pin value} $state {expr {$value ? $pin : "!$pin"}}]
    return [join $terms " & "]
}

# Areas in um2 from the SIZE of each macro of a LEF file.
proc liberty::areas {path} {
    set areas {}
    set cell ""
    foreach line [split [char::read_file $path] \n] {
        if {[regexp {^MACRO (\S+)} $line - cell]} {
            continue
        }
        if {$cell ne "" && [regexp {^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;} $line - width height]} {
            dict set areas $cell [format %.6g [expr {$width * $height}]]
            set cell ""
        }
    }
    return $areas
}

proc liberty::power_down {description pin} {
    set supplies [list [dict get $description pins $pin supply]]
    if {[dict exists $description level_shifter]} {
        set supplies {VDD VDDL}
    }
    return [join [concat [lmap supply $supplies {string cat ! $supply}] VSS] " + "]
}

proc liberty::cell {name description result area ranges} {
    set slews [dict get $result slews]
    open_group "cell ($name)"
    line "area : [value $area];"
    set role [dict get $description role]
    if {$role ne "logic"} {
        line "dont_touch : true;"
        line "dont_use : true;"
    }
    if {$role eq "fill"} {
        line "is_filler_cell : true;"
    }

    # leakage
    set leakage [dict get $result leakage]
    line "cell_leakage_power : [value [dict get [char::worst_leakage $leakage] power]];"
    foreach entry $leakage {
        if {[dict size [dict get $entry state]] == 0} {
            continue
        }
        open_group "leakage_power ()"
        line "when : \"[when [dict get $entry state]]\";"
        line "value : [value [dict get $entry power]];"
        close_group
    }

    # level shifter and isolation
    if {[dict exists $description level_shifter]} {
        set type [dict get $description level_shifter]
        set from [expr {$type eq "LH" ? "VDDL" : "VDD"}]
        set to [expr {$type eq "LH" ? "VDD" : "VDDL"}]
        line "is_level_shifter : true;"
        line "level_shifter_type : $type;"
        line "input_voltage_range ([join [lmap number [dict get $ranges $from] {value $number}] {, }]);"
        line "output_voltage_range ([join [lmap number [dict get $ranges $to] {value $number}] {, }]);"
    }
    if {[dict exists $description isolation]} {
        line "is_isolation_cell : true;"
    }

    # supplies
    foreach supply {VDD VDDL VSS} {
        open_group "pg_pin ($supply)"
        line "voltage_name : $supply;"
        line "pg_type : [expr {$supply eq "VSS" ? "primary_ground" : "primary_power"}];"
        if {$supply eq "VDD"} {
            line "std_cell_main_rail : true;"
        }
        close_group
    }

    # signal pins
    dict for {pin facts} [dict get $description pins] {
        set supply [dict get $facts supply]
        open_group "pin ($pin)"
        line "direction : [dict get $facts direction];"
        line "related_power_pin : $supply;"
        line "related_ground_pin : VSS;"
        if {[dict get $facts direction] eq "input"} {
            set capacitance [dict get $result capacitance $pin]
            set rise [dict get $capacitance rise]
            set fall [dict get $capacitance fall]
            line "capacitance : [value [expr {($rise + $fall) / 2.0}]];"
            line "rise_capacitance : [value $rise];"
            line "fall_capacitance : [value $fall];"
            if {[dict exists $description level_shifter]} {
                line "level_shifter_data_pin : true;"
                line "input_signal_level : $supply;"
            }
            if {[dict exists $description isolation]} {
                if {[dict get $description isolation] eq $pin} {
                    line "isolation_cell_enable_pin : true;"
                } else {
                    line "isolation_cell_data_pin : true;"
                }
            }
        } else {
            set loads [dict get $result loads $pin]
            line "function : \"[dict get $facts function]\";"
            line "power_down_function : \"[power_down $description $pin]\";"
            line "max_capacitance : [value [lindex $loads end]];"
            foreach arc [dict get $result arcs] {
                if {[dict get $arc to] ne $pin} {
                    continue
                }
                open_group "timing ()"
                line "related_pin : \"[dict get $arc from]\";"
                line "timing_sense : [dict get $arc sense];"
                line "timing_type : combinational;"
                foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                    table $kind delay_template $slews $loads [dict get $arc $kind]
                }
                close_group
                open_group "internal_power ()"
                line "related_pin : \"[dict get $arc from]\";"
                foreach kind {rise_power fall_power} {
                    table $kind energy_template $slews $loads [dict get $arc $kind]
                }
                close_group
            }
        }
        close_group
    }
    close_group
}

# Writes the library of one corner from the characterisation results in
# build/char/CORNER, with areas from the rebuilt LEF.
proc liberty::write {cells corner build {descriptions ""}} {
    variable text ""
    variable depth 0
    if {$descriptions eq ""} {
        set descriptions [char::load_cells]
    }
    set areas [areas [file join $build lef mostrand.lef]]
    set ranges $char::ranges
    set name [char::library_name $corner]
    set corner_name [dict get $corner name]
    set results {}
    foreach cell $cells {
        if {![dict exists $descriptions $cell]} {
            error "char/cells.tcl does not describe $cell"
        }
        if {![dict exists $areas $cell]} {
            error "the LEF has no macro $cell, so its area is unknown"
        }
        dict set results $cell [char::read_result [file join $build char $corner_name $cell.dict]]
        if {[dict get $results $cell corner] ne $corner_name} {
            error "the result of $cell is for corner [dict get $results $cell corner], not $corner_name"
        }
    }
    set slews [dict get [lindex [dict values $results] 0] slews]

    line "/* Generated by char/liberty.tcl from the characterisation of the extracted cells"
    line "   at corner $corner_name. Do not edit; rebuild with make lib. */"
    open_group "library ($name)"
    line "technology (cmos);"
    line "delay_model : table_lookup;"
    line "time_unit : \"1ns\";"
    line "voltage_unit : \"1V\";"
    line "current_unit : \"1uA\";"
    line "pulling_resistance_unit : \"1kohm\";"
    line "leakage_power_unit : \"1pW\";"
    line "capacitive_load_unit (1, pf);"
    line "nom_process : 1;"
    line "nom_temperature : [value [dict get $corner temp]];"
    line "nom_voltage : [value [dict get $corner vdd]];"
    foreach supply {VDD VDDL VSS} {
        line "voltage_map ($supply, [value [char::supply_level $corner $supply]]);"
    }
    open_group "operating_conditions ($corner_name)"
    line "process : 1;"
    line "temperature : [value [dict get $corner temp]];"
    line "voltage : [value [dict get $corner vdd]];"
    close_group
    line "default_operating_conditions : $corner_name;"
    foreach edge {rise fall} {
        line "input_threshold_pct_$edge : [value $char::delay_threshold];"
        line "output_threshold_pct_$edge : [value $char::delay_threshold];"
        line "slew_lower_threshold_pct_$edge : [value $char::slew_lower];"
        line "slew_upper_threshold_pct_$edge : [value $char::slew_upper];"
    }
    line "slew_derate_from_library : 1;"
    line "default_max_transition : [value $char::slew_limit];"
    line "default_cell_leakage_power : 0;"
    line "default_fanout_load : 1;"
    line "default_input_pin_cap : 0;"
    line "default_inout_pin_cap : 0;"
    line "default_output_pin_cap : 0;"
    line "default_leakage_power_density : 0;"
    open_group "lu_table_template (delay_template)"
    line "variable_1 : input_net_transition;"
    line "variable_2 : total_output_net_capacitance;"
    line "index_1 ([values $slews]);"
    line "index_2 ([values {0.001 0.005 0.01 0.05 0.1}]);"
    close_group
    open_group "power_lut_template (energy_template)"
    line "variable_1 : input_transition_time;"
    line "variable_2 : total_output_net_capacitance;"
    line "index_1 ([values $slews]);"
    line "index_2 ([values {0.001 0.005 0.01 0.05 0.1}]);"
    close_group
    foreach cell $cells {
        cell $cell [dict get $descriptions $cell] [dict get $results $cell] [dict get $areas $cell] $ranges
    }
    close_group
    return $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set build build
    if {[lindex $argv 0] eq "-build"} {
        set argv [lassign $argv - build]
    }
    if {[catch {
        dict for {name corner} [char::corners] {
            set path [file join $build lib [char::library_name $corner].lib]
            char::write_file $path [liberty::write $argv $corner $build]
            puts "wrote $path"
        }
    } message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}
