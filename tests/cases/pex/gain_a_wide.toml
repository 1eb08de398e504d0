# A stand-alone gain cell under the name of the first of amp_two.toml, wider
kit = "ihp-sg13g2"

[[gain_cell]]
name = "pex_gain_a"
device = { width = 25.0, finger = 5.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }
