proc pin_not_port {} {
    template::begin pin_not_port 2
    template::rails
    template::band
    template::rect metal1 0.40 2.30 0.56 3.90
    template::pin A metal1 0.40 2.30 0.56 3.90 signal input
    template::finish
}
