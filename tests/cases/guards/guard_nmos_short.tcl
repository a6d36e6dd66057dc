proc guard_nmos_short {} {
    template::begin guard_nmos_short 4
    template::rails
    template::band
    devices::hv_nmos 1.015 1.15 0.15 0.445
    template::finish
}
