namespace eval template {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # row and site
    variable site_name    mostrand_hv
    variable site_width   0.48
    variable row_height   6.72

    # supply rails
    variable rail_width   0.48
    variable vddl_y       1.68
    variable vddl_width   0.30

    # wells
    variable band_bottom  4.24
    variable band_over    0.77
    variable island_bottom 0.90
    variable island_top   2.44
    variable island_side  0.90
    variable island_finger 0.30

    # the taller island of a cell whose island holds a ringed thin pair, and
    # that cell's band
    variable tall_island_top  2.94
    variable tall_island_side 1.25
    variable tall_band_bottom 4.74
    variable thin_ring_inset  0.24
    variable thin_ring_finger 0.30

    # edge strips and the taps that may straddle them
    variable vdd_strip    0.60
    variable vss_strip    0.36
    variable edge_tap     0.30
    variable edge_tap_inset 0.62

    # thick oxide cut-outs
    variable cutout_edge  0.43
    variable cutout_activ 0.27
    variable cutout_gate  0.34
    variable cutout_least 0.86
    variable oxide_over   0.43

    # guard rings in the band
    variable ring_to_band 0.62

    # tracks of the kit's routing grid
    variable metal1_pitch 0.42
    variable tracks       16

    variable width 0
    variable band_drawn ""
    variable tall_islands {}
    variable cutouts {}
    variable pins {}
    variable cell ""
    variable schematic ""
}

proc template::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc template::pin {name layer x1 y1 x2 y2 {use signal} {class input}} {
    variable pins
    if {$name ni $pins} {
        lappend pins $name
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
    port use $use
    port class $class
}

# A label on an inner net, which names the net in the hardening deck's
# report. It must lie on paint of that net.
proc template::net_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.1 0 0 0 c $layer
}

proc template::begin {name sites {class CORE}} {
    variable cell
    variable site_name
    variable site_width
    variable row_height
    variable width
    variable cutouts
    variable pins
    variable band_drawn
    variable tall_islands

    if {![string is integer -strict $sites] || $sites < 1} {
        error "width must be a whole number of sites, got '$sites'"
    }
    set cell $name
    set width [expr {$sites * $site_width}]
    set cutouts {}
    set pins {}
    set band_drawn ""
    set tall_islands {}

    load $cell -silent
    units microns
    snap internal
    units internal
    property FIXED_BBOX "0 0 [to_internal $width] [to_internal $row_height]"
    units microns
    property LEFclass $class
    property LEFsite $site_name
    property LEFsymmetry "X Y"
    return $width
}

# Magic's internal unit is 5 nm with the kit's technology and magscale 1 2.
proc template::to_internal {um} {
    return [expr {round($um / 0.005)}]
}

proc template::rails {} {
    variable width
    variable row_height
    variable rail_width
    variable vddl_y
    variable vddl_width

    set half [expr {$rail_width / 2.0}]
    rect metal1 0 -$half $width $half
    pin VSS metal1 0 -$half $width $half ground inout
    rect metal1 0 [- $row_height $half] $width [+ $row_height $half]
    pin VDD metal1 0 [- $row_height $half] $width [+ $row_height $half] power inout

    set half [expr {$vddl_width / 2.0}]
    rect metal2 0 [- $vddl_y $half] $width [+ $vddl_y $half]
    pin VDDL metal2 0 [- $vddl_y $half] $width [+ $vddl_y $half] power inout
}

# The tall band goes with a tall island, which reaches 0.50 um higher than
# the standard one.
proc template::band {{variant standard}} {
    variable width
    variable row_height
    variable band_bottom
    variable band_over
    variable tall_band_bottom
    variable band_drawn
    switch -- $variant {
        standard { set bottom $band_bottom }
        tall { set bottom $tall_band_bottom }
        default { error "band variant '$variant' is neither standard nor tall" }
    }
    rect nwell 0 $bottom $width [+ $row_height $band_over]
    set band_drawn $bottom
}

proc template::island {x1 x2} {
    variable width
    variable island_bottom
    variable island_top
    variable island_side
    if {$x1 < $island_side - 1e-6 || $x2 > $width - $island_side + 1e-6} {
        error "island $x1 to $x2 lies within $island_side um of a side edge"
    }
    rect nwell $x1 $island_bottom $x2 $island_top
}

