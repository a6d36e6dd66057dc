proc lsup_x1 {} {
    template::begin lsup_x1 27
    template::rails
    template::band

    set l 0.45
    set pull_down 5.42
    set keeper 9.35
    set output 12.035

    # drain columns of the pairs and the pull-down, the pairs' inner gate
    # edges, and the reach and contacts of their gate pads, from the centre
    set inner 0.83
    set gap 0.19
    set reach 1.35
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
    devices::poly_contact 0.48 2.41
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
    devices::poly_contact 3.70 3.78
    template::rect poly 1.655 0.22 [+ $pull_down 1.47] 0.42
    foreach gate {0.415 1.245} {
        set x [+ $pull_down $gate]
        template::rect poly [- $x [/ $l 2]] 0.42 [+ $x [/ $l 2]] 0.67
    }
    foreach source {-1.64 0 1.64} {
        devices::column [+ $pull_down $source] 0 3.45
    }

    # cross-coupled PMOS pair in its ring
    template::ring [- $pull_down 1.72] [+ $pull_down 1.72] 4.86
    devices::hv_pmos $pull_down 5.86 0.50 $l 2 {conn_gates 0}
    devices::pair_gates $pull_down $gap $reach $pad 5.23 5.43 5.38
    devices::column $pull_down 5.60 6.72

    # latch nodes from the pull-downs up to the pair
    foreach side {-1 1} {
        devices::column [+ $pull_down [* $side $inner]] 0.90 6.06
        devices::column [+ $pull_down [* $side $pad]] 4.05 5.46
    }

    # keeper pair in its ring
    template::vss_ring [- $keeper 1.72] [+ $keeper 1.72] 1.33
    devices::hv_nmos $keeper 0.73 0.30 $l 2 {conn_gates 0}
    devices::pair_gates $keeper $gap $reach $pad 1.06 1.26 1.11
    devices::column $keeper 0 0.86
    devices::column [- $keeper $pad] 0.98 4.29
    devices::column [+ $keeper $inner] 0.62 4.29

    # q_n in poly from the pair, the pull-down and the keeper to the output gate
    template::rect poly [- $pull_down 1.35] 4.01 [- $output 0.225] 4.31
    foreach x [list [- $pull_down $pad] [+ $pull_down $inner] [- $keeper $pad] [+ $keeper $inner]] {
        devices::poly_contact $x 4.16
    }

    # q in poly under q_n's drain column, then in Metal1 to the keeper
    template::rect poly [- $pull_down 0.98] 4.49 [+ $pull_down 1.35] 4.79
    devices::poly_contact [- $pull_down $inner] 4.64
    devices::poly_contact [+ $pull_down $pad] 4.64
    template::rect metal1 [+ $pull_down 1.12] 4.51 [+ $keeper 1.28] 4.67
    devices::column [- $keeper $inner] 0.62 4.67
    devices::column [+ $keeper $pad] 0.98 4.67

    # output inverter
    devices::hv_nmos $output 2.00 1.00 $l
    devices::hv_pmos $output 5.49 1.20 $l
    template::rect poly [- $output 0.225] 2.68 [+ $output 0.225] 4.71
    set source [devices::contact_x $output $l left]
    set drain [devices::contact_x $output $l right]
    devices::column $source 0 2.50
    devices::column $source 4.89 6.72
    template::rect metal1 [- $drain 0.145] 1.50 [+ $drain 0.145] 6.09
    template::pin Y metal1 [- $drain 0.145] 1.50 [+ $drain 0.145] 6.09 signal output

    template::finish
}
