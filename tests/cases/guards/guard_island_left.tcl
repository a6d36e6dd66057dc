proc guard_island_left {} {
    template::begin guard_island_left 6
    template::rails
    template::band
    template::island 0.895 1.98
    template::finish
}
