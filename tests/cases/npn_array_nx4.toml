# Four emitters a unit
cell = "npn_array_nx4"
primitive = "npn_array"

[parameters]
nx = 4
