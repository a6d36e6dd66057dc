proc guard_tap_right {} {
    template::begin guard_tap_right 4
    template::rails
    template::band
    devices::ptap 0.60 0.90 0.90 1.20 {{0.755 1.05}}
    template::finish
}
