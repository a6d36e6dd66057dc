proc inv_x1 {} {
    template::begin inv_x1 4
    template::rails
    template::band

    set x 1.015
    set l 0.45
    set source [devices::contact_x $x $l left]
    set drain [devices::contact_x $x $l right]

    # devices
    devices::hv_nmos $x 1.15 0.80 $l
    devices::hv_pmos $x 5.49 1.20 $l

    # gate and input
    template::rect poly [- $x [/ $l 2]] 1.55 [+ $x [/ $l 2]] 4.89
    devices::poly_contact $x 3.0
    template::rect metal1 0.815 2.30 1.105 3.90
    template::pin A metal1 0.815 2.30 1.105 3.90 signal input

    # sources to the rails
    devices::column $source 0 1.55
    devices::column $source 4.89 6.72

    # output
    template::rect metal1 1.295 0.75 1.585 6.09
    template::pin Y metal1 1.295 0.75 1.585 6.09 signal output

    template::finish
}
