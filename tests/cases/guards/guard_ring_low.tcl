proc guard_ring_low {} {
    template::begin guard_ring_low 10
    template::rails
    template::band
    template::ring 1.0 4.0 4.855
    template::finish
}
