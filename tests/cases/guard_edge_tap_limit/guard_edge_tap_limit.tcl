# Test input for tests/generators.test, deliberately not a library cell: the VDD edge tap starts exactly 0.62 um from the left edge, so the build must accept it.
proc guard_edge_tap_limit {} {
    template::begin guard_edge_tap_limit 4
    template::rails
    template::band
    template::vdd_edge_tap 0.62
    template::finish
}
