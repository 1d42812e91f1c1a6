[[cell]]
name = "ring"
kind = "guard_ring"
box = [0.0, 0.0, 20.0, 10.0]
ring_kind = "ptap"
net = "vss"
