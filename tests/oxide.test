package require tcltest 2.5
namespace import ::tcltest::*

namespace eval oxide_cases {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases oxide]
    variable output [file join $root build test oxide_[pid]]
    variable python python3
    if {[info exists ::env(PYTHON_EXE)]} {
        set python $::env(PYTHON_EXE)
    }
}

# Runs KLayout Python code and returns its exit status and its output.
proc oxide_cases::python {args} {
    variable python
    set status 0
    try {
        set text [exec $python {*}$args << {} 2>@1]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        set text $message
    }
    return [list $status $text]
}

# A one-cell GDS with a Metal1 square and a ThickGateOx sliver that reaches
# below the box, as Magic derives around an edge tap.
proc oxide_cases::fixture {name {tops 1}} {
    variable output
    file mkdir $output
    set path [file join $output $name.gds]
    python -c "
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
for k in range($tops):
    cell = layout.create_cell('probe' + str(k))
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    cell.shapes(layout.layer(44, 0)).insert(db.DBox(0.2, -0.6, 0.4, 0))
layout.write('$path')
"
    return $path
}

proc oxide_cases::apply {gds oxide} {
    variable root
    variable cases
    python [file join $root cells oxide.py] $gds [file join $cases $oxide]
}

# area of ThickGateOx in um2 and the number of its polygons
proc oxide_cases::oxide {gds} {
    lassign [python -c "
import klayout.db as db
layout = db.Layout()
layout.read('$gds')
region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(44, 0))).merged()
print(round(region.area() * layout.dbu ** 2, 4), region.count())
"] status text
    return $text
}

test oxide-1.1 {the box less one cut-out is added, with Magic's own oxide kept} -body {
    set gds [oxide_cases::fixture clean]
    lassign [oxide_cases::apply $gds clean.oxide] status
    list $status [oxide_cases::oxide $gds]
} -result {0 {12.5876 1}}

test oxide-1.2 {a box alone covers the whole box} -body {
    set gds [oxide_cases::fixture plain]
    lassign [oxide_cases::apply $gds plain.oxide] status
    list $status [oxide_cases::oxide $gds]
} -result {0 {14.5876 1}}

test oxide-1.3 {applying the same lines twice changes nothing} -body {
    set gds [oxide_cases::fixture twice]
    oxide_cases::apply $gds clean.oxide
    lassign [oxide_cases::apply $gds clean.oxide] status
    list $status [oxide_cases::oxide $gds]
} -result {0 {12.5876 1}}

foreach {number file words} {
    1 garbled.oxide      {not four numbers}
    2 unknown.oxide      {not a box or cutout line}
    3 two_boxes.oxide    {a second box line}
    4 no_box.oxide       {no box line}
    5 cutout_left.oxide  {outside the box}
    6 cutout_right.oxide {outside the box}
    7 cutout_below.oxide {outside the box}
    8 cutout_above.oxide {outside the box}
    9 empty_cutout.oxide {empty rectangle}
    10 missing.oxide     {cannot read}
} {
    test oxide-2.$number "$file is refused" -body {
        set gds [oxide_cases::fixture refused_$number]
        lassign [oxide_cases::apply $gds $file] status text
        list $status [string match "*$words*" $text]
    } -result {1 1}
}

test oxide-3.1 {a missing GDS is refused} -body {
    lassign [oxide_cases::apply [file join $oxide_cases::output none.gds] clean.oxide] status text
    list $status [string match "*cannot read*" $text]
} -result {1 1}

test oxide-3.2 {a garbled GDS is refused} -body {
    lassign [oxide_cases::apply [file join $oxide_cases::cases garbled.gds.txt] clean.oxide] status text
    list $status [string match "*cannot read*" $text]
} -result {1 1}

test oxide-3.3 {a GDS with two top cells is refused} -body {
    set gds [oxide_cases::fixture two_tops 2]
    lassign [oxide_cases::apply $gds clean.oxide] status text
    list $status [string match "*2 top cells*" $text]
} -result {1 1}

file delete -force $oxide_cases::output
cleanupTests
