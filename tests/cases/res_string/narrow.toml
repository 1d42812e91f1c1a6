kit = "ihp-sg13g2"

[[cell]]
name = "narrow"
kind = "res_string"
width = 0.45
length = 10.0
segments = 2
