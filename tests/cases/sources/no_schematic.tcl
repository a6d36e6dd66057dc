proc no_schematic {} {
    template::begin no_schematic 2
    template::rails
    template::band
    template::finish
}
