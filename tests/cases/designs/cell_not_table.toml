kit = "ihp-sg13g2"
cell = "ring"
