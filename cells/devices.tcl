namespace eval devices {
    namespace path {::tcl::mathop ::tcl::mathfunc}
}

# Each transistor is drawn by the kit's generator with its diffusion centred
# at (x, y) and its gates running vertically. The generator's own gate
# contacts and vias are left off unless asked for, because the cell wires
# its gates and rails itself. The kit draws at the origin of the edit cell
# and centres the device with its poly contacts, so the device is drawn in a
# scratch cell, placed by its diffusion and flattened into the cell.
proc devices::mos {kind x y w l {nf 1} {extra {}}} {
    set params [dict merge [sg13g2::${kind}_defaults] \
        [dict create w $w l $l nf $nf m 1 guard 0 topc 0 botc 0 \
             viasrc 0 viadrn 0 viagate 0 doports 0] $extra]
    set checked [sg13g2::${kind}_check $params]
    foreach key {w l nf} {
        if {[dict get $checked $key] != [dict get $params $key]} {
            error "$kind at $x $y: the kit refuses $key = [dict get $params $key]"
        }
    }

    set diffusion [dict get {
        sg13_hv_nmos {hvndiff hvndc hvnfet}
        sg13_hv_pmos {hvpdiff hvpdc hvpfet}
        sg13_lv_nmos {ndiff ndc nfet}
        sg13_lv_pmos {pdiff pdc pfet}
    } $kind]

    set cell [cellname list self]
    load devices_scratch -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw $params
    units microns
    box values -100um -100um 100um 100um
    select area [join $diffusion ,]
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    set cx [expr {($dx1 + $dx2) / 2.0}]
    set cy [expr {($dy1 + $dy2) / 2.0}]

    load $cell -silent
    units microns
    box values [expr {$x - $cx}]um [expr {$y - $cy}]um [expr {$x - $cx}]um [expr {$y - $cy}]um
    getcell devices_scratch child 0 0
    flatten -doinplace [lindex [instance list self] end]
    cellname delete devices_scratch
}

# PMOS wells come from the template's band and islands, not from the kit's
# generator, whose well would reach past the cell's side edges.
proc devices::hv_nmos {x y w l {nf 1} {extra {}}} { mos sg13_hv_nmos $x $y $w $l $nf $extra }
proc devices::hv_pmos {x y w l {nf 1} {extra {}}} { mos sg13_hv_pmos $x $y $w $l $nf [dict merge {dev_sub_type {}} $extra] }
proc devices::lv_nmos {x y w l {nf 1} {extra {}}} { mos sg13_lv_nmos $x $y $w $l $nf $extra }
proc devices::lv_pmos {x y w l {nf 1} {extra {}}} { mos sg13_lv_pmos $x $y $w $l $nf [dict merge {dev_sub_type {}} $extra] }

# Source and drain contact columns of a single-finger device centred at x,
# as the kit's generator places them (gate_to_diffcont from the gate edge).
proc devices::contact_x {x l side} {
    set offset [expr {$l / 2.0 + [dict get $sg13g2::ruleset gate_to_diffcont]}]
    if {$side eq "left"} { return [expr {$x - $offset}] }
    return [expr {$x + $offset}]
}

