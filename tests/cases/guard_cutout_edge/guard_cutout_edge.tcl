# Deliberately wrong test input for tests/generators.test: the cut-out starts 0.425 um from the left edge, so the build must refuse it.
proc guard_cutout_edge {} {
    template::begin guard_cutout_edge 4
    template::rails
    template::band
    template::cutout 0.425 0.43 1.49 6.29
    template::finish
}
