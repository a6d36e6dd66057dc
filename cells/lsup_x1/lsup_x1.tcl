proc lsup_x1 {} {
    template::begin lsup_x1 27
    template::rails
    template::band

    set l 0.45
    set pull_down 5.42
    set keeper 9.35
    set output 12.035

    # drain columns of the pairs and the pull-down, and the gate contacts
    # beside each pair, from the centre of the device
    set inner 0.83
    set pad 1.20

    # thin-oxide input inverter in its VDDL island
    template::island 1.00 2.96
    template::cutout 1.00 0.93 3.00 3.59
    devices::lv_pmos 1.72 1.67 0.80 0.13
    devices::lv_nmos 1.72 3.00 0.50 0.13
    devices::lv_ntap 2.35 1.30 2.65 2.04 [devices::contacts_along 2.35 1.30 2.65 2.04]
    devices::via1 2.50 1.68

    # Magic replaces a diffusion contact under a via, so the PMOS source
    # reaches the VDDL rail through a via beside its contact column.
    template::rect metal1 0.995 1.535 1.545 1.825
    devices::via1 1.10 1.68

    # input pin and the input inverter's gate
    template::rect poly 1.655 0.22 1.785 2.75
    template::rect poly 0.33 2.26 1.785 2.56
    box values 0.48um 2.41um 0.48um 2.41um
    sg13g2::draw_contact 0.16 0.16 0.07 0.05 0.16 poly pc metal1 vert
    units microns
    template::rect metal1 0.335 2.20 0.625 3.90
    template::pin A metal1 0.335 2.20 0.625 3.90 signal input

    # input inverter output a_n and NMOS source to VSS
    template::rect metal1 1.895 1.30 2.055 2.46
    template::rect metal1 1.385 2.30 2.055 2.46
    template::rect metal1 1.385 2.30 1.545 3.86
    template::rect metal1 1.385 3.70 3.78 3.86
    template::rect metal1 1.895 2.92 3.01 3.08
    template::rect metal1 2.85 0 3.01 3.08

    # thick-oxide pull-downs, a_n on the left pair of fingers and A on the right
    devices::hv_nmos $pull_down 2.15 2.60 $l 4 {conn_gates 0}
    template::rect poly 3.55 3.63 [- $pull_down 0.19] 3.83
    box values 3.70um 3.78um 3.70um 3.78um
    sg13g2::draw_contact 0.16 0.16 0.07 0.05 0.16 poly pc metal1 vert
    units microns
    template::rect poly 1.655 0.22 [+ $pull_down 1.47] 0.42
    foreach gate {0.415 1.245} {
        set x [+ $pull_down $gate]
        template::rect poly [- $x [/ $l 2]] 0.42 [+ $x [/ $l 2]] 0.67
    }
    foreach source {-1.64 0 1.64} {
        set x [+ $pull_down $source]
        template::rect metal1 [- $x 0.08] 0 [+ $x 0.08] 3.45
    }

    # cross-coupled PMOS pair in its ring
    template::ring [- $pull_down 1.72] [+ $pull_down 1.72] 4.86
    devices::hv_pmos $pull_down 5.86 0.50 $l 2 {conn_gates 0}
    template::rect poly [- $pull_down 1.35] 5.23 [- $pull_down 0.19] 5.43
    template::rect poly [+ $pull_down 0.19] 5.23 [+ $pull_down 1.35] 5.43
    foreach x [list [- $pull_down $pad] [+ $pull_down $pad]] {
        box values ${x}um 5.38um ${x}um 5.38um
        sg13g2::draw_contact 0.16 0.16 0.07 0.05 0.16 poly pc metal1 vert
        units microns
    }
    template::rect metal1 [- $pull_down 0.08] 5.60 [+ $pull_down 0.08] 6.72

    # latch nodes from the pull-downs up to the pair
    foreach x [list [- $pull_down $inner] [+ $pull_down $inner]] {
        template::rect metal1 [- $x 0.08] 0.90 [+ $x 0.08] 6.06
    }
    foreach x [list [- $pull_down $pad] [+ $pull_down $pad]] {
        template::rect metal1 [- $x 0.08] 4.05 [+ $x 0.08] 5.46
    }

    # keeper pair in its ring
    template::vss_ring [- $keeper 1.72] [+ $keeper 1.72] 1.33
    devices::hv_nmos $keeper 0.73 0.30 $l 2 {conn_gates 0}
    template::rect poly [- $keeper 1.35] 1.06 [- $keeper 0.19] 1.26
    template::rect poly [+ $keeper 0.19] 1.06 [+ $keeper 1.35] 1.26
    foreach x [list [- $keeper $pad] [+ $keeper $pad]] {
        box values ${x}um 1.11um ${x}um 1.11um
        sg13g2::draw_contact 0.16 0.16 0.07 0.05 0.16 poly pc metal1 vert
        units microns
    }
    template::rect metal1 [- $keeper 0.08] 0 [+ $keeper 0.08] 0.86
    template::rect metal1 [- $keeper $pad 0.08] 0.98 [- $keeper $pad -0.08] 4.29
    template::rect metal1 [+ $keeper $inner -0.08] 0.62 [+ $keeper $inner 0.08] 4.29

    # q_n in poly from the pair, the pull-down and the keeper to the output gate
    template::rect poly [- $pull_down 1.35] 4.01 [- $output 0.225] 4.31
    foreach x [list [- $pull_down $pad] [+ $pull_down $inner] [- $keeper $pad] [+ $keeper $inner]] {
        box values ${x}um 4.16um ${x}um 4.16um
        sg13g2::draw_contact 0.16 0.16 0.07 0.05 0.16 poly pc metal1 vert
        units microns
    }

    # q in poly under q_n's drain column, then in Metal1 to the keeper
    template::rect poly [- $pull_down 0.98] 4.49 [+ $pull_down 1.35] 4.79
    foreach x [list [- $pull_down $inner] [+ $pull_down $pad]] {
        box values ${x}um 4.64um ${x}um 4.64um
        sg13g2::draw_contact 0.16 0.16 0.07 0.05 0.16 poly pc metal1 vert
        units microns
    }
    template::rect metal1 [+ $pull_down 1.12] 4.51 [+ $keeper 1.28] 4.67
    template::rect metal1 [- $keeper $inner 0.08] 0.62 [- $keeper $inner -0.08] 4.67
    template::rect metal1 [+ $keeper $pad -0.08] 0.98 [+ $keeper $pad 0.08] 4.67

    # output inverter
    devices::hv_nmos $output 2.00 1.00 $l
    devices::hv_pmos $output 5.49 1.20 $l
    template::rect poly [- $output 0.225] 2.68 [+ $output 0.225] 4.71
    set source [devices::contact_x $output $l left]
    set drain [devices::contact_x $output $l right]
    template::rect metal1 [- $source 0.08] 0 [+ $source 0.08] 2.50
    template::rect metal1 [- $source 0.08] 4.89 [+ $source 0.08] 6.72
    template::rect metal1 [- $drain 0.145] 1.50 [+ $drain 0.145] 6.09
    template::pin Y metal1 [- $drain 0.145] 1.50 [+ $drain 0.145] 6.09 signal output

    template::finish
}
