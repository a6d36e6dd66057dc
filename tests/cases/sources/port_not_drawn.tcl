proc port_not_drawn {} {
    template::begin port_not_drawn 2
    template::rails
    template::band
    template::finish
}
