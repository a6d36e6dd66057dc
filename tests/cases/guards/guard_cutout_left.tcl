proc guard_cutout_left {} {
    template::begin guard_cutout_left 4
    template::rails
    template::band
    template::cutout 0.425 0.43 1.49 6.29
    template::finish
}
