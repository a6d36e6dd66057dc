kind = "cells"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 25
params = {vddl = 1.2}
voltage 3.3
