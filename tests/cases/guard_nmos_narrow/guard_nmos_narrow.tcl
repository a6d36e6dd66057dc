# Deliberately wrong test input for tests/generators.test: the thick-oxide NMOS is 0.145 um wide, below the kit's 0.15 um, so the build must refuse it.
proc guard_nmos_narrow {} {
    template::begin guard_nmos_narrow 4
    template::rails
    template::band
    devices::hv_nmos 1.015 1.15 0.145 0.45
    template::finish
}
