proc guard_ring_limit {} {
    template::begin guard_ring_limit 10
    template::rails
    template::band
    template::ring 1.0 4.0 4.86
    template::finish
}
