kit = "ihp-sg13g2"

[[cell]]
name = "spiral_5t"
kind = "spiral"
turns = 5
width = "6"
