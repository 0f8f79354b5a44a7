[[corner]]
name = "tt"
process = "tt"
temp = 25
params = {vbn = 0.0, vbp = 1.2}
