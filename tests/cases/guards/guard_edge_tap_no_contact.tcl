proc guard_edge_tap_no_contact {} {
    template::begin guard_edge_tap_no_contact 4
    template::rails
    template::band
    template::vdd_edge_tap 0.62 1.105
    template::finish
}
