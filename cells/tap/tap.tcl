proc tap {} {
    template::begin tap 4 "CORE WELLTAP"
    template::rails
    template::band
    template::vdd_edge_tap
    template::vss_edge_tap
    template::finish
}
