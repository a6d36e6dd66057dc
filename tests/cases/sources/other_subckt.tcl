proc other_subckt {} {
    template::begin other_subckt 2
    template::rails
    template::band
    template::finish
}
