# A spiral placed as an instance, with a ring that holds it and one that cannot hold itself
kit = "ihp-sg13g2"

[[cell]]
name = "block"
kind = "spiral"
turns = 2
width = 2.0

[[cell.ring]]
name = "frame"
kind = "ptap"
net = "vss"
encloses = ["coil"]

[[cell.ring]]
name = "self"
kind = "ptap"
net = "vss"
encloses = ["frame"]
