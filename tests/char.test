package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval char_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases char]
    variable output [file join $root build test char_[pid]]
    variable typical [file join $root lib mostrand_typ_3p30v_1p20v_25c.lib]
    variable slow [file join $root lib mostrand_slow_3p00v_1p08v_125c.lib]
}

source [file join $char_cases::root char liberty.tcl]
source [file join $char_cases::root char specify.tcl]

proc char_cases::log {name} {
    variable cases
    return [common::read_file [file join $cases logs $name.log]]
}

proc char_cases::parse {name {status 0} {points {1e-15 5e-15}}} {
    return [char::parse_log [log $name] $status load $points [char::arc_measures]]
}

# a table of made-up values that grow with slew and load
proc char_cases::rows {base} {
    set rows {}
    foreach slew {0 1 2 3 4} {
        lappend rows [lmap load {0 1 2 3 4} {expr {$base * (1 + $slew) + 0.01 * $load}}]
    }
    return $rows
}

proc char_cases::arc {from to sense} {
    set arc [dict create from $from to $to sense $sense]
    foreach kind {cell_rise cell_fall rise_transition fall_transition} base {0.1 0.08 0.09 0.07} {
        dict set arc $kind [rows $base]
    }
    foreach kind {rise_power fall_power} base {0.02 0.01} {
        dict set arc $kind [rows $base]
    }
    return $arc
}

# Writes made-up results of the two cells of tests/cases/char/cells.tcl
# and a LEF of their sizes into a build folder, and returns the library.
proc char_cases::fixture_library {folder {corner_of_results typ} {lef_cells {shifter_case isolation_case}}} {
    set loads {0.001 0.005 0.01 0.02 0.05}
    set shifter [dict create cell shifter_case corner $corner_of_results slews $char::slews \
        leakage {{state {A 0} power 2.5} {state {A 1} power 4.0}} \
        loads [dict create Y $loads] arcs [list [arc A Y positive_unate]] \
        capacitance {A {rise 0.0021 fall 0.0019}}]
    set isolation [dict create cell isolation_case corner $corner_of_results slews $char::slews \
        leakage {{state {A 0 ISO 0} power 1.0} {state {A 0 ISO 1} power 1.5} {state {A 1 ISO 0} power 3.0} {state {A 1 ISO 1} power 0.5}} \
        loads [dict create Y $loads] arcs [list [arc A Y positive_unate] [arc ISO Y negative_unate]] \
        capacitance {A {rise 0.004 fall 0.004} ISO {rise 0.005 fall 0.0052}}]
    char::write_file [file join $folder char typ shifter_case.dict] [char::format_result $shifter]
    char::write_file [file join $folder char typ isolation_case.dict] [char::format_result $isolation]
    set lef ""
    foreach cell $lef_cells {
        append lef "MACRO $cell\n  CLASS CORE ;\n  SIZE 3.840 BY 6.720 ;\nEND $cell\n"
    }
    char::write_file [file join $folder lef mostrand.lef] $lef
    set descriptions [char::load_cells [file join $char_cases::cases cells.tcl]]
    set corner [dict get [char::corners] typ]
    return [liberty::write {shifter_case isolation_case} $corner $folder $descriptions]
}

# OpenSTA's and Yosys's complaints about a Liberty file
proc char_cases::sta_complaints {path} {
    variable output
    set script [file join $output sta_[file rootname [file tail $path]].tcl]
    char::write_file $script "read_liberty [list $path]\nputs \"read [list $path]\"\nexit\n"
    lassign [common::run [file join $output sta] sta -no_init -no_splash -exit $script] status errors
    set text [common::read_file [file join $output sta stdout.txt]]$errors
    if {$status != 0 || ![string match "*read $path*" $text]} {
        return "sta did not finish: $text"
    }
    return [regexp -all -inline -line {^.*(?:Warning|Error|warning|error).*$} $text]
}

