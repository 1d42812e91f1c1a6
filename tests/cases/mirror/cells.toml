kit = "ihp-sg13g2"

[[cell]]
name = "mirror_ptat"
kind = "mirror"
polarity = "sg13_lv_pmos"
w = 8.0
l = 2.0
fingers = 2
ratio = [2, 2, 2]

[[cell.ring]]
name = "tie"
kind = "ntap"
net = "vdd"
encloses = ["pmos_*"]
