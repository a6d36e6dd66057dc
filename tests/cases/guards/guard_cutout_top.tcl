proc guard_cutout_top {} {
    template::begin guard_cutout_top 4
    template::rails
    template::band
    template::cutout 0.43 0.43 1.49 6.295
    template::finish
}
