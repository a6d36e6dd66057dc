proc lsup_x1_floorplan {} {
    template::begin lsup_x1_floorplan 18
    template::rails
    template::band

    # thin-oxide input inverter on VDDL
    template::island 1.00 2.96
    template::cutout 1.00 0.93 3.00 3.59
    devices::lv_pmos 1.72 1.67 0.80 0.13
    devices::lv_nmos 1.72 3.00 0.50 0.13
    template::rect poly 1.655 2.07 1.785 2.75
    devices::lv_ntap 2.42 1.30 2.72 2.04 [devices::contacts_along 2.42 1.30 2.72 2.04]

    # thick-oxide pull-downs
    devices::hv_nmos 4.15 1.80 2.00 0.45
    devices::hv_nmos 5.53 1.80 2.00 0.45

    # cross-coupled pair in its ring
    template::ring 3.30 6.74 4.86
    devices::hv_pmos 5.02 5.86 0.50 0.45 2 {conn_gates 0}

    # gate pads beside the pair and the four nets that leave the ring
    template::rect poly 3.67 5.23 4.83 5.43
    template::rect poly 5.21 5.23 6.37 5.43
    foreach x {3.82 6.22} {
        box values ${x}um 5.38um ${x}um 5.38um
        sg13g2::draw_contact 0.16 0.16 0.07 0.05 0.16 poly pc metal1 vert
        units microns
    }
    foreach x {3.82 4.19 5.85 6.22} {
        template::rect metal1 [- $x 0.08] 4.40 [+ $x 0.08] 5.46
    }

    # output inverter
    devices::hv_nmos 7.735 1.30 1.00 0.45
    devices::hv_pmos 7.735 5.49 1.20 0.45

    template::finish
}
