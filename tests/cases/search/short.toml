# A short study for the tests: the settings of designs/spec.toml with 60 trials and small margins
# The limits come from the specification.
limits = "signoff/dist_amp.limits.toml"
template = "designs/start.toml"
design = "build/size/test_design.toml"

[study]
seed = 20261222
trials = 60
accept = 2
progress = 4

# Margins in each row's own unit, and the size of one unit of shortfall in the score
[margin]
gain = 0.5
bandwidth = 0.0
input_match = 3.0
output_match = 3.0
dc_power = 0.0

[scale]
gain = 0.5
bandwidth = 2.0
input_match = 3.0
output_match = 3.0
dc_power = 2.0

# Weights of the cost once every margin is met: power at its worst corner over 30 mW, and the
# estimated area over 0.8 mm2
[cost]
power = 1.0
area = 0.3

[space]
cells = [3, 8]
fingers = [3, 12]
finger_widths = [5.0, 7.5, 10.0]
taper = [0.85, 1.15]
ring_widths = [15.0, 20.0]
ring_diameters = [80.0, 160.0]
segment_taper = [0.95, 1.1]
termination_widths = [3.0, 6.0]
coupling_sides = [27.0, 34.0]

# The best trials are simulated with the sp bench before one is accepted, with the floorplan's joints
# and stubs. The bypass loop's inductance is an estimate of about 1 pH/um over the 134 um loop drawn
# in the gain cell, and the rail's over some 50 um of VDD rail to each cell.
[screen]
corner = "fast_cold"
bypass_loop_nh = 0.15
rail_nh = 0.05
