set cases [file dirname [file normalize [info script]]]
set output $::env(SUPPLY_CASES_OUTPUT)
source [file join $cases design.tcl]

source [file join $root block supplies.tcl]
write_db [file join $output snippet.odb]

# An instance of a third library is left on no net by the snippet, which
# stops on it; the other instances stay connected from the run above.
read_lef [file join $cases nokit.lef]
set stray [odb::dbInst_create $block [[ord::get_db] findMaster nokit_cell] nokit_0]
set result [open [file join $output nokit_snippet.txt] w]
if {[catch {source [file join $root block supplies.tcl]} message]} {
    puts $result $message
} else {
    puts $result "the snippet passed"
}
close $result
write_db [file join $output nokit.odb]
odb::dbInst_destroy $stray

[[$block findInst FILLER_0_1] findITerm VDD] disconnect
write_db [file join $output open_filler.odb]

# by pin name alone, from no connection
foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
        if {[$iterm getSigType] in {POWER GROUND}} {
            $iterm disconnect
        }
    }
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
write_db [file join $output by_name.odb]

foreach inst [$block getInsts] {
    odb::dbInst_destroy $inst
}
write_db [file join $output empty.odb]
