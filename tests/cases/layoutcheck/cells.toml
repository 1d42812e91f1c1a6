# Cells that the layout check must pass, built by the tests into a folder of their own
kit = "ihp-sg13g2"

[[cell]]
name = "spiral_5t"
kind = "spiral"
turns = 5
width = 6.0
space = 2.1
inner_diameter = 173.0

[[cell.ring]]
name = "substrate"
kind = "ptap"
net = "vss"
encloses = ["IND"]

[[cell]]
name = "spiral_min"
kind = "spiral"
turns = 2
width = 2.0
space = 2.0
inner_diameter = 44.68

[[cell.ring]]
name = "substrate"
kind = "ptap"
net = "vss"
encloses = ["IND"]

[[cell]]
name = "ring_ptap"      # long enough for a 12 um contact gap on one side
kind = "guard_ring"
box = [0.0, 0.0, 40.0, 10.0]
ring_kind = "ptap"
net = "vss"

[[cell.ring]]
name = "ring"
kind = "ptap"
net = "vss"

[[cell]]
name = "ring_ntap"
kind = "guard_ring"
box = [0.0, 0.0, 20.0, 10.0]
ring_kind = "ntap"
net = "vdd"

[[cell.ring]]
name = "ring"
kind = "ntap"
net = "vdd"
