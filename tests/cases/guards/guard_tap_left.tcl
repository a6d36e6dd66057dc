proc guard_tap_left {} {
    template::begin guard_tap_left 4
    template::rails
    template::band
    devices::ptap 0.60 0.90 0.90 1.20 {{0.745 1.05}}
    template::finish
}
