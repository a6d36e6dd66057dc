# Test input for tests/build.test: the procedure is named for another cell, so the build must refuse this file.
proc bad_source_x1 {} {
    template::begin bad_source_x1 2
    template::rails
    template::band
    template::finish
}
