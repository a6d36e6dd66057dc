# Test input for tests/generators.test, deliberately not a library cell: the island keeps exactly 0.90 um from both side edges, so the build must accept it.
proc guard_island_limit {} {
    template::begin guard_island_limit 6
    template::rails
    template::band
    template::island 0.90 1.98
    template::finish
}
