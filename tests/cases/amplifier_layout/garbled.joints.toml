# Joints report cut off inside a table header
amplifier = "dist_amp"

[[cell
index = 1
