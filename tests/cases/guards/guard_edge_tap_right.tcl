proc guard_edge_tap_right {} {
    template::begin guard_edge_tap_right 4
    template::rails
    template::band
    template::vdd_edge_tap 0.62 1.305
    template::finish
}
