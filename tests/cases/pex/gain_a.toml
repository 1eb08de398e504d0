# The first gain cell of amp_two.toml, unchanged, as a stand-alone cell
kit = "ihp-sg13g2"

[[gain_cell]]
name = "pex_gain_a"
device = { width = 20.0, finger = 5.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }
