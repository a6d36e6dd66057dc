proc guard_vss_ring_high {} {
    template::begin guard_vss_ring_high 10
    template::rails
    template::band
    template::vss_ring 1.0 4.0 3.325
    template::finish
}
