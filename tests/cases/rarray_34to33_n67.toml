cell = "rarray_34to33_n67"
primitive = "resistor_array"

# A ratio of 1.0303, near the 1.03 of R1a to R1b
[parameters]
width = 1.0
strings = [
    {name = "A", units = 34, length = 10.0, ends = ["A1", "A2"]},
    {name = "B", units = 33, length = 10.0, ends = ["B1", "B2"]},
]
