# Deliberately wrong test input for tests/generators.test: the cell is 2.5 sites wide, so the build must refuse it.
proc guard_width_fraction {} {
    template::begin guard_width_fraction 2.5
    template::rails
    template::band
    template::finish
}
