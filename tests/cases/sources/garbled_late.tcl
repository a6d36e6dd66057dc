proc garbled_late {} {
    template::begin garbled_late 2
    template::rails
    template::finish
}

proc garbled_late_helper {} {
    template::band
