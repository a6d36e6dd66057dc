namespace eval taps {
    # the kit's LU.a and LU.b, in um
    variable limit 20.0
}

# The greatest distance from a cell's centre to the centre of the nearest
# tap in its row, as a list of the distance, the row and the cell. rows
# maps each row to its instances, each a list of name, kind (tap or cell)
# and the x of its centre in um.
proc taps::farthest {rows} {
    if {[dict size $rows] == 0} {
        error "no rows to judge"
    }
    set worst {}
    dict for {row instances} $rows {
        set centres [lmap instance $instances {
            lassign $instance name kind x
            if {$kind ne "tap"} continue
            set x
        }]
        foreach instance $instances {
            lassign $instance name kind x
            if {$kind eq "tap"} {
                continue
            }
            if {[llength $centres] == 0} {
                error "row $row holds $name but no tap"
            }
            set nearest [tcl::mathfunc::min {*}[lmap centre $centres {expr {abs($x - $centre)}}]]
            if {$worst eq "" || $nearest > [lindex $worst 0]} {
                set worst [list $nearest $row $name]
            }
        }
    }
    if {$worst eq ""} {
        error "no cell to judge"
    }
    return $worst
}

proc taps::check {rows} {
    variable limit
    lassign [farthest $rows] distance row name
    if {$distance > $limit + 1e-9} {
        error [format "taps: %s in %s lies %.2f um from the nearest tap, beyond %.1f um" $name $row $distance $limit]
    }
    return [format "taps: every cell within %.1f um of a tap; the farthest, %s in %s, at %.2f um" \
        $limit $name $row $distance]
}

# the placed instances of an OpenDB block by row, fillers left out
proc taps::rows_of {block} {
    set rows {}
    foreach row [$block getRows] {
        dict set rows [$row getName] {}
    }
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {$master eq "fill"} {
            continue
        }
        set box [$inst getBBox]
        set found ""
        foreach row [$block getRows] {
            set area [$row getBBox]
            if {[$box yMin] >= [$area yMin] && [$box yMax] <= [$area yMax]} {
                set found [$row getName]
            }
        }
        if {$found eq ""} {
            error "taps: [$inst getName] lies in no row"
        }
        set x [expr {[$block dbuToMicrons [expr {([$box xMin] + [$box xMax]) / 2}]]}]
        dict lappend rows $found [list [$inst getName] [expr {$master eq "tap" ? "tap" : "cell"}] $x]
    }
    return [dict filter $rows value ?*]
}
