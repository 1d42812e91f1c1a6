kit = "ihp-sg13g2"

# builds, but must not be written while the others are refused
[[cell]]
name = "ring"
kind = "guard_ring"
box = [0.0, 0.0, 20.0, 10.0]
ring_kind = "ptap"
net = "vss"

[[cell]]
name = "coil_bogus"
kind = "spiral"
turns = 2
width = 2.0
space = 2.0
inner_diameter = 46.0
bogus = 1

[[cell]]
name = "ring_open"
kind = "guard_ring"
ring_kind = "ptap"
net = "vss"

[[cell]]
name = "coil_tight"     # space under TM2.b
kind = "spiral"
turns = 2
width = 2.0
space = 1.5
inner_diameter = 46.0

[[cell]]
name = "ring"
kind = "guard_ring"
box = [0.0, 0.0, 30.0, 10.0]
ring_kind = "ptap"
net = "vss"
