cell = "npair_a64"
primitive = "mos_pair"

[parameters]
device = "nmos"
w = 4.0
l = 4.0
fingers = 4
