# A spiral cell under the name that coils.toml gives its first
kit = "ihp-sg13g2"

[[spiral]]
name = "pex_coil_a"
spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 140.0 }
