proc bad_layer {} {
    template::begin bad_layer 2
    template::rails
    template::band
    template::rect nosuchlayer 0.20 1.00 0.50 2.00
    template::finish
}
