cell = "ppair_a64"
primitive = "mos_pair"

[parameters]
device = "pmos"
w = 4.0
l = 4.0
fingers = 4
body = "source"
