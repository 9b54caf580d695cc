[[corner]]
name = "tt"
process = "nokit"
vdd = 1.8
temp = 27
