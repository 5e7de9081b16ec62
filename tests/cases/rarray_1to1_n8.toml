cell = "rarray_1to1_n8"
primitive = "resistor_array"

[parameters]
width = 1.0
strings = [
    {name = "A", units = 4, length = 10.0, ends = ["A1", "A2"]},
    {name = "B", units = 4, length = 10.0, ends = ["B1", "B2"]},
]
