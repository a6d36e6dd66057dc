proc guard_width_fraction {} {
    template::begin guard_width_fraction 2.5
    template::rails
    template::band
    template::finish
}
