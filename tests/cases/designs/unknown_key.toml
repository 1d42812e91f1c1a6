kit = "ihp-sg13g2"

[[cell]]
name = "coil"
kind = "spiral"
turns = 2
width = 2.0
space = 2.0
inner_diameter = 46.0
bogus = 1