proc char_cases::yosys_complaints {path} {
    variable output
    lassign [common::run [file join $output yosys] yosys -q -p "read_liberty -lib $path"] status errors
    set text [common::read_file [file join $output yosys stdout.txt]]$errors
    if {$status != 0} {
        return "yosys ended with status $status: $text"
    }
    return [regexp -all -inline -line {^.*(?:Warning|Error|warning|error).*$} $text]
}

# total gate area in um2 of the extracted devices whose gate is on a net,
# by device model
proc char_cases::gate_areas {path net} {
    set areas {}
    foreach line [split [common::read_file $path] \n] {
        if {[regexp -nocase {^X\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(sg13_\S+)\s.*\mw=([0-9.]+)u\s.*\ml=([0-9.]+)u} $line - gate model width length]} {
            if {$gate eq $net} {
                dict incr areas $model 0
                dict set areas $model [expr {[dict get $areas $model] + $width * $length}]
            }
        }
    }
    return $areas
}

# oxide capacitance in fF/um2 of a thick-oxide device at the typical corner
proc char_cases::oxide_capacitance {model} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    regexp {hv_(nmos|pmos)} $model - kind
    set text [common::read_file [file join $models sg13g2_moshv_parm.lib]]
    if {![regexp "toxo\\s*=\\s*'(\[0-9.e+-\]+)\\*sg13g2_hv_${kind}_toxo'" $text - thickness]} {
        error "no toxo for $kind in the kit's models"
    }
    set corners [common::read_file [file join $models cornerMOShv.lib]]
    regexp {(?s)\.LIB mos_tt\n(.*?)\.ENDL} $corners - typical
    if {![regexp "sg13g2_hv_${kind}_toxo\\s*=\\s*(\\S+)" $typical - factor]} {
        error "no typical toxo factor for $kind"
    }
    return [expr {3.9 * 8.854e-12 / ($thickness * $factor) * 1e15 / 1e12}]
}

proc char_cases::liberty_value {path cell pin attribute} {
    set library [specify::read_liberty $path]
    set group [specify::group [specify::group $library cell $cell] pin $pin]
    return [specify::simple $group $attribute]
}

# corners

test char-1.1 {the locked limits give both corners with their supplies} -body {
    set corners [char::corners]
    list [dict keys $corners] \
        [lmap name {typ slow} {dict get $corners $name process}] \
        [lmap name {typ slow} {dict get $corners $name vdd}] \
        [lmap name {typ slow} {dict get $corners $name vddl}] \
        [lmap name {typ slow} {dict get $corners $name temp}]
} -result {{typ slow} {tt ss} {3.3 3.0} {1.2 1.08} {25 125}}

test char-1.2 {library names follow the corner's supplies and temperature} -body {
    set names [lmap corner [dict values [char::corners]] {char::library_name $corner}]
    lappend names [char::library_name [dict get [char::corners [file join $char_cases::cases corners_cold.toml]] cold]]
} -result {mostrand_typ_3p30v_1p20v_25c mostrand_slow_3p00v_1p08v_125c mostrand_cold_3p60v_1p32v_m40c}

test char-1.3 {a missing limits file fails} -body {
    common::fails {char::corners [file join $char_cases::cases no_such.toml]}
} -result 1

test char-1.4 {an unparsed line in a corner fails} -body {
    catch {char::corners [file join $char_cases::cases corners_garbled.toml]} message
    set message
} -match glob -result {*unparsed corner line 'voltage 3.3'}

test char-1.5 {a corner without vddl fails} -body {
    catch {char::corners [file join $char_cases::cases corners_without_vddl.toml]} message
    set message
} -match glob -result {*a corner has no vddl}

test char-1.6 {a supply that is not a number fails} -body {
    catch {char::corners [file join $char_cases::cases corners_bad_number.toml]} message
    set message
} -match glob -result {*'3.3.0' is not a number}

# functions and arcs

test char-2.1 {an inverter has one negative arc} -body {
    set arcs [char::arcs [dict get [char::load_cells] inv_x1]]
    lmap arc $arcs {list [dict get $arc from] [dict get $arc to] [dict get $arc sense] [dict get $arc sides]}
} -result {{A Y negative_unate {{}}}}

