# Fingers of 1 um, which the kit's models take and the gain cell's straps cannot
kit = "ihp-sg13g2"

[[gain_cell]]
name = "cli_thin"
device = { width = 20.0, finger = 1.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }
