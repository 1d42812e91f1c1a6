kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "amplitude"
figure = "osc.amp_mv"
min = 150
max = 200
