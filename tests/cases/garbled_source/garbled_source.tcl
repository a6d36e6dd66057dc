# Deliberately broken test input for tests/build.test: the body of the procedure below is never closed.
proc garbled_source {} {
    template::begin garbled_source 2
    template::rails
    template::band

    template::finish
