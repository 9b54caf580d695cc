[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.8
temp = -10
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.8
temp = 70
res = "low"
cap = "low"
