# Magic reports an error such as an unknown layer by printing it to stderr
# through Tcl's puts and then carries on. Every such line is kept while the
# cell is drawn and written, and any one of them fails the build.
rename ::puts ::magic_puts
set reported {}
proc ::puts {args} {
    if {[llength $args] >= 2 && [lindex $args end-1] eq "stderr"} {
        foreach line [split [lindex $args end] \n] {
            if {[string trim $line] ne ""} {
                lappend ::reported [string trim $line]
            }
        }
    }
    ::magic_puts {*}$args
}

proc fail {message} {
    magic_puts stderr "mag: $message"
    exit 1
}

if {![info exists env(CELL)] || $env(CELL) eq ""} {
    fail "no cell named in CELL"
}
set cell $env(CELL)
set root [file normalize [file join [file dirname [info script]] ..]]

# test cases build from their own folder into their own tree
set folder [file join $root cells $cell]
if {[info exists env(CELL_DIR)]} {
    set folder [file normalize $env(CELL_DIR)]
}
set out [file join $root build]
if {[info exists env(BUILD_DIR)]} {
    set out [file normalize $env(BUILD_DIR)]
}
set gds [file join $out gds $cell.gds]

set source [file join $folder $cell.tcl]
if {![file readable $source]} {
    fail "$cell: no source $source"
}

namespace path {::tcl::mathop ::tcl::mathfunc}

# Tcl names neither the file nor the line of an unclosed brace, so an error
# while the cell's source is read gives both, from the trace.
if {[catch {
    source [file join $root cells template.tcl]
    source [file join $root cells devices.tcl]
} message]} {
    fail "$cell: $message"
}
if {[catch {source $source} message options]} {
    set line ""
    regexp {\(file "[^"]*" line (\d+)\)} [dict get $options -errorinfo] - line
    fail "$cell: $source:$line: $message"
}

# drawing
if {[catch {
    if {[info procs ::$cell] eq ""} {
        error "$source defines no procedure $cell"
    }
    set template::schematic [file join $folder $cell.cdl]
    $cell
} message]} {
    fail "$cell: $message"
}
if {$reported ne ""} {
    fail "$cell: Magic reported: [lindex $reported 0]"
}

# views
if {[catch {
    file mkdir [file join $out mag] [file join $out gds]
    cd [file join $out mag]
    save $cell
    gds write $gds
    lef write [file join $out mag $cell.lef]
    set channel [open [file join $out mag $cell.oxide] w]
    magic_puts $channel [join [template::oxide_lines] \n]
    close $channel
} message]} {
    file delete $gds
    fail "$cell: $message"
}
if {$reported ne ""} {
    file delete $gds
    fail "$cell: Magic reported: [lindex $reported 0]"
}
quit -noprompt
