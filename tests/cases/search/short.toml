# A short study for the tests: the settings of designs/spec.toml with 20 trials and small margins
limits = "signoff/dist_amp.limits.toml"
template = "designs/start.toml"
design = "build/size/test_design.toml"

[study]
seed = 20261222
trials = 20
accept = 2
progress = 4

# Margin beyond each binding limit at the worst corner, in the row's unit
[margin]
gain = 0.5
bandwidth = 0.0
input_match = 3.0
output_match = 3.0
dc_power = 0.0

# Shortfall that counts as one unit of the score
[scale]
gain = 0.5
bandwidth = 2.0
input_match = 3.0
output_match = 3.0
dc_power = 2.0

# Cost weights, of power at its worst corner over 30 mW and area over 0.8 mm2
[cost]
power = 1.0
area = 0.3

# Variables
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

# Corner of the sp screen, as in designs/spec.toml
[screen]
corner = "fast_cold"