proc template::tall_island {x1 x2} {
    variable width
    variable island_bottom
    variable tall_island_top
    variable tall_island_side
    variable tall_band_bottom
    variable band_drawn
    variable tall_islands
    if {$band_drawn eq "" || abs($band_drawn - $tall_band_bottom) > 1e-6} {
        error "a tall island needs the band from $tall_band_bottom um, drawn by template::band tall"
    }
    if {$x1 < $tall_island_side - 1e-6 || $x2 > $width - $tall_island_side + 1e-6} {
        error "tall island $x1 to $x2 lies within $tall_island_side um of a side edge"
    }
    rect nwell $x1 $island_bottom $x2 $tall_island_top
    lappend tall_islands [list $x1 $x2]
}

# The lower edge of the band that the cell has drawn, or of the standard
# band before one is drawn
proc template::band_start {} {
    variable band_drawn
    variable band_bottom
    if {$band_drawn eq ""} {
        return $band_bottom
    }
    return $band_drawn
}

# Edge taps straddle the rail edge, so the flipped row beyond lays its own
# over them. Their contacts sit on the edge at x = 0.48 k, where a mirrored or
# shifted neighbour's contacts either coincide or keep a full site apart, and a
# VDD tap ends 0.62 um inside the side edges for the band's enclosure (NW.e1).
proc template::edge_contacts {x1 x2 y} {
    variable site_width
    set size [dict get $sg13g2::ruleset contact_size]
    set surround [dict get $sg13g2::ruleset diff_surround]
    set reach [expr {$size / 2.0 + $surround}]
    set centres {}
    set k [expr {int(ceil(($x1 + $reach) / $site_width - 1e-6))}]
    for {} {$k * $site_width + $reach <= $x2 + 1e-6} {incr k} {
        lappend centres [list [expr {$k * $site_width}] $y]
    }
    if {$centres eq ""} {
        error "edge tap from $x1 to $x2 holds no contact on a site boundary"
    }
    return $centres
}

proc template::vdd_edge_tap {{x1 ""} {x2 ""}} {
    variable width
    variable row_height
    variable edge_tap
    variable edge_tap_inset
    if {$x1 eq ""} { set x1 $edge_tap_inset }
    if {$x2 eq ""} { set x2 [- $width $edge_tap_inset] }
    if {$x1 < $edge_tap_inset - 1e-6 || $x2 > $width - $edge_tap_inset + 1e-6} {
        error [format "VDD edge tap %.3f to %.3f comes closer than %.2f um to a side edge" $x1 $x2 $edge_tap_inset]
    }
    set half [expr {$edge_tap / 2.0}]
    devices::ntap $x1 [- $row_height $half] $x2 [+ $row_height $half] \
        [edge_contacts $x1 $x2 $row_height]
}

proc template::vss_edge_tap {{x1 0} {x2 ""}} {
    variable width
    variable edge_tap
    if {$x2 eq ""} { set x2 $width }
    set half [expr {$edge_tap / 2.0}]
    devices::ptap $x1 -$half $x2 $half [edge_contacts $x1 $x2 0]
}

# A guard ring of ntap1 in the band, from x1 to x2 and from y up to the VDD
# edge, whose top segment is the cell's VDD edge tap. Metal1 runs over the
# side segments to the VDD rail and stays off the bottom segment, where
# signals leave the ring.
proc template::ring {x1 x2 y} {
    variable row_height
    variable edge_tap
    variable ring_to_band
    set top [- $row_height [/ $edge_tap 2.0]]
    set band_bottom [band_start]
    if {$y < $band_bottom + $ring_to_band - 1e-6} {
        error "ring at y = $y lies within $ring_to_band um of the band's lower edge"
    }
    vdd_edge_tap
    devices::ntap $x1 $y $x2 [+ $y $edge_tap] {}
    foreach side [list $x1 [- $x2 $edge_tap]] {
        set xa $side
        set xb [+ $side $edge_tap]
        devices::ntap $xa $y $xb $top [devices::contacts_along $xa $y $xb [- $top $edge_tap]]
        set middle [expr {$side + $edge_tap / 2.0}]
        rect metal1 [- $middle 0.08] [+ $y 0.02] [+ $middle 0.08] $row_height
    }
}

