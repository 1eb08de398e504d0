# A gain cell and a spiral in one file
kit = "ihp-sg13g2"

[[gain_cell]]
name = "cli_both_gain"
device = { width = 20.0, finger = 5.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[spiral]]
name = "cli_both_coil"
spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 }
