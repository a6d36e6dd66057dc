proc lsdn_x1 {} {
    set width [template::begin lsdn_x1 29]
    template::rails
    template::band tall

    # Timing sizes, total width per transistor. The keeper must stay weak
    # enough for the pull-down to win at sf, 125 C, VDDL 1.32 V.
    set pull_up_width 2.40
    set pull_up_fingers 3
    set pull_down_width 2.00
    set pull_down_fingers 4
    set keeper_width 1.50
    set output_p_width 1.20
    set output_n_width 0.60

    # The keeper and the output PMOS share the thin ring, whose hole holds
    # fingers of 0.30 um at most, so their widths are whole fingers of that.
    set ring_finger $template::thin_ring_finger
    foreach name {keeper output_p} {
        set fingers [expr {round([set ${name}_width] / $ring_finger)}]
        if {$fingers < 2 || abs($fingers * $ring_finger - [set ${name}_width]) > 1e-6} {
            error "$name width [set ${name}_width] um is not two or more fingers of $ring_finger um"
        }
        set ${name}_fingers $fingers
    }
    foreach name {pull_up pull_down} {
        set ${name}_finger [expr {round([set ${name}_width] / [set ${name}_fingers] / 0.01) * 0.01}]
    }

    # column steps, and a contact column's distance from the end of its
    # diffusion
    set thick_l 0.45
    set thin_l 0.13
    set thick_step [devices::contact_x 0 $thick_l right]
    set thin_step [devices::contact_x 0 $thin_l right]
    set end 0.15

    # rows: the island's middle, the pull-down between NW.d1 from the
    # island and from the band, and the output NMOS in the PWell gap
    set well_margin 0.62
    set middle [expr {($template::island_bottom + $template::tall_island_top) / 2.0}]
    set pull_down_y [expr {($template::tall_island_top + $template::tall_band_bottom) / 2.0}]
    set output_n_bottom 3.60
    set output_n_top [+ $output_n_bottom $output_n_width]

    # the ring's hole and the rows of its gate bars and pads
    set ring_bottom [+ $template::island_bottom $template::thin_ring_inset]
    set ring_top [- $template::tall_island_top $template::thin_ring_inset]
    set hole_bottom [+ $ring_bottom $template::edge_tap]
    set hole_top [- $ring_top $template::edge_tap]
    set thin_bottom [- $middle [/ $ring_finger 2.0]]
    set thin_top [+ $middle [/ $ring_finger 2.0]]
    set y_pad_y [+ $hole_bottom 0.22]
    set inner_pad_y [- $hole_top 0.22]

    # Metal1 rows above the ring: both straps cross its top segment, inner
    # runs on to the output NMOS's gate, and VSS comes over the devices.
    set strap_y 2.58
    set gate_wire_y 3.25
    set a_bar_y 3.10
    set vss_y 4.38

    # x: the first stage at the island's left end, then the cut-out and the
    # ring. Its gate pads sit between the keeper and the output PMOS, 0.24 um
    # from the diffusion beside them, where their Metal1 clears the wider
    # Metal1 of the kit's contacts.
    set island_left $template::tall_island_side
    set first_column [expr {$island_left + $well_margin + $end}]
    set pull_up_right [expr {$first_column + 2 * $pull_up_fingers * $thick_step + $end}]
    set ring_left [expr {$pull_up_right + 2 * $template::cutout_activ}]
    set keeper_left [expr {$ring_left + $template::edge_tap + 0.25}]
    set keeper_right [expr {$keeper_left + 2 * $keeper_fingers * $thin_step + 2 * $end}]
    set inner_pad_x [+ $keeper_right 0.24]
    set y_pad_x [+ $inner_pad_x 0.38]
    set output_p_left [+ $y_pad_x 0.24]
    set output_p_right [expr {$output_p_left + 2 * $output_p_fingers * $thin_step + 2 * $end}]
    set ring_right [expr {$output_p_right + 0.25 + $template::edge_tap}]
    set island_right [+ $ring_right $template::thin_ring_inset]

    # Y takes the first routing track past the output PMOS's first drain,
    # and the output NMOS's drain sits on it.
    set track $template::site_width
    set first_y_drain [expr {$output_p_left + $end + 2 * $thin_step}]
    set y_x [expr {ceil($first_y_drain / $track - 1e-6) * $track}]
    set output_n [- $y_x $thin_step]

    # wells and oxide
    template::tall_island $island_left $island_right
    set over $template::cutout_activ
    template::cutout [- $ring_left $over] [- $ring_bottom $over] [+ $ring_right $over] [+ $ring_top $over]
    set output_n_left [- $output_n $thin_step $end]
    set output_n_right [+ $output_n $thin_step $end]
    template::cutout [- $output_n_left $over] [+ $ring_top $over] [+ $output_n_right $over] \
        [+ $output_n_top $template::cutout_gate]

    # first stage, sources on even columns and drains on odd ones
    set pull_up_x [expr {$first_column + $pull_up_fingers * $thick_step}]
    set pull_down_x [expr {$first_column + $pull_down_fingers * $thick_step}]
    devices::hv_pmos $pull_up_x $middle $pull_up_finger $thick_l $pull_up_fingers {conn_gates 0}
    devices::hv_nmos $pull_down_x $pull_down_y $pull_down_finger $thick_l $pull_down_fingers {conn_gates 0}
    set pull_up_bottom [- $middle [/ $pull_up_finger 2.0]]
    set pull_up_top [+ $middle [/ $pull_up_finger 2.0]]
    set pull_down_bottom [- $pull_down_y [/ $pull_down_finger 2.0]]
    set pull_down_top [+ $pull_down_y [/ $pull_down_finger 2.0]]

    # A on one poly bar between the two, which joins every gate
    set fingers [max $pull_up_fingers $pull_down_fingers]
    set last_gate [expr {$first_column + (2 * $fingers - 1) * $thick_step}]
    set a_x [* 3 $track]
    template::rect poly [- $a_x 0.15] [- $a_bar_y 0.15] [+ $last_gate [/ $thick_l 2.0]] [+ $a_bar_y 0.15]
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$first_column + (2 * $k + 1) * $thick_step}]
        set low [expr {$k < $pull_up_fingers ? $pull_up_top : $a_bar_y}]
        set high [expr {$k < $pull_down_fingers ? $pull_down_bottom : $a_bar_y}]
        template::rect poly [- $x [/ $thick_l 2.0]] $low [+ $x [/ $thick_l 2.0]] $high
    }
    devices::poly_contact $a_x $a_bar_y
    template::rect metal1 [- $a_x 0.145] 2.30 [+ $a_x 0.145] 3.90
    template::pin A metal1 [- $a_x 0.145] 2.30 [+ $a_x 0.145] 3.90 signal input

    # Drains run straight up from the pull-up into the pull-down on the
    # shared odd columns.
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$first_column + 2 * $k * $thick_step}]
        set up [expr {$k <= $pull_up_fingers}]
        set down [expr {$k <= $pull_down_fingers}]
        if {$k % 2} {
            set low [expr {$up ? $pull_up_bottom + 0.02 : $strap_y - 0.08}]
            set high [expr {$down ? $pull_down_top - 0.02 : $strap_y + 0.08}]
            devices::column $x $low $high
        } else {
            if {$up} {
                devices::column $x [+ $template::island_bottom 0.20] [- $pull_up_top 0.02]
            }
            if {$down} {
                devices::column $x [+ $pull_down_bottom 0.02] [+ $vss_y 0.08]
            }
        }
    }

    # pull-up sources to the ring's left side, which is on VDDL
    set source_y [+ $template::island_bottom 0.28]
    template::rect metal1 [- $first_column 0.08] [- $source_y 0.08] [+ $ring_left 0.23] [+ $source_y 0.08]

    # thin ring, with a contact below every source of the keeper and the
    # output PMOS
    set keeper_x [expr {$keeper_left + $end + $keeper_fingers * $thin_step}]
    set output_p_x [expr {$output_p_left + $end + $output_p_fingers * $thin_step}]
    set keeper_sources {}
    set keeper_drains {}
    for {set j 0} {$j <= $keeper_fingers} {incr j} {
        set x [expr {$keeper_left + $end + 2 * $j * $thin_step}]
        if {($keeper_fingers - $j) % 2} {
            lappend keeper_drains $x
        } else {
            lappend keeper_sources $x
        }
    }
    set output_p_sources {}
    set output_p_drains {}
    for {set j 0} {$j <= $output_p_fingers} {incr j} {
        set x [expr {$output_p_left + $end + 2 * $j * $thin_step}]
        if {$j % 2} {
            lappend output_p_drains $x
        } else {
            lappend output_p_sources $x
        }
    }
    template::thin_ring $ring_left $ring_right [concat $keeper_sources $output_p_sources]

    # keeper on the left, output PMOS on the right, each source down to
    # the ring and the VDDL rail
    devices::lv_pmos $keeper_x $middle $ring_finger $thin_l $keeper_fingers {conn_gates 0}
    devices::lv_pmos $output_p_x $middle $ring_finger $thin_l $output_p_fingers {conn_gates 0}

    # Source columns are as wide as the Metal1 of the kit's contacts and
    # the ring's, so that the via's pad leaves no notch beside them.
    set bottom_contact [+ $ring_bottom [/ $template::edge_tap 2.0]]
    foreach x [concat $keeper_sources $output_p_sources] {
        template::rect metal1 [- $x 0.13] [- $bottom_contact 0.08] [+ $x 0.13] [- $thin_top 0.07]
        devices::via1 $x $template::vddl_y
    }

    # The keeper's gates join below its diffusion and reach its pad, the
    # lower one, past the output PMOS's pad. The output PMOS's gates join
    # above and reach the upper pad.
    set keeper_first_gate [expr {$keeper_left + $end + $thin_step}]
    template::rect poly [- $keeper_first_gate [/ $thin_l 2.0]] [+ $hole_bottom 0.07] \
        [+ $y_pad_x 0.15] [- $thin_bottom 0.07]
    template::rect poly [- $y_pad_x 0.15] [+ $hole_bottom 0.07] [+ $y_pad_x 0.15] [+ $y_pad_y 0.15]
    devices::poly_contact $y_pad_x $y_pad_y
    set output_p_last_gate [expr {$output_p_right - $end - $thin_step}]
    template::rect poly [- $inner_pad_x 0.15] [+ $thin_top 0.07] \
        [+ $output_p_last_gate [/ $thin_l 2.0]] [- $hole_top 0.07]
    template::rect poly [- $inner_pad_x 0.15] [- $inner_pad_y 0.15] [+ $inner_pad_x 0.15] [- $hole_top 0.07]
    devices::poly_contact $inner_pad_x $inner_pad_y

    # inner: keeper drains and the output PMOS's pad onto one strap over the
    # ring's top segment, which runs left to the first stage's drains
    foreach x $keeper_drains {
        devices::column $x [+ $thin_bottom 0.02] [+ $strap_y 0.08]
    }
    devices::column $inner_pad_x [- $inner_pad_y 0.05] [+ $gate_wire_y 0.08]
    set first_drain [+ $first_column [* 2 $thick_step]]
    template::rect metal1 [- $first_drain 0.08] [- $strap_y 0.08] [+ $inner_pad_x 0.08] [+ $strap_y 0.08]

    # Y: output PMOS drains and the keeper's pad on a strap of their own
    foreach x $output_p_drains {
        devices::column $x [+ $thin_bottom 0.02] [+ $strap_y 0.08]
    }
    devices::column $y_pad_x [- $y_pad_y 0.13] [+ $strap_y 0.08]
    template::rect metal1 [- $y_pad_x 0.08] [- $strap_y 0.08] [+ [lindex $output_p_drains end] 0.08] [+ $strap_y 0.08]

    # output NMOS in its cut-out above the ring, drain on Y's track
    set output_n_y [+ $output_n_bottom [/ $output_n_width 2.0]]
    devices::lv_nmos $output_n $output_n_y $output_n_width $thin_l
    set gate_x [- $output_n_left 0.18]
    template::rect poly [- $gate_x 0.15] [- $gate_wire_y 0.15] [+ $output_n [/ $thin_l 2.0]] [+ $gate_wire_y 0.15]
    template::rect poly [- $output_n [/ $thin_l 2.0]] [- $gate_wire_y 0.15] [+ $output_n [/ $thin_l 2.0]] $output_n_bottom
    devices::poly_contact $gate_x $gate_wire_y horizontal
    template::rect metal1 [- $inner_pad_x 0.08] [- $gate_wire_y 0.08] [+ $gate_x 0.13] [+ $gate_wire_y 0.08]

    # Y pin from the strap up the output NMOS's drain
    set y_top [- $output_n_top 0.02]
    template::rect metal1 [- $y_x 0.145] [- $strap_y 0.08] [+ $y_x 0.145] $y_top
    template::pin Y metal1 [- $y_x 0.145] [- $strap_y 0.08] [+ $y_x 0.145] $y_top signal output

    # VSS from the rail up the left margin and over the pull-down's sources
    # to the output NMOS's source
    set output_n_source [- $output_n $thin_step]
    template::rect metal1 [- $output_n_source 0.13] [+ $output_n_bottom 0.02] \
        [+ $output_n_source 0.13] [+ $vss_y 0.08]
    template::rect metal1 0.40 0 0.64 [+ $vss_y 0.08]
    template::rect metal1 0.40 [- $vss_y 0.08] [+ $output_n_source 0.13] [+ $vss_y 0.08]

    template::net_label inner metal1 [expr {($keeper_left + $ring_left) / 2.0}] $strap_y
    template::finish
}