# A guard ring of ptap1 in the NMOS zone, from x1 to x2 and from the VSS
# edge up to its top segment at y, whose bottom segment is a VSS edge tap.
# It mirrors the ntap1 ring, so signals leave it over the top segment. The
# top segment keeps the same distance from the band as the ntap1 ring's
# bottom segment keeps inside it (NW.f1 and NW.e1 are both 0.62 um).
proc template::vss_ring {x1 x2 y} {
    variable edge_tap
    variable ring_to_band
    set top [+ $y $edge_tap]
    set band_bottom [band_start]
    if {$top > $band_bottom - $ring_to_band + 1e-6} {
        error "ring top at y = $top lies within $ring_to_band um of the band"
    }
    set half [expr {$edge_tap / 2.0}]
    vss_edge_tap $x1 $x2
    devices::ptap $x1 $y $x2 $top {}
    foreach side [list $x1 [- $x2 $edge_tap]] {
        set xa $side
        set xb [+ $side $edge_tap]
        devices::ptap $xa $half $xb $top [devices::contacts_along $xa [+ $half $edge_tap] $xb $top]
        set middle [expr {$side + $edge_tap / 2.0}]
        rect metal1 [- $middle 0.08] 0 [+ $middle 0.08] [- $top 0.02]
    }
}

# A ring of thin ntap1 around a thin PMOS pair in a tall island, from x1 to
# x2, NW.e inside the island's top and bottom. Its hole holds fingers of
# thin_ring_finger, centred on the island, whose gate contacts must sit in
# the hole beside them, because poly cannot cross the ring. Metal1 runs over
# the side segments up to 0.08 um short of the hole's top, with a contact on
# the bottom segment at each x given in contacts, and via1 joins each side to
# the VDDL rail. Signals leave over the top segment, which carries no Metal1.
proc template::thin_ring {x1 x2 contacts} {
    variable tall_islands
    variable island_bottom
    variable tall_island_top
    variable thin_ring_inset
    variable edge_tap
    variable vddl_y
    set inside 0
    foreach island $tall_islands {
        lassign $island left right
        if {$x1 >= $left + $thin_ring_inset - 1e-6 && $x2 <= $right - $thin_ring_inset + 1e-6} {
            set inside 1
        }
    }
    if {!$inside} {
        error "thin ring $x1 to $x2 does not lie $thin_ring_inset um inside a tall island"
    }

    set bottom [+ $island_bottom $thin_ring_inset]
    set top [- $tall_island_top $thin_ring_inset]
    set bottom_y [+ $bottom [/ $edge_tap 2.0]]
    devices::lv_ntap $x1 $bottom $x2 [+ $bottom $edge_tap] {}
    devices::lv_ntap $x1 [- $top $edge_tap] $x2 $top {}
    foreach x $contacts {
        devices::lv_ntap $x1 $bottom $x2 [+ $bottom $edge_tap] [list [list $x $bottom_y]]
    }

    # Magic replaces a diffusion contact under a via, so the side contacts
    # sit below and above the via to the rail.
    set above [+ $vddl_y 0.27]
    set metal_top [- $top $edge_tap 0.08]
    foreach side [list $x1 [- $x2 $edge_tap]] {
        set middle [+ $side [/ $edge_tap 2.0]]
        devices::lv_ntap $side $bottom [+ $side $edge_tap] $top \
            [list [list $middle $bottom_y] [list $middle $above]]
        rect metal1 [- $middle 0.08] [+ $bottom 0.02] [+ $middle 0.08] $metal_top
        devices::via1 $middle $vddl_y
    }
}

