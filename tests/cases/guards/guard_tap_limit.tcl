proc guard_tap_limit {} {
    template::begin guard_tap_limit 4
    template::rails
    template::band
    devices::ptap 0.60 0.90 0.90 1.20 {{0.75 1.05}}
    template::finish
}
