# Two emitters a unit
cell = "npn_array_nx2"
primitive = "npn_array"

[parameters]
nx = 2
