[[corner]]
name = "cold"
process = "ff"
vdd = 3.6
temp = -40
params = {vddl = 1.32}

[[spec]]
name = "other"
figure = "bench.value"
