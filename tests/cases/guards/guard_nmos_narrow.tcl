proc guard_nmos_narrow {} {
    template::begin guard_nmos_narrow 4
    template::rails
    template::band
    devices::hv_nmos 1.015 1.15 0.145 0.45
    template::finish
}
