cell = "npair_a16"
primitive = "mos_pair"

[parameters]
device = "nmos"
w = 2.0
l = 2.0
fingers = 4
