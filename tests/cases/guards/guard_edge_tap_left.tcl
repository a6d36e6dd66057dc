proc guard_edge_tap_left {} {
    template::begin guard_edge_tap_left 4
    template::rails
    template::band
    template::vdd_edge_tap 0.615
    template::finish
}
