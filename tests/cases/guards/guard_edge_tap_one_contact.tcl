proc guard_edge_tap_one_contact {} {
    template::begin guard_edge_tap_one_contact 4
    template::rails
    template::band
    template::vdd_edge_tap 0.62 1.11
    template::finish
}
