proc guard_cutout_bottom {} {
    template::begin guard_cutout_bottom 4
    template::rails
    template::band
    template::cutout 0.43 0.425 1.49 6.29
    template::finish
}
