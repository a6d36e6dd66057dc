proc bad_source_x1 {} {
    template::begin bad_source_x1 2
    template::rails
    template::band
    template::finish
}
