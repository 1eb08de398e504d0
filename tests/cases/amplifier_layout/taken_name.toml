# A stand-alone gain cell that takes the starting design's gain cell name with other sizes
kit = "ihp-sg13g2"

[[gain_cell]]
name = "amp_cascode_w60"
device = { width = 40.0, finger = 10.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }
