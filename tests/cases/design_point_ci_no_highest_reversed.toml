[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.8
temp = 70

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.8
temp = -10

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -10
res = "high"
cap = "high"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
