# Deliberately wrong test input for tests/generators.test: the ring's lower segment is 0.615 um above the band's lower edge, so the build must refuse it.
proc guard_ring_low {} {
    template::begin guard_ring_low 10
    template::rails
    template::band
    template::ring 1.0 4.0 4.855
    template::finish
}
