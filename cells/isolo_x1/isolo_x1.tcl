proc isolo_x1 {} {
    template::begin isolo_x1 12
    template::rails
    template::band

    set l 0.45
    set step [devices::contact_x 0 $l right]
    set n_width 0.80
    set p_width 1.20
    set n_y 1.15
    set p_y 5.49
    set n_bottom [- $n_y [/ $n_width 2]]
    set n_top [+ $n_y [/ $n_width 2]]
    set p_bottom [- $p_y [/ $p_width 2]]
    set p_top [+ $p_y [/ $p_width 2]]
    set contact_y 3.0

    # The input inverter sits as in inv_x1, and the NAND's A gate lies under
    # the A pin on the 3.36 um track. The output inverter keeps its diffusion
    # 0.34 um from the side edge, as inv_x1 does, because pSD of a mirrored
    # neighbour must keep pSD.b. That puts Y's drain under its pin on the
    # 5.28 um track and Y's diffusion 1.13 um from nand's.
    set iso 1.015
    set nand 2.97
    set output 4.855
    set y_track 5.28
    set iso_n_x [+ $iso $step]
    set iso_n_gate [- $nand $step]
    set a_gate [+ $nand $step]
    set nand_left [- $nand [* 2 $step]]
    set nand_right [+ $nand [* 2 $step]]

    # devices
    devices::hv_nmos $iso $n_y $n_width $l
    devices::hv_pmos $iso $p_y $p_width $l

    # The NAND's stack has MN2 (iso_n) at its foot, so that ISO cuts it next
    # to VSS. Its PMOS pair has nand on both outer columns and VDD in the
    # middle, so that the right-hand nand column runs straight down to the
    # stack's top.
    devices::hv_nmos $nand $n_y $n_width $l 2 {conn_gates 0}
    devices::hv_pmos $nand $p_y $p_width $l 2 {conn_gates 0}
    devices::hv_nmos $output $n_y $n_width $l
    devices::hv_pmos $output $p_y $p_width $l

    # gates joined across the PWell gap, each with its contact
    foreach x [list $iso $iso_n_gate $a_gate $output] {
        template::rect poly [- $x [/ $l 2]] $n_top [+ $x [/ $l 2]] $p_bottom
        devices::poly_contact $x $contact_y
    }

    # sources to the rails
    foreach x [list [- $iso $step] $nand_left [- $output $step]] {
        devices::column $x 0 $n_top
    }
    foreach x [list [- $iso $step] $nand [- $output $step]] {
        devices::column $x $p_bottom $template::row_height
    }

    # inputs
    template::rect metal1 0.815 2.30 1.105 3.90
    template::pin ISO metal1 0.815 2.30 1.105 3.90 signal input
    template::rect metal1 3.215 2.30 3.505 3.90
    template::pin A metal1 3.215 2.30 3.505 3.90 signal input

    # iso_n to the gates of MN2 and MP2
    devices::column $iso_n_x $n_bottom $p_top
    template::rect metal1 [- $iso_n_x 0.08] [- $contact_y 0.08] $iso_n_gate [+ $contact_y 0.08]

    # nand from both PMOS drains and the stack's top, joined above the A pin,
    # to the output gate
    devices::column $nand_right $n_bottom $p_top
    devices::column $nand_left 4.45 $p_top
    template::rect metal1 [- $nand_left 0.08] 4.45 [+ $nand_right 0.08] 4.61
    template::rect metal1 $nand_right [- $contact_y 0.08] $output [+ $contact_y 0.08]

    # output
    template::rect metal1 [- $y_track 0.145] $n_bottom [+ $y_track 0.145] $p_top
    template::pin Y metal1 [- $y_track 0.145] $n_bottom [+ $y_track 0.145] $p_top signal output

    # inner nets named as in the schematic
    template::net_label iso_n metal1 $iso_n_x 3.60
    template::net_label nand metal1 $nand_right 3.60

    template::finish
}
