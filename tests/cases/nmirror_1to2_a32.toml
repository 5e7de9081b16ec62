cell = "nmirror_1to2_a32"
primitive = "mos_mirror"

[parameters]
device = "nmos"
w = 2.0
l = 4.0
fingers = 4
rows = 2
ratio = 2
