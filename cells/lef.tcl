set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells template.tcl]

proc fail {message} {
    puts stderr "lef: $message"
    exit 1
}

if {$argc == 0} {
    fail "usage: tclsh cells/lef.tcl CELL ..."
}

set out [file join $root build lef]
file mkdir $out

set header "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"

# site
set site [open [file join $out site.lef] w]
puts -nonewline $site $header
puts $site ""
puts $site "SITE $template::site_name"
puts $site "  CLASS CORE ;"
puts $site "  SYMMETRY Y ;"
puts $site [format "  SIZE %.3f BY %.3f ;" $template::site_width $template::row_height]
puts $site "END $template::site_name"
puts $site ""
puts $site "END LIBRARY"
close $site

# macros, in the order given
set library [open [file join $out mostrand.lef] w]
puts -nonewline $library $header
foreach cell $argv {
    set path [file join $root build mag $cell.lef]
    if {![file readable $path]} {
        fail "$cell: no LEF at $path"
    }
    set text [read [set f [open $path]]]
    close $f
    if {![regexp "(?s)\nMACRO $cell\n.*?\nEND $cell\n" $text macro]} {
        fail "$cell: no MACRO $cell in $path"
    }
    puts -nonewline $library $macro
}
puts $library "\nEND LIBRARY"
close $library
