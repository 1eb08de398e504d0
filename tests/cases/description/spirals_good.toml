# Two spiral cells inside every limit
kit = "ihp-sg13g2"

[[spiral]]
name = "spiral_small"
spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 }

[[spiral]]
name = "spiral_large"
spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 200.0 }
