[[corner]]
name = "typ"
process = "tt"
vdd = 3.3.0
temp = 25
params = {vddl = 1.2}
