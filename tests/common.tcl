namespace eval common {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc common::magicrc {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

proc common::read_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Runs a command from the repository root with an empty stdin, keeps its
# output in the folder given, and returns its exit status and stderr. A
# command that cannot be started raises an error, so a missing tool fails
# the test instead of passing for a refusal.
proc common::run {folder args} {
    variable root
    file mkdir $folder
    set errors [file join $folder stderr.txt]
    set here [pwd]
    cd $root
    set status 0
    try {
        exec {*}$args << {} > [file join $folder stdout.txt] 2> $errors
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    return [list $status [read_file $errors]]
}

# Builds one cell with cells/build.tcl from the folder of its source into
# the tree given, and returns the exit status and stderr.
proc common::build_cell {tree cell folder} {
    variable root
    return [run $tree env CELL=$cell CELL_DIR=$folder BUILD_DIR=$tree \
        magic -dnull -noconsole -rcfile [magicrc] [file join $root cells build.tcl]]
}

# 1 when the script raises an error in the caller's frame
proc common::fails {script} {
    return [expr {[catch [list uplevel 1 $script]] == 1}]
}
