# Edge case: stand-alone gain cells at the corners of the finger widths and counts that the
# description allows. Generate refuses an amplifier whose fingers are narrower than the
# Verilog-A view's fitted 2.5 um, or has fewer than three fingers, so those corners are held
# here, as cells of their own.
kit = "ihp-sg13g2"

[[gain_cell]]
name = "edge_gain_least"
device = { width = 2.96, finger = 1.48 }
coupling = { width = 27.0, length = 27.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[gain_cell]]
name = "edge_gain_short_many"
device = { width = 94.72, finger = 1.48 }
coupling = { width = 27.0, length = 27.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[gain_cell]]
name = "edge_gain_long_few"
device = { width = 20.0, finger = 10.0 }
coupling = { width = 27.0, length = 27.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[gain_cell]]
name = "edge_gain_most"
device = { width = 640.0, finger = 10.0 }
coupling = { width = 34.0, length = 34.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }
