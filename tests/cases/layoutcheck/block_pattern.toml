# Rings named by a pattern of placed cells, one that matches and one that matches nothing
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
encloses = ["coil_*"]

[[cell.ring]]
name = "absent"
kind = "ptap"
net = "vss"
encloses = ["nokit_*"]
