proc guard_width_one {} {
    template::begin guard_width_one 1
    template::rails
    template::band
    template::finish
}