# ptap1 and ntap1: thick-oxide tap diffusion over the box, with one
# minimum contact at each centre given, drawn by the kit's contact helper
proc devices::tap {diffusion contact x1 y1 x2 y2 centres} {
    set size [dict get $sg13g2::ruleset contact_size]
    set surround [dict get $sg13g2::ruleset diff_surround]
    foreach centre $centres {
        lassign $centre cx cy
        if {$cx - $size / 2.0 - $surround < $x1 - 1e-6 || $cx + $size / 2.0 + $surround > $x2 + 1e-6
            || $cy - $size / 2.0 - $surround < $y1 - 1e-6 || $cy + $size / 2.0 + $surround > $y2 + 1e-6} {
            error "tap contact at $cx $cy is not enclosed by the tap $x1 $y1 $x2 $y2"
        }
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        sg13g2::draw_contact $size $size 0 0 $size $diffusion $contact metal1 full
        units microns
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $diffusion

    # metal over the contact column, with the end enclosure of M1.c1
    if {$centres ne ""} {
        set xs {}
        set ys {}
        foreach centre $centres {
            lappend xs [lindex $centre 0]
            lappend ys [lindex $centre 1]
        }
        set half [expr {$size / 2.0}]
        set ax1 [expr {[min {*}$xs] - $half}]
        set ax2 [expr {[max {*}$xs] + $half}]
        set ay1 [expr {[min {*}$ys] - $half}]
        set ay2 [expr {[max {*}$ys] + $half}]
        if {$ax2 - $ax1 >= $ay2 - $ay1} {
            box values [expr {$ax1 - 0.05}]um ${ay1}um [expr {$ax2 + 0.05}]um ${ay2}um
        } else {
            box values ${ax1}um [expr {$ay1 - 0.05}]um ${ax2}um [expr {$ay2 + 0.05}]um
        }
        paint metal1
    }
}

proc devices::ptap {x1 y1 x2 y2 centres} { tap hvpsd hvpsc $x1 $y1 $x2 $y2 $centres }
proc devices::ntap {x1 y1 x2 y2 centres} { tap hvnsd hvnsc $x1 $y1 $x2 $y2 $centres }
proc devices::lv_ntap {x1 y1 x2 y2 centres} { tap nsd nsc $x1 $y1 $x2 $y2 $centres }

# contact centres along a tap, spread evenly at no less than the kit's pitch
proc devices::contacts_along {x1 y1 x2 y2} {
    if {$x2 - $x1 >= $y2 - $y1} {
        return [row_of_contacts $x1 $x2 [expr {($y1 + $y2) / 2.0}]]
    }
    set centres {}
    foreach c [row_of_contacts $y1 $y2 [expr {($x1 + $x2) / 2.0}]] {
        lappend centres [list [lindex $c 1] [lindex $c 0]]
    }
    return $centres
}

proc devices::row_of_contacts {x1 x2 y} {
    set size [dict get $sg13g2::ruleset contact_size]
    set surround [dict get $sg13g2::ruleset diff_surround]
    set pitch [expr {$size + 0.18}]
    set first [expr {$x1 + $surround + $size / 2.0}]
    set last [expr {$x2 - $surround - $size / 2.0}]
    set count [expr {int(floor(($last - $first) / $pitch + 1e-6)) + 1}]
    if {$count < 1} { error "tap from $x1 to $x2 is too short for a contact" }
    set step [expr {$count > 1 ? ($last - $first) / ($count - 1) : 0}]
    set step [expr {floor($step / 0.005 + 1e-6) * 0.005}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [list [expr {$first + $i * $step}] $y]
    }
    return $centres
}

# Via1 with Metal1 and Metal2 pads that stretch along the given direction,
# where the kit asks for the larger end enclosure (V1.c1). Magic writes one
# 0.19 um cut (V1.a) for a via area of the generators' via_size.
proc devices::via1 {x y {direction vertical}} {
    set area [expr {[dict get $sg13g2::ruleset via_size] / 2.0}]
    set cut 0.095
    set side [+ $cut 0.01]
    set end [+ $cut [dict get $sg13g2::ruleset metal_surround]]
    box values [- $x $area]um [- $y $area]um [+ $x $area]um [+ $y $area]um
    paint via1
    if {$direction eq "vertical"} {
        lassign [list $side $end] dx dy
    } else {
        lassign [list $end $side] dx dy
    }
    box values [- $x $dx]um [- $y $dy]um [+ $x $dx]um [+ $y $dy]um
    paint metal1
    box values [- $x $end]um [- $y $end]um [+ $x $end]um [+ $y $end]um
    paint metal2
}

# a poly contact with its Metal1 stretched vertically, or horizontally where
# a wire passes close above or below
proc devices::poly_contact {x y {direction vertical}} {
    set size [dict get $sg13g2::ruleset contact_size]
    set orient [dict get {vertical vert horizontal horz} $direction]
    box values ${x}um ${y}um ${x}um ${y}um
    sg13g2::draw_contact $size $size [dict get $sg13g2::ruleset poly_surround] \
        [dict get $sg13g2::ruleset metal_surround] $size poly pc metal1 $orient
    units microns
}

# Metal1 along a contact column, as wide as the contact
proc devices::column {x y1 y2} {
    set half [expr {[dict get $sg13g2::ruleset contact_size] / 2.0}]
    box values [- $x $half]um ${y1}um [+ $x $half]um ${y2}um
    paint metal1
}

# Gate pads of a two-finger pair centred at x, drawn from its inner gate
# edges out to reach between y1 and y2, each with a poly contact at pad from
# the centre. The pads let a cross-coupled pair take its gates inside a ring.
proc devices::pair_gates {x inner reach pad y1 y2 contact_y} {
    foreach side {-1 1} {
        set near [expr {$x + $side * $inner}]
        set far [expr {$x + $side * $reach}]
        box values [min $near $far]um ${y1}um [max $near $far]um ${y2}um
        paint poly
        poly_contact [expr {$x + $side * $pad}] $contact_y
    }
}
