cell = "rarray_1to1_n32"
primitive = "resistor_array"

[parameters]
width = 1.0
strings = [
    {name = "A", units = 16, length = 20.0, ends = ["A1", "A2"]},
    {name = "B", units = 16, length = 20.0, ends = ["B1", "B2"]},
]
