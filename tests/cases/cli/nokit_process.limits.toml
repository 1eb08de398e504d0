# A corner whose process the kit does not have
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "nokit"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
