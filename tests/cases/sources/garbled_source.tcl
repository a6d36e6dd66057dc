proc garbled_source {} {
    template::begin garbled_source 2
    template::rails
    template::band

    template::finish
