proc lsdn_x1_floorplan {} {
    template::begin lsdn_x1_floorplan 25
    template::rails
    template::band

    # first stage on VDDL, gate at 3.3 V
    template::island 0.90 10.64
    devices::hv_pmos 4.99 1.67 0.30 0.45 8 {topc 1 conn_gates 1}
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {1.67 + 0.83 * $k}]
        template::rect metal1 [- $x 0.08] 1.00 [+ $x 0.08] 1.655
    }
    devices::hv_nmos 3.00 3.33 0.50 0.45

    # thin-oxide output inverter and the island's tap
    template::cutout 8.73 0.93 10.67 3.59
    devices::lv_pmos 9.405 1.67 0.60 0.13
    devices::lv_nmos 9.405 3.00 0.50 0.13
    template::rect poly 9.34 1.97 9.47 2.75
    devices::lv_ntap 10.10 1.30 10.40 2.04 [devices::contacts_along 10.10 1.30 10.40 2.04]

    template::finish
}
