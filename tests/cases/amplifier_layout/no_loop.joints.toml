# Joints report without the bypass loop of its gain cell
amplifier = "dist_amp"

[[cell]]
index = 1
unit = "dist_amp_unit1"
gate_left = 78.25
gate_right = 65.53
drain_left = 78.25
drain_right = 65.53
gate_tap = 149.14
drain_tap = 145.83

[[cell]]
index = 2
unit = "dist_amp_unit1"
gate_left = 78.25
gate_right = 65.53
drain_left = 78.25
drain_right = 65.53
gate_tap = 149.14
drain_tap = 145.83

[[cell]]
index = 3
unit = "dist_amp_unit1"
gate_left = 78.25
gate_right = 65.53
drain_left = 78.25
drain_right = 65.53
gate_tap = 149.14
drain_tap = 145.83

[[cell]]
index = 4
unit = "dist_amp_unit1"
gate_left = 78.25
gate_right = 65.53
drain_left = 78.25
drain_right = 65.53
gate_tap = 149.14
drain_tap = 145.83

[[cell]]
index = 5
unit = "dist_amp_unit1"
gate_left = 78.25
gate_right = 65.53
drain_left = 78.25
drain_right = 65.53
gate_tap = 149.14
drain_tap = 145.83
