# A corner whose process mixes the names of two
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "tf"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