test char-2.2 {an isolation cell's arcs each have their one side state} -body {
    set cells [char::load_cells [file join $char_cases::cases cells.tcl]]
    set arcs [char::arcs [dict get $cells isolation_case]]
    lmap arc $arcs {list [dict get $arc from] [dict get $arc sense] [dict get $arc sides]}
} -result {{A positive_unate {{ISO 0}}} {ISO negative_unate {{A 1}}}}

test char-2.3 {a function that is not unate is refused} -body {
    set description [dict create role logic pins [dict create A {direction input supply VDD} \
        B {direction input supply VDD} Y {direction output supply VDD function {A ^ B}}]]
    catch {char::arcs $description} message
    set message
} -result {arc A to Y is not unate}

test char-2.4 {a garbled function and a function of an unknown pin are refused} -body {
    list [catch {char::evaluate {A $ B} {A 1 B 0}} first] $first \
        [catch {char::evaluate {A & C} {A 1 B 0}} second] $second \
        [catch {char::evaluate {A B} {A 1 B 0}} third] $third
} -result {1 {function 'A $ B' has '$'} 1 {function 'A & C' names C, which is not an input} 1 {function 'A B' cannot be evaluated}}

test char-2.5 {an input that reaches no output is refused} -body {
    set description [dict create role logic pins [dict create A {direction input supply VDD} \
        B {direction input supply VDD} Y {direction output supply VDD function {!A}}]]
    catch {char::arcs $description} message
    set message
} -result {input B reaches no output, so its capacitance cannot be measured}

test char-2.6 {a pin on a net that is not a supply is refused} -body {
    catch {char::load_cells [file join $char_cases::output bad_supply.tcl]} message
    set message
} -setup {
    char::write_file [file join $char_cases::output bad_supply.tcl] "cell wrong {\n    input A VCC\n    output Y VDD A\n}\n"
} -result {pin A is on 'VCC', which is not a supply}

# meas results

test char-3.1 {a complete log gives every measure at both loads} -body {
    set points [char_cases::parse good]
    list [llength $points] [dict get [lindex $points 1] delay] [dict get [lindex $points 0] q_input]
} -result {2 5.254065e-11 -1.66490e-14}

test char-3.2 {a missing measure fails} -body {
    catch {char_cases::parse missing_measure} message
    set message
} -result {measure q_vdd is missing at load 5e-15}

test char-3.3 {a garbled number fails} -body {
    catch {char_cases::parse garbled_number} message
    set message
} -result {measure delay at load 5e-15: '5.254.065e-11' is not a number}

test char-3.4 {a value that is not a number fails} -body {
    catch {char_cases::parse not_a_number} message
    set message
} -result {measure delay at load 5e-15: 'nan' is not a number}

test char-3.5 {a failed measure fails} -body {
    catch {char_cases::parse failed_measure} message
    set message
} -result {ngspice: Error: measure  delay  trig(TARG) : out of interval}

test char-3.6 {a run that did not finish fails} -body {
    catch {char_cases::parse unfinished} message
    set message
} -result {ngspice did not finish the run}

test char-3.7 {a run that ended with a non-zero status fails} -body {
    catch {char_cases::parse good 1} message
    set message
} -result {ngspice ended with status 1}

test char-3.8 {a point other than the one expected fails} -body {
    catch {char_cases::parse other_load} message
    set message
} -result {point 1 is '2e-15', not 5e-15}

test char-3.9 {fewer points than expected fail} -body {
    catch {char_cases::parse good 0 {1e-15 5e-15 1e-14}} message
    set message
} -result {2 points in the log, 3 expected}

# leakage

test char-4.1 {the worst leakage state is found when it comes last} -body {
    dict get [char::worst_leakage {{state {A 0} power 0.3} {state {A 1} power 0.5}}] state
} -result {A 1}

