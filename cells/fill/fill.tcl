proc fill {} {
    template::begin fill 1 "CORE SPACER"
    template::rails
    template::band
    template::finish
}
