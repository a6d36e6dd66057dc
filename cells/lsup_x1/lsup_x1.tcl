proc lsup_x1 {} {
    set width [template::begin lsup_x1 22]
    template::rails
    template::band

    # Timing sizes, total width per transistor. They draw clean from 0.6 to
    # 1.0 um for the pair, 3.0 to 4.6 um for the output NMOS, 0.8 to 1.2 um
    # for the output PMOS, 4.4 to 5.3 um for the pull-downs and 0.30 to
    # 0.45 um for the keeper.
    set pull_down_width 5.20
    set pull_down_fingers 2
    set keeper_width 0.30
    set pair_width 0.70
    set pair_fingers 2
    set output_p_width 1.20
    set output_n_width 3.00
    set output_n_fingers 3

    # Fingers are rounded to 10 nm, so that a device placed by its edge has
    # its centre on Magic's 5 nm grid. LVS allows 1 %, which covers 4.0 um
    # drawn as three 1.33 um fingers.
    foreach name {pull_down pair output_n} {
        set ${name}_finger [expr {round([set ${name}_width] / [set ${name}_fingers] / 0.01) * 0.01}]
    }

    # columns and gates of a multi-finger device lie at odd and even steps
    # from its centre
    set l 0.45
    set step [devices::contact_x 0 $l right]
    set pull_down 5.21
    set keeper 8.72
    set output 8.705

    # device edges against their zones and rings
    set pull_down_top 3.45
    set output_n_top 3.62
    set output_p_top 6.09
    set keeper_bottom 0.59
    set pair_top [- $template::row_height $template::vdd_strip]
    set pair_bottom [- $pair_top $pair_finger]
    set keeper_top [+ $keeper_bottom $keeper_width]
    set output_n_bottom [- $output_n_top $output_n_finger]

    # Poly contacts beside a diffusion keep 0.14 um from it. The pair's gate
    # contacts sit as low as its ring allows, so that the q_n wire to MP2's
    # gates passes clear of MP1's gate ends.
    set pair_gate_y [min 5.40 [- $pair_bottom 0.22]]
    set keeper_gate_y [+ $keeper_top 0.22]
    set hop_y 4.16
    set run_y 4.64

    # keeper ring, from 0.21 um right of the pull-down to the cell edge
    set keeper_half [+ [* 2 $step] 0.15]
    set mk1_contact [+ $keeper $keeper_half 0.22]
    set ring_left [- $keeper $keeper_half 0.51]
    set ring_right [- $width 0.02]
    set ring_top [+ $keeper_top 0.44]

    # the output gates' bar just above the ring, and the via that takes q
    # up to Metal2 clear of the VDDL rail
    set bar_y [+ $ring_top 0.52]
    set via_y 2.19

    # thin-oxide input inverter in its VDDL island
    template::island 0.90 2.78
    template::cutout 0.90 0.93 2.81 3.59
    devices::lv_pmos 1.62 1.67 0.80 0.13
    devices::lv_nmos 1.62 3.00 0.50 0.13
    devices::lv_ntap 2.24 1.30 2.54 2.04 [devices::contacts_along 2.24 1.30 2.54 2.04]
    devices::via1 2.39 1.68

    # Magic replaces a diffusion contact under a via, so the PMOS source
    # reaches the VDDL rail through a via beside its contact column.
    template::rect metal1 0.895 1.535 1.445 1.825
    devices::via1 1.00 1.68

    # input pin and the input inverter's gate
    template::rect poly 1.555 0.22 1.685 2.75
    template::rect poly 0.33 2.26 1.685 2.56
    devices::poly_contact 0.48 2.41
    template::rect metal1 0.335 2.20 0.625 3.90
    template::pin A metal1 0.335 2.20 0.625 3.90 signal input

    # input inverter output a_n and NMOS source to VSS
    template::rect metal1 1.795 1.30 1.955 2.46
    template::rect metal1 1.285 2.30 1.955 2.46
    template::rect metal1 1.285 2.30 1.445 3.86
    template::rect metal1 1.285 3.70 3.68 3.86
    template::rect metal1 1.795 2.92 2.91 3.08
    template::rect metal1 2.75 0 2.91 3.08

    # pull-downs, a_n on the left pair of fingers (drain q) and A on the
    # right pair (drain q_n)
    devices::hv_nmos $pull_down [- $pull_down_top [/ $pull_down_finger 2]] \
        $pull_down_finger $l [* 2 $pull_down_fingers] {conn_gates 0}
    set q_x [- $pull_down [* 2 $step]]
    set q_n_x [+ $pull_down [* 2 $step]]
    set gate_top [+ $pull_down_top 0.18]
    template::rect poly 3.45 $gate_top [- $pull_down 0.19] [+ $gate_top 0.20]
    devices::poly_contact 3.60 3.78
    set gate_bottom [- $pull_down_top $pull_down_finger 0.18]
    template::rect poly 1.555 0.22 [+ $pull_down [* 3 $step] 0.225] 0.42
    foreach x [list [+ $pull_down $step] [+ $pull_down [* 3 $step]]] {
        template::rect poly [- $x [/ $l 2]] 0.42 [+ $x [/ $l 2]] $gate_bottom
    }
    foreach x [list [- $pull_down [* 4 $step]] $pull_down [+ $pull_down [* 4 $step]]] {
        devices::column $x 0 $pull_down_top
    }

    # cross-coupled PMOS pair in its ring above the pull-downs, MP2 (drain q,
    # gates q_n) on the left and MP1 (drain q_n, gates q) on the right
    set pair_half [+ [* 4 $step] 0.15]
    template::ring [- $pull_down $pair_half 0.51] [+ $pull_down $pair_half 0.51] 4.86
    devices::hv_pmos $pull_down [- $pair_top [/ $pair_finger 2]] $pair_finger $l \
        [* 2 $pair_fingers] {conn_gates 0}
    foreach x [list [- $pull_down [* 4 $step]] $pull_down [+ $pull_down [* 4 $step]]] {
        devices::column $x [+ $pair_bottom 0.07] $template::row_height
    }
    set pad_top [max [- $pair_bottom 0.18] [+ $pair_gate_y 0.15]]

    # MP2's gates joined below the q drain
    set mp2_x [- $pull_down $step -0.205]
    template::rect poly [- $pull_down [* 3 $step] 0.225] [- $pair_gate_y 0.15] \
        [+ $mp2_x 0.15] $pad_top
    devices::poly_contact $mp2_x $pair_gate_y horizontal

    # MP1's gates joined above the q_n drain, with the contact below the
    # right-hand source
    set mp1_x [+ $pull_down [* 4 $step]]
    template::rect poly [+ $pull_down $step -0.225] [+ $pair_top 0.07] \
        [+ $pull_down [* 3 $step] 0.225] [+ $pair_top 0.27]
    template::rect poly [+ $pull_down [* 3 $step] -0.225] [- $pair_gate_y 0.15] \
        [+ $mp1_x 0.15] $pad_top
    devices::poly_contact $mp1_x $pair_gate_y horizontal

    # q_n from the pull-down straight up to the pair's drain, and over to
    # MP2's gates
    devices::column $q_n_x 0.92 [- $pair_top 0.07]
    template::rect metal1 $mp2_x [- $pair_gate_y 0.08] [+ $q_n_x 0.08] [+ $pair_gate_y 0.08]

    # q from the pull-down straight up to the pair's drain
    devices::column $q_x 0.92 [- $pair_top 0.07]

    # q crosses under q_n's column in poly to reach MP1's gates
    template::rect poly [- $q_x 0.15] [- $hop_y 0.15] [+ $mp1_x 0.15] [+ $hop_y 0.05]
    devices::poly_contact $q_x $hop_y
    devices::poly_contact $mp1_x $hop_y
    devices::column $mp1_x $hop_y $pair_gate_y

    # q_n in poly from its column to the output gates
    devices::poly_contact $q_n_x $run_y
    set link [- $output 0.025]
    template::rect poly [- $q_n_x 0.15] [- $run_y 0.05] $link [+ $run_y 0.15]

    # output NMOS above the keeper ring, its gates joined below
    devices::hv_nmos $output [- $output_n_top [/ $output_n_finger 2]] $output_n_finger $l \
        $output_n_fingers {conn_gates 0}
    set bar_top [+ $bar_y 0.15]
    template::rect poly [- $output [* 2 $step] 0.225] [- $bar_y 0.15] \
        [+ $mk1_contact 0.15] $bar_top
    foreach x [list [- $output [* 2 $step]] $output [+ $output [* 2 $step]]] {
        template::rect poly [- $x 0.225] $bar_top [+ $x 0.225] [- $output_n_bottom 0.17]
    }

    # The link up to the output PMOS is narrow and keeps to the left of the
    # middle gate, away from Y.
    set output_p_bottom [- $output_p_top $output_p_width]
    template::rect poly [- $output 0.225] [+ $output_n_top 0.17] $link \
        [max [+ $run_y 0.15] [- $output_p_bottom 0.17]]

    # output PMOS
    devices::hv_pmos $output [- $output_p_top [/ $output_p_width 2]] $output_p_width $l
    devices::column [- $output $step] $output_p_bottom $template::row_height

    # output Y on the drains, joined above the output NMOS
    set y_x [+ $output $step]
    set y_top [+ $output_n_top 0.18]
    set y_bottom [max [+ $output_n_bottom 0.07] [+ $via_y 0.33]]
    devices::column [- $output [* 3 $step]] [+ $output_n_bottom 0.07] [+ $y_top 0.16]
    template::rect metal1 [- $output [* 3 $step] 0.13] $y_top [+ $y_x 0.145] [+ $y_top 0.16]
    template::rect metal1 [- $y_x 0.145] $y_bottom [+ $y_x 0.145] $output_p_top
    template::pin Y metal1 [- $y_x 0.145] $y_bottom [+ $y_x 0.145] $output_p_top signal output

    # keeper pair in its ring, MK2 (drain q_n, gate q) on the left and MK1
    # (drain q, gate q_n) on the right
    template::vss_ring $ring_left $ring_right $ring_top
    devices::hv_nmos $keeper [+ $keeper_bottom [/ $keeper_width 2]] $keeper_width $l 2 {conn_gates 0}
    devices::column $keeper 0 [+ $keeper_bottom 0.23]

    # The ring's right side runs to the cell edge, where it merges with a
    # neighbour's ring or edge tap. Its contacts stay 0.17 um inside, so that
    # those of a mirrored neighbour keep Cnt.b, and a strip of ptap closes the
    # last 0.02 um.
    devices::ptap $ring_right -0.15 $width [+ $ring_top 0.30] {}

    # The bottom segment starts on a site boundary, so that an edge tap of
    # the row below either meets it or keeps Act.b from it.
    set boundary [expr {floor($ring_left / $template::site_width) * $template::site_width}]
    devices::ptap $boundary -0.15 $ring_left 0.15 {}

    # MK2's gate takes q above its finger. MK1's gate runs below the
    # diffusion and up its right side, because a contact above it would cut
    # the q join.
    devices::poly_contact [- $keeper $step] $keeper_gate_y horizontal
    set mk1_x [+ $keeper $step]
    template::rect poly [- $mk1_x 0.225] 0.22 [+ $mk1_contact 0.15] [- $keeper_bottom 0.18]
    template::rect poly [- $mk1_contact 0.15] 0.22 [+ $mk1_contact 0.15] [+ $keeper_gate_y 0.15]
    devices::poly_contact $mk1_contact $keeper_gate_y

    # q joined inside the ring, from MK2's gate to MK1's drain
    set keeper_q [+ $keeper [* 2 $step]]
    devices::column $keeper_q [+ $keeper_bottom 0.07] [+ $keeper_gate_y 0.08]
    template::rect metal1 [- $keeper $step] [- $keeper_gate_y 0.08] \
        [+ $keeper_q 0.08] [+ $keeper_gate_y 0.08]

    # q_n leaves the ring from MK2's drain and MK1's gate onto the output
    # gates' bar
    set keeper_q_n [- $keeper [* 2 $step]]
    devices::column $keeper_q_n [+ $keeper_bottom 0.07] [+ $bar_y 0.13]
    devices::column $mk1_contact $keeper_gate_y [+ $bar_y 0.13]
    devices::poly_contact $keeper_q_n $bar_y
    devices::poly_contact $mk1_contact $bar_y

    # q rises from its join under the output NMOS's middle gate and crosses
    # over to MP1's gates in Metal2
    devices::column $output [- $keeper_gate_y 0.08] $via_y
    devices::via1 $output $via_y
    devices::via1 $mp1_x $hop_y
    template::rect metal2 [- $mp1_x 0.10] [- $via_y 0.10] $output [+ $via_y 0.10]
    template::rect metal2 [- $mp1_x 0.10] [- $via_y 0.10] [+ $mp1_x 0.10] $hop_y

    # output NMOS sources to VSS, the left one through a contact in the
    # keeper ring's top segment and the right one to the ring's side
    set left_source [- $output $step]
    set vss_contact_y [+ $ring_top 0.15]
    devices::ptap [- $left_source 0.15] $ring_top [+ $left_source 0.15] [+ $ring_top 0.30] \
        [list [list $left_source $vss_contact_y]]
    devices::column $left_source $vss_contact_y [+ $output_n_bottom 0.07]
    set right_source [+ $output [* 3 $step]]
    set side [- $ring_right 0.15]
    set source_bottom [+ $output_n_bottom 0.07]
    template::rect metal1 [- $right_source 0.08] $source_bottom [+ $side 0.08] [+ $source_bottom 0.16]
    template::rect metal1 [- $side 0.08] [- $ring_top 0.10] [+ $side 0.08] [+ $source_bottom 0.16]

    # inner nets named as in the schematic
    template::net_label a_n metal1 1.875 2.00
    template::net_label q metal1 $q_x 2.60
    template::net_label q_n metal1 $q_n_x 2.60

    template::finish
}
