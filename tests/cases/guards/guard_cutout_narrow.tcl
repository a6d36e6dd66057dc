proc guard_cutout_narrow {} {
    template::begin guard_cutout_narrow 4
    template::rails
    template::band
    template::cutout 0.43 0.43 1.285 6.29
    template::finish
}