test char-4.2 {the worst leakage state is found when it comes first} -body {
    dict get [char::worst_leakage {{state {A 0} power 0.5} {state {A 1} power 0.3}}] state
} -result {A 0}

test char-4.3 {no leakage state fails} -body {
    common::fails {char::worst_leakage {}}
} -result 1

# load grid

test char-5.1 {the largest load comes from the line through the two largest sizing loads} -body {
    # 0.05 + (1.2 - 0.3) * 0.15 / 0.7 = 0.2429 pF, rounded down to 0.24
    char::largest_load {0.01 0.05 0.2} {0.1 0.3 1.0} 1.2
} -result 0.24

test char-5.2 {the grid holds the least loads, two geometric steps and the largest} -body {
    # steps of (0.24 / 0.005) ** (1 / 3) = 3.634 from 5 fF
    char::load_grid 0.24
} -result {0.001 0.005 0.0182 0.066 0.24}

test char-5.3 {a cell that cannot drive 20 fF within the limit is refused} -body {
    catch {char::load_grid 0.019} message
    set message
} -result {the largest load within the slew limit is 0.019 pF, under 0.02 pF}

test char-5.4 {a transition at the slew limit passes} -body {
    char::check_grid inv_x1 {{0.1 0.5 1.2} {0.2 0.6 1.19}} 1.2
} -result {}

test char-5.5 {a transition 5 ps past the slew limit refuses the grid} -body {
    catch {char::check_grid inv_x1 {{0.1 0.5 1.2} {0.2 0.6 1.205}} 1.2} message
    set message
} -result {inv_x1: an output transition of 1.205 ns is past the slew limit of 1.2 ns, so the load grid is refused}

test char-5.6 {a transition that does not grow with the load fails} -body {
    common::fails {char::largest_load {0.01 0.05 0.2} {0.1 0.3 0.3} 1.2}
} -result 1

test char-5.7 {every committed transition lies within the slew limit} -body {
    set past {}
    foreach path [list $char_cases::typical $char_cases::slow] {
        foreach {- value} [regexp -all -inline {_transition \(delay_template\) \{[^\}]*values \(([^)]*)\)} [common::read_file $path]] {
            foreach number [regexp -all -inline {[-0-9.e]+} $value] {
                if {$number > $char::slew_limit} {
                    lappend past $number
                }
            }
        }
    }
    set past
} -result {}

test char-5.8 {the greatest of two tables is taken entry by entry, in either order} -body {
    set first {{1 4} {5 2}}
    set second {{3 2} {1 6}}
    list [char::greatest [list $first $second]] [char::greatest [list $second $first]]
} -result {{{3 4} {5 6}} {{3 4} {5 6}}}

test char-5.9 {an input takes its greatest capacitance over its arcs, in either order} -body {
    list [char::pin_capacitance {A {rise 0.004 fall 0.003 rise 0.005 fall 0.002}}] \
        [char::pin_capacitance {A {rise 0.005 fall 0.002 rise 0.004 fall 0.003}}]
} -result {{A {rise 0.005 fall 0.003}} {A {rise 0.005 fall 0.003}}}

test char-5.10 {an input without a falling edge fails} -body {
    catch {char::pin_capacitance {A {rise 0.004}}} message
    set message
} -result {input A has no fall capacitance}

test char-5.11 {a cell that drives just 20 fF within the limit is kept} -body {
    char::load_grid 0.02
} -result {0.001 0.005 0.00794 0.0126 0.02}

# Liberty writer

test char-6.1 {a level shifter gets its attributes} -body {
    set text [char_cases::fixture_library [file join $char_cases::output writer]]
    regexp {(?s)cell \(shifter_case\) \{.*?\n  \}\n} $text cell
    lmap pattern {
        {is_level_shifter : true;}
        {level_shifter_type : LH;}
        {input_voltage_range (1.08, 1.32);}
        {output_voltage_range (3, 3.6);}
        {level_shifter_data_pin : true;}
        {input_signal_level : VDDL;}
        {related_power_pin : VDDL;}
        {power_down_function : "!VDD + !VDDL + VSS";}
    } {expr {[string first $pattern $cell] >= 0}}
} -result {1 1 1 1 1 1 1 1}

