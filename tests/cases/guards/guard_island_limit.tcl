proc guard_island_limit {} {
    template::begin guard_island_limit 6
    template::rails
    template::band
    template::island 0.90 1.98
    template::finish
}
