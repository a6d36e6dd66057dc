proc guard_cutout_short {} {
    template::begin guard_cutout_short 4
    template::rails
    template::band
    template::cutout 0.43 0.43 1.49 1.285
    template::finish
}
