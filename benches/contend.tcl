source [file join [file dirname [file normalize [info script]]] cold.tcl]

# A down-shifter's thick NMOS, gated by VDD, must beat the keeper, whose
# drive follows VDDL. That is hardest hot with a slow NMOS, VDD low and
# VDDL high. The thick PMOS that raises the inner node is weakest at fs,
# -40 C with VDDL low.
namespace eval contend {
    variable points {
        {name sf_hot process sf temp 125 vdd 3.0 vddl 1.32}
        {name ss_hot process ss temp 125 vdd 3.0 vddl 1.32}
        {name fs_cold process fs temp -40 vdd 3.6 vddl 1.08}
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main {
        if {[llength $argv] != 1} {
            error "usage: tclsh benches/contend.tcl CELL"
        }
        cold::report [cold::simulate [lindex $argv 0] [bench::inputs] $contend::points contend vdd vddl {}]
    }
}
