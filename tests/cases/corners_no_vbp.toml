[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vbn = 0.0}
