kit = "ihp-sg13g2"

[[cell]
name = "spiral_5t"
