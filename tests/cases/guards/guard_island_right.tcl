proc guard_island_right {} {
    template::begin guard_island_right 6
    template::rails
    template::band
    template::island 0.90 1.985
    template::finish
}
