kit = "ihp-sg13g2"

[[cell]]
name = "spiral_5t"
kind = "spiral"
width = 6.0