test char-6.2 {an isolation cell gets its attributes} -body {
    set text [char_cases::fixture_library [file join $char_cases::output writer]]
    regexp {(?s)cell \(isolation_case\) \{.*?\n  \}\n} $text cell
    regexp {(?s)pin \(ISO\) \{.*?\}} $cell enable
    regexp {(?s)pin \(A\) \{.*?\}} $cell data
    list [string first {is_isolation_cell : true;} $cell] \
        [string match {*isolation_cell_enable_pin : true;*} $enable] \
        [string match {*isolation_cell_data_pin : true;*} $data] \
        [string match {*power_down_function : "!VDD + VSS";*} $cell]
} -match regexp -result {^[0-9]+ 1 1 1$}

test char-6.3 {every pin names its supplies, and VDD is the main rail} -body {
    set library [specify::read_liberty $char_cases::typical]
    set missing {}
    foreach cell [specify::groups $library cell] {
        foreach pin [specify::groups $cell pin] {
            foreach attribute {related_power_pin related_ground_pin} {
                if {[catch {specify::simple $pin $attribute}]} {
                    lappend missing "[lindex $cell 2]/[lindex $pin 2] $attribute"
                }
            }
        }
        set main [specify::group $cell pg_pin VDD]
        if {[specify::simple $main std_cell_main_rail] ne "true"} {
            lappend missing "[lindex $cell 2] main rail"
        }
    }
    set missing
} -result {}

test char-6.4 {OpenSTA reads the fixture library with no warning} -body {
    set path [file join $char_cases::output writer fixture.lib]
    char::write_file $path [char_cases::fixture_library [file join $char_cases::output writer]]
    char_cases::sta_complaints $path
} -result {}

test char-6.5 {Yosys reads the fixture library with no warning} -body {
    set path [file join $char_cases::output writer fixture.lib]
    char::write_file $path [char_cases::fixture_library [file join $char_cases::output writer]]
    char_cases::yosys_complaints $path
} -result {}

test char-6.6 {OpenSTA reads both committed libraries with no warning} -body {
    list [char_cases::sta_complaints $char_cases::typical] [char_cases::sta_complaints $char_cases::slow]
} -result {{} {}}

test char-6.7 {Yosys reads both committed libraries with no warning} -body {
    list [char_cases::yosys_complaints $char_cases::typical] [char_cases::yosys_complaints $char_cases::slow]
} -result {{} {}}

test char-6.8 {a cell that the LEF lacks is refused} -body {
    catch {char_cases::fixture_library [file join $char_cases::output no_macro] typ shifter_case} message
    set message
} -result {the LEF has no macro isolation_case, so its area is unknown}

test char-6.9 {a result of another corner is refused} -body {
    catch {char_cases::fixture_library [file join $char_cases::output other_corner] slow} message
    set message
} -result {the result of shifter_case is for corner slow, not typ}

