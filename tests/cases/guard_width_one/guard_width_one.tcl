# Test input for tests/generators.test, deliberately not a library cell: the cell is one whole site wide, so the build must accept it.
proc guard_width_one {} {
    template::begin guard_width_one 1
    template::rails
    template::band
    template::finish
}
