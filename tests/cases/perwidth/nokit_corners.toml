# A corner whose MOS library section does not exist
[[corner]]
name = "tt"
process = "nokit"
vdd = 1.2
temp = 27
