cell = "pmirror_1to1_a256"
primitive = "mos_mirror"

[parameters]
device = "pmos"
w = 4.0
l = 8.0
fingers = 8
rows = 2
