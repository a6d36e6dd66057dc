namespace path {::tcl::mathop ::tcl::mathfunc}
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root cells template.tcl]
source [file join $root cells devices.tcl]
load contact_columns -silent
units microns

# One device of each oxide, drawn by the kit's generator at x = 2 um. The
# outer edges of its diffusion contacts give the two column centres.
foreach {kind contact l y} {hv_nmos hvndc 0.5 2.0 lv_nmos ndc 0.13 5.0} {
    devices::$kind 2.0 $y 1.0 $l
    box values 0um [- $y 1]um 4um [+ $y 1]um
    select area $contact
    lassign [select bbox] x1 - x2
    select clear
    set half [/ [dict get $sg13g2::ruleset contact_size] 2.0]
    puts [format "%s drawn %.3f %.3f procedure %.3f %.3f" $kind [+ $x1 $half] [- $x2 $half] \
        [devices::contact_x 2.0 $l left] [devices::contact_x 2.0 $l right]]
}
quit -noprompt
