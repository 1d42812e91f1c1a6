kit = "ihp-sg13g2"

[[cell]]
name = "ring_ntap"
kind = "guard_ring"

[[cell.ring]]
name = "ring"
kind = "ntap"
net = "vss"
