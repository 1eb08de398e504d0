# Two gain cells inside every limit
kit = "ihp-sg13g2"

[[gain_cell]]
name = "cascode_w20"
device = { width = 20.0, finger = 5.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[gain_cell]]
name = "cascode_w60"
device = { width = 60.0, finger = 10.0, length = 0.13 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }
