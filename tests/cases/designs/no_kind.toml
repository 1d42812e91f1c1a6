kit = "ihp-sg13g2"

[[cell]]
name = "ring"
box = [0.0, 0.0, 20.0, 10.0]
ring_kind = "ptap"
net = "vss"
