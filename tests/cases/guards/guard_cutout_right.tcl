proc guard_cutout_right {} {
    template::begin guard_cutout_right 4
    template::rails
    template::band
    template::cutout 0.43 0.43 1.495 6.29
    template::finish
}
