cell = "ppair_a16"
primitive = "mos_pair"

[parameters]
device = "pmos"
w = 2.0
l = 2.0
fingers = 4
