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
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
