proc guard_cutout_least {} {
    template::begin guard_cutout_least 4
    template::rails
    template::band
    template::cutout 0.43 0.43 1.29 1.29
    template::finish
}
