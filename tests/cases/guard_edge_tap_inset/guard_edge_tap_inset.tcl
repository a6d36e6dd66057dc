# Deliberately wrong test input for tests/generators.test: the VDD edge tap starts 0.615 um from the left edge, so the build must refuse it.
proc guard_edge_tap_inset {} {
    template::begin guard_edge_tap_inset 4
    template::rails
    template::band
    template::vdd_edge_tap 0.615
    template::finish
}
