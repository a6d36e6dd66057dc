# Test input for tests/generators.test, deliberately not a library cell: the ring's lower segment is exactly 0.62 um above the band's lower edge, so the build must accept it.
proc guard_ring_limit {} {
    template::begin guard_ring_limit 10
    template::rails
    template::band
    template::ring 1.0 4.0 4.86
    template::finish
}
