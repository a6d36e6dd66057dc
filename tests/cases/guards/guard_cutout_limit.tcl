proc guard_cutout_limit {} {
    template::begin guard_cutout_limit 4
    template::rails
    template::band
    template::cutout 0.43 0.43 1.49 6.29
    template::finish
}
