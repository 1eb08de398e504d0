# A spiral cell of another file
kit = "ihp-sg13g2"

[[spiral]]
name = "pex_coil_c"
spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 120.0 }
