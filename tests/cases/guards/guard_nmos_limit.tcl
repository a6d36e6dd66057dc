proc guard_nmos_limit {} {
    template::begin guard_nmos_limit 4
    template::rails
    template::band
    devices::hv_nmos 1.015 1.15 0.15 0.45
    template::finish
}
