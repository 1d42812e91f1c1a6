kit = "ihp-sg13g2"

[[cell]]
name = "ring_ptap"
kind = "guard_ring"

[[cell.ring]]
name = "ring"
kind = "ptap"
net = "vss"
encloses = ["IND"]
