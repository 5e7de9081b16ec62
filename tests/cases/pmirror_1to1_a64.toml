cell = "pmirror_1to1_a64"
primitive = "mos_mirror"

[parameters]
device = "pmos"
w = 2.0
l = 8.0
fingers = 4
rows = 2
