proc guard_edge_tap_limit {} {
    template::begin guard_edge_tap_limit 4
    template::rails
    template::band
    template::vdd_edge_tap 0.62
    template::finish
}
