# Deliberately wrong test input for tests/generators.test: the island starts 0.895 um from the left edge, so the build must refuse it.
proc guard_island_edge {} {
    template::begin guard_island_edge 6
    template::rails
    template::band
    template::island 0.895 1.98
    template::finish
}
