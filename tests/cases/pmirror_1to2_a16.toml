cell = "pmirror_1to2_a16"
primitive = "mos_mirror"

[parameters]
device = "pmos"
w = 2.0
l = 2.0
fingers = 4
ratio = 2
