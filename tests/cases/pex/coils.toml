# Two spiral cells
kit = "ihp-sg13g2"

[[spiral]]
name = "pex_coil_a"
spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 }

[[spiral]]
name = "pex_coil_b"
spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 100.0 }
