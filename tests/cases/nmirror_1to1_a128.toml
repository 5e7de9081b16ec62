cell = "nmirror_1to1_a128"
primitive = "mos_mirror"

[parameters]
device = "nmos"
w = 2.0
l = 8.0
fingers = 8
rows = 4
