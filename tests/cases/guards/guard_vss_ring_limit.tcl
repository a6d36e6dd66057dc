proc guard_vss_ring_limit {} {
    template::begin guard_vss_ring_limit 10
    template::rails
    template::band
    template::vss_ring 1.0 4.0 3.32
    template::finish
}
