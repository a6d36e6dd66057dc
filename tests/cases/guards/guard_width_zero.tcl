proc guard_width_zero {} {
    template::begin guard_width_zero 0
    template::rails
    template::band
    template::finish
}