proc template::cutout {x1 y1 x2 y2} {
    variable cutouts
    variable width
    variable row_height
    variable cutout_edge
    variable cutout_least
    set eps 1e-6
    if {$x1 < $cutout_edge - $eps || $y1 < $cutout_edge - $eps
        || $x2 > $width - $cutout_edge + $eps
        || $y2 > $row_height - $cutout_edge + $eps} {
        error "cut-out $x1 $y1 $x2 $y2 lies within $cutout_edge um of a cell edge"
    }
    if {$x2 - $x1 < $cutout_least - $eps || $y2 - $y1 < $cutout_least - $eps} {
        error "cut-out $x1 $y1 $x2 $y2 is narrower than $cutout_least um"
    }
    lappend cutouts [list $x1 $y1 $x2 $y2]
}

# ThickGateOx covers the whole cell less the cut-outs, from oxide_over
# below the VSS edge to oxide_over above the VDD edge. Magic cannot paint it,
# and its mask hints lost rectangles for some cell names in Magic 8.3.629, so
# the batch script hands these lines to cells/oxide.py, which adds the layer
# to the GDS that Magic wrote.
proc template::oxide_lines {} {
    variable width
    variable row_height
    variable cutouts
    variable oxide_over

    set lines [list [format "box %.3f %.3f %.3f %.3f" 0 -$oxide_over $width [+ $row_height $oxide_over]]]
    foreach c $cutouts {
        lappend lines [format "cutout %.3f %.3f %.3f %.3f" {*}$c]
    }
    return $lines
}

# Ports are numbered in the order of the cell's .subckt line, in the
# schematic that cells/build.tcl names before the cell is drawn.
proc template::finish {} {
    variable cell
    variable schematic
    variable pins

    set ports [subckt_ports $schematic $cell]
    foreach name $pins {
        if {$name ni $ports} {
            error "port check: pin $name is drawn but is not a port of the .subckt line"
        }
    }
    foreach name $ports {
        if {$name ni $pins} {
            error "port check: port $name of the .subckt line is not drawn"
        }
    }

    set index 0
    foreach name $ports {
        port $name index [incr index]
    }
    select top cell
}

# the port names of the first .subckt line for the cell, with its + lines
proc template::subckt_ports {path cell} {
    if {![file readable $path]} {
        error "no schematic $path"
    }
    set f [open $path]
    set text [read $f]
    close $f

    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line - rest] && $lines ne ""} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
                    error "$path: port '$word' of $cell is not a plain name"
                }
                if {$word in $ports} {
                    error "$path: port $word of $cell is named twice"
                }
                lappend ports $word
            }
            if {$ports eq ""} {
                error "$path: the .subckt line of $cell names no port"
            }
            return $ports
        }
    }
    error "$path has no .subckt line for $cell"
}

