source [file join [file dirname [file normalize [info script]]] bench.tcl]

# A copy of a kit cell's extracted netlist with its ports renamed to the
# library's, so that the benches drive it as they drive a library cell. Each
# map entry is KIT=LIBRARY, and every port must be named.
namespace eval kit_netlist {}

proc kit_netlist::rename {text cell map} {
    set ports {}
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            foreach port $ports {
                if {![dict exists $map $port]} {
                    error "$cell has the port $port, which the map does not name"
                }
            }
        }
        if {[llength $ports] > 0 && [string index $line 0] ne "*"} {
            set line [join [lmap word $words {
                expr {[dict exists $map $word] ? [dict get $map $word] : $word}
            }]]
        }
        lappend lines $line
    }
    if {[llength $ports] == 0} {
        error "no .subckt $cell"
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::main {
        if {[llength $argv] < 3} {
            error "usage: tclsh benches/kit_netlist.tcl NETLIST OUT KIT=LIBRARY ..."
        }
        set argv [lassign $argv source target]
        set cell [file rootname [file tail $source]]
        set map {}
        foreach pair $argv {
            if {![regexp {^([^=]+)=([^=]+)$} $pair - from to]} {
                error "'$pair' is not KIT=LIBRARY"
            }
            dict set map $from $to
        }
        char::write_file $target [kit_netlist::rename [char::read_file $source] $cell $map]\n
    }
}