test char-6.10 {the cell's leakage is its worst state, and each state is written} -body {
    set text [char_cases::fixture_library [file join $char_cases::output writer]]
    regexp {(?s)cell \(isolation_case\) \{.*?\n  \}\n} $text cell
    list [lindex [regexp -inline {cell_leakage_power : [0-9.]+;} $cell] 0] \
        [regexp -all -inline {when : "[^"]*";\s*value : [0-9.]+;} $cell]
} -result {{cell_leakage_power : 3;} {{when : "!A & !ISO";
      value : 1;} {when : "!A & ISO";
      value : 1.5;} {when : "A & !ISO";
      value : 3;} {when : "A & ISO";
      value : 0.5;}}}

test char-6.11 {a missing result fails} -body {
    file delete -force [file join $char_cases::output missing_result]
    file mkdir [file join $char_cases::output missing_result lef]
    char::write_file [file join $char_cases::output missing_result lef mostrand.lef] "MACRO inv_x1\n  SIZE 1.920 BY 6.720 ;\nEND inv_x1\n"
    common::fails {liberty::write inv_x1 [dict get [char::corners] typ] [file join $char_cases::output missing_result]}
} -result 1

test char-6.12 {the library's supply ranges are the specification's, and lsup_x1's committed ranges follow them} -body {
    char::load_cells
    set ranges $char::ranges
    set committed {}
    foreach path [list $char_cases::typical $char_cases::slow] {
        set cell [specify::group [specify::read_liberty $path] cell lsup_x1]
        lappend committed [specify::complex $cell input_voltage_range] [specify::complex $cell output_voltage_range]
    }
    list [dict get $ranges VDD] [dict get $ranges VDDL] $committed
} -result {{3.0 3.6} {1.08 1.32} {{1.08 1.32} {3 3.6} {1.08 1.32} {3 3.6}}}

test char-6.13 {fill is written as a filler cell and tap is not} -body {
    set descriptions [char::load_cells]
    set result [dict create slews $char::slews leakage {{state {} power 0.5}} loads {} arcs {} capacitance {}]
    lmap name {fill tap} {
        set liberty::text ""
        set liberty::depth 0
        liberty::cell $name [dict get $descriptions $name] $result 1.92 $char::ranges
        regexp -all {is_filler_cell : true;} $liberty::text
    }
} -result {1 0}

# specify

test char-7.1 {a lookup at a grid point gives the entry} -body {
    set table {{0.02 0.06} {0.001 0.005} {{1.0 2.0} {3.0 4.0}}}
    specify::lookup $table 0.02 0.005
} -result 2.0

test char-7.2 {a lookup between points interpolates both ways} -body {
    # at a quarter of the slew step and half the load step:
    # 0.75 * (1 + 2) / 2 + 0.25 * (3 + 4) / 2 = 2.0
    set table {{0.02 0.06} {0.001 0.005} {{1.0 2.0} {3.0 4.0}}}
    format %.6f [specify::lookup $table 0.03 0.003]
} -result 2.000000

test char-7.3 {a point outside the index is refused} -body {
    set table {{0.02 0.06} {0.001 0.005} {{1.0 2.0} {3.0 4.0}}}
    catch {specify::lookup $table 0.01 0.003} message
    set message
} -result {slew 0.01 lies outside the table's index (0.02 to 0.06)}

test char-7.4 {the model gets one block, and a second run keeps the text} -body {
    set source "`timescale 1ns / 1ps\nmodule inv_x1 (A, Y);\n    not (Y, A);\nendmodule\n"
    set once [specify::model $source {{(A => Y) = (0.0657, 0.0428);}} library]
    set twice [specify::model $once {{(A => Y) = (0.0657, 0.0428);}} library]
    list [expr {$once eq $twice}] [regexp -all -line {^    specify$} $once] [string match "*endspecify\nendmodule\n" $once]
} -result {1 1 1}

test char-7.5 {a model without a timescale of 1 ns is refused} -body {
    catch {specify::model "module inv_x1 (A, Y);\nendmodule\n" {{(A => Y) = (1, 1);}} library} message
    set message
} -result {the model has no `timescale 1ns, so its delays would not be in ns}

test char-7.6 {a Liberty file with an unclosed group, an unclosed string or no file fails} -body {
    list [common::fails {specify::read_liberty [file join $char_cases::cases unclosed.lib]}] \
        [common::fails {specify::read_liberty [file join $char_cases::cases broken_string.lib]}] \
        [common::fails {specify::read_liberty [file join $char_cases::cases no_such.lib]}]
} -result {1 1 1}

test char-7.7 {each committed specify delay is the typical table's entry at 20 ps and 5 fF} -body {
    set library [specify::read_liberty $char_cases::typical]
    set timing [lindex [specify::groups [specify::group [specify::group $library cell inv_x1] pin Y] timing] 0]
    set entries {}
    foreach kind {cell_rise cell_fall} {
        lassign [specify::table $library [lindex [specify::groups $timing $kind] 0]] slews loads rows
        lappend entries [format %.4f [lindex $rows [lsearch -real $slews 0.02] [lsearch -real $loads 0.005]]]
    }
    regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);} [common::read_file [file join $char_cases::root cells inv_x1 inv_x1.v]] - rise fall
    list [expr {$rise == [lindex $entries 0]}] [expr {$fall == [lindex $entries 1]}]
} -result {1 1}

test char-7.8 {a lookup off the diagonal of a 3 by 3 table takes the slew as the row and the load as the column} -body {
    # rows follow the slew and columns the load, so the entry at slew 0.06
    # and load 0.01 is 22, where the transposed lookup would give 31
    set table {{0.02 0.06 0.18} {0.001 0.005 0.01} {{10 11 12} {20 21 22} {30 31 32}}}
    lmap point {{0.06 0.01} {0.18 0.005} {0.12 0.003}} {
        format %.3f [specify::lookup $table {*}$point]
    }
} -result {22.000 31.000 25.500}

# against a hand calculation and a second simulation

test char-8.1 {inv_x1's input capacitance lies within 30 % of its gate area times the oxide capacitance} -body {
    set expected 0.0
    dict for {model area} [char_cases::gate_areas [file join $char_cases::root build extracted inv_x1.spice] A] {
        set expected [expr {$expected + $area * [char_cases::oxide_capacitance $model]}]
    }
    set measured [expr {[char_cases::liberty_value $char_cases::typical inv_x1 A capacitance] * 1000}]
    set ratio [expr {$measured / $expected}]
    list [expr {$expected > 3.0}] [expr {$ratio > 0.7 && $ratio < 1.3}] [format %.2f $ratio]
} -match glob -result {1 1 *}

test char-8.2 {at its max_capacitance, inv_x1 at the slow corner comes within 80 to 100 % of the slew limit} -body {
    set load [char_cases::liberty_value $char_cases::slow inv_x1 Y max_capacitance]
    set corner [dict get [char::corners] slow]
    set description [dict get [char::load_cells] inv_x1]
    set netlist [file join $char_cases::root build extracted inv_x1.spice]
    set arc [lindex [char::arcs $description] 0]
    set jobs {}
    foreach edge {rise fall} {
        lappend jobs $edge [char::arc_deck inv_x1 $description [template::subckt_ports $netlist inv_x1] \
            $corner $netlist $arc {} $edge [lindex $char::slews end] [list $load]]
    }
    set logs [char::run_pool [file join $char_cases::output second] $jobs 2]
    set worst 0.0
    foreach edge {rise fall} {
        set values [lindex [char::run_results $logs $edge load [list [char::si $load 1e-12]] [char::arc_measures]] 0]
        set worst [expr {max($worst, [dict get $values transition] * 1e9)}]
    }
    set share [expr {$worst / $char::slew_limit}]
    list [expr {$share > 0.8 && $share <= 1.0}] [format %.2f $share]
} -match glob -result {1 *}

# pool

test char-9.1 {a deck that ngspice cannot read fails and names its run} -body {
    set logs [char::run_pool [file join $char_cases::output pool] {broken "broken deck\n.include no_such.spice\n.end\n"} 1]
    catch {char::run_results $logs broken load {1e-15} delay} message
    set message
} -match glob -result {run broken: ngspice ended with status *}

test char-9.2 {a run that cannot start after another has ended stops the pool with an error} -body {
    set deck "empty deck\n.end\n"
    catch {char::run_pool [file join $char_cases::output stuck] [list first $deck first.sp/second $deck] 1} message
    set message
} -match glob -result {a run could not start: *}

test char-9.3 {the characteriser with PDK_ROOT unset says so, without a Tcl trace} -body {
    lassign [common::run [file join $char_cases::output no_kit] env -u PDK_ROOT \
        [info nameofexecutable] char/char.tcl -build [file join $char_cases::output no_kit] inv_x1] status errors
    list $status [string trim $errors]
} -result {1 {char: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2}}

file delete -force $char_cases::output
cleanupTests
