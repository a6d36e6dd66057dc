# Deliberately wrong test input for tests/generators.test: the contact's diffusion surround reaches 0.005 um past the left side of the tap, so the build must refuse it.
proc guard_tap_contact {} {
    template::begin guard_tap_contact 4
    template::rails
    template::band
    devices::ptap 0.60 0.90 0.90 1.20 {{0.745 1.05}}
    template::finish
}
