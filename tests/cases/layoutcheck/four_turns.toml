kit = "ihp-sg13g2"

[[cell]]
name = "spiral_5t"
kind = "spiral"
turns = 4
width = 6.0
space = 2.1
inner_diameter = 173.0
