proc fail {message} {
    puts stderr "mag: $message"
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

set source [file join $folder $cell.tcl]
if {![file readable $source]} {
    fail "$cell: no source $source"
}

namespace path {::tcl::mathop ::tcl::mathfunc}

if {[catch {
    source [file join $root cells template.tcl]
    source [file join $root cells devices.tcl]
    source $source
    if {[info procs ::$cell] eq ""} {
        error "$source defines no procedure $cell"
    }
    $cell
} message]} {
    fail "$cell: $message"
}

if {[catch {
    file mkdir [file join $out mag] [file join $out gds]
    cd [file join $out mag]
    save $cell
    gds write [file join $out gds $cell.gds]
    lef write [file join $out mag $cell.lef]
    set channel [open [file join $out mag $cell.oxide] w]
    puts $channel [join [template::oxide_lines] \n]
    close $channel
} message]} {
    fail "$cell: $message"
}
quit -noprompt
