cell = "bandgap_r1"
primitive = "resistor_array"

# R1a and R1b of the reference: 1782.77 um and 1730.84 um in the schematic,
# drawn as 34 and 33 segments of 52.44 um
[parameters]
width = 1.0
strings = [
    {name = "R1A", units = 34, length = 52.44, ends = ["A", "VSS"]},
    {name = "R1B", units = 33, length = 52.44, ends = ["B", "VSS"]},
]
