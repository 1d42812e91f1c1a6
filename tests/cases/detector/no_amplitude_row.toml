kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "frequency"
figure = "osc.freq_ghz"
min = 1.7
max = 2.3
unit = "GHz"
