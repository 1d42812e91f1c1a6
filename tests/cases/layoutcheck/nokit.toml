kit = "nokit"

[[cell]]
name = "spiral_5t"
kind = "spiral"
turns = 5
width = 6.0
