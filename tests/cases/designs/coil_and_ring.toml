kit = "ihp-sg13g2"

[[cell]]
name = "coil"
kind = "spiral"
turns = 2
width = 2.0
space = 2.0
inner_diameter = 46.0

[[cell.ring]]
name = "substrate"
kind = "ptap"
net = "vss"
encloses = ["IND"]

[[cell]]
name = "ring"
kind = "guard_ring"
box = [0.0, 0.0, 20.0, 10.0]
ring_kind = "ntap"
net = "vdd"

[[cell.ring]]
name = "ring"
kind = "ntap"
net = "vdd"