# Each row names a template item, its value in um, the kit rule that bounds
# it and that rule's value as read from the kit's DRC table. The value must
# not be less than the bound.
proc template::rule_rows {rules} {
    foreach name {site_width row_height rail_width vddl_width band_bottom band_over
                  island_bottom island_top island_side island_finger tall_island_top
                  tall_island_side tall_band_bottom thin_ring_inset thin_ring_finger vss_strip vdd_strip
                  edge_tap edge_tap_inset cutout_edge cutout_activ cutout_gate
                  cutout_least oxide_over ring_to_band metal1_pitch tracks} {
        variable $name
    }
    foreach rule {NW_b1 NW_c1 NW_e NW_e1 NW_f1 pSD_d1 pSD_i Act_b TGO_a TGO_b TGO_d TGO_e TGO_f M1_a Mn_a} {
        if {![dict exists $rules $rule]} {
            error "the kit's rule table has no $rule"
        }
    }
    set half_tap [expr {$edge_tap / 2.0}]
    set rows {}
    lappend rows [list "row height in tracks" [expr {$row_height / $metal1_pitch}] "whole tracks" $tracks]
    lappend rows [list "island to band" [expr {$band_bottom - $island_top}] NW.b1 [dict get $rules NW_b1]]
    lappend rows [list "island to VSS edge, both rows" [expr {2 * $island_bottom}] NW.b1 [dict get $rules NW_b1]]
    lappend rows [list "island to side edge, both cells" [expr {2 * $island_side}] NW.b1 [dict get $rules NW_b1]]
    lappend rows [list "island over a thick PMOS finger" [expr {($island_top - $island_bottom - $island_finger) / 2.0}] NW.c1 [dict get $rules NW_c1]]
    lappend rows [list "tall island to its band" [expr {$tall_band_bottom - $tall_island_top}] NW.b1 [dict get $rules NW_b1]]
    lappend rows [list "tall island to a standard band across a side edge" \
        [expr {hypot($tall_island_side, $band_bottom - $tall_island_top)}] NW.b1 [dict get $rules NW_b1]]
    lappend rows [list "thin ring inside a tall island" $thin_ring_inset NW.e [dict get $rules NW_e]]
    set hole [expr {$tall_island_top - $island_bottom - 2 * ($thin_ring_inset + $edge_tap)}]
    lappend rows [list "ringed thin finger to its ring" [expr {($hole - $thin_ring_finger) / 2.0}] \
        pSD.d1+pSD.i [expr {[dict get $rules pSD_d1] + [dict get $rules pSD_i]}]]
    lappend rows [list "VSS edge tap to island" [expr {$island_bottom - $half_tap}] NW.f1 [dict get $rules NW_f1]]
    lappend rows [list "band over the VDD edge tap" [expr {$band_over - $half_tap}] NW.e1 [dict get $rules NW_e1]]
    lappend rows [list "VDD edge tap inset" $edge_tap_inset NW.e1 [dict get $rules NW_e1]]
    lappend rows [list "ring to the band's lower edge" $ring_to_band NW.e1 [dict get $rules NW_e1]]
    lappend rows [list "VDD edge tap to other diffusion" [expr {$vdd_strip - $half_tap}] Act.b [dict get $rules Act_b]]
    lappend rows [list "VSS edge tap to other diffusion" [expr {$vss_strip - $half_tap}] Act.b [dict get $rules Act_b]]
    lappend rows [list "VDD edge taps of two rows" [edge_tap_gap] Act.b [dict get $rules Act_b]]
    lappend rows [list "cut-out to edge, both cells" [expr {2 * $cutout_edge}] TGO.f [dict get $rules TGO_f]]
    lappend rows [list "cut-out width and height" $cutout_least TGO.e [dict get $rules TGO_e]]
    lappend rows [list "cut-out around thin Activ" $cutout_activ TGO.b [dict get $rules TGO_b]]
    lappend rows [list "cut-out around thin gate" $cutout_gate TGO.d [dict get $rules TGO_d]]
    lappend rows [list "oxide past an edge tap" [expr {$oxide_over - $half_tap}] TGO.a [dict get $rules TGO_a]]
    lappend rows [list "rail width" $rail_width M1.a [dict get $rules M1_a]]
    lappend rows [list "VDDL rail width" $vddl_width M2.a [dict get $rules Mn_a]]
    return $rows
}

# The least positive gap between the ends of two VDD edge taps that meet
# across the VDD edge, with cells on the site grid. A gap of zero or less is
# an overlap, which merges.
proc template::edge_tap_gap {} {
    variable edge_tap_inset
    variable site_width
    set gaps {}
    for {set k 0} {$k < 100} {incr k} {
        lappend gaps [expr {2 * $edge_tap_inset - $k * $site_width}]
    }
    return [least_positive $gaps]
}

proc template::least_positive {values} {
    set least ""
    foreach value $values {
        if {$value > 1e-6 && ($least eq "" || $value < $least)} {
            set least $value
        }
    }
    if {$least eq ""} {
        error "no positive value among $values"
    }
    return $least
}

proc template::rule_failures {rules} {
    set failures {}
    foreach row [rule_rows $rules] {
        lassign $row item value rule bound
        if {$rule eq "whole tracks"} {
            if {abs($value - $bound) > 1e-6} {
                lappend failures [format "%s is %.3f, not %s" $item $value $bound]
            }
        } elseif {$value < $bound - 1e-6} {
            lappend failures [format "%s is %.3f um, below %s %.3f um" $item $value $rule $bound]
        }
    }
    return $failures
}

proc template::kit_rules {path} {
    package require json
    if {![file readable $path]} {
        error "no kit rule table at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {[catch {json::json2dict $text} table]} {
        error "cannot read the kit rule table $path: $table"
    }
    if {![dict exists $table drc_rules]} {
        error "the kit rule table $path has no drc_rules"
    }
    return [dict get $table drc_rules]
}
