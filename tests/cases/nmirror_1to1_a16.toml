cell = "nmirror_1to1_a16"
primitive = "mos_mirror"

[parameters]
device = "nmos"
w = 2.0
l = 2.0
fingers = 4
