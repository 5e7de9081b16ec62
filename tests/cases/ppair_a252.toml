cell = "ppair_a252"
primitive = "mos_pair"

[parameters]
device = "pmos"
w = 6.3
l = 5.0
fingers = 8
rows = 2
body = "source"
