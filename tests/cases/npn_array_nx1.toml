# One emitter a unit
cell = "npn_array_nx1"
primitive = "npn_array"

[parameters]
nx = 1
