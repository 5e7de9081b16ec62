cell = "npair_a128"
primitive = "mos_pair"

[parameters]
device = "nmos"
w = 4.0
l = 4.0
fingers = 8
rows = 2
