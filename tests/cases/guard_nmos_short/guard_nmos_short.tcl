# Deliberately wrong test input for tests/generators.test: the thick-oxide NMOS is 0.445 um long, below the kit's 0.45 um, so the build must refuse it.
proc guard_nmos_short {} {
    template::begin guard_nmos_short 4
    template::rails
    template::band
    devices::hv_nmos 1.015 1.15 0.15 0.445
    template::finish
}
