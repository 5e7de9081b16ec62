# Four Q1 units against 32 Q2, one emitter each
cell = "npn_array_6x6"
primitive = "npn_array"

[parameters]
nx = 1
grid = 6
