cell = "bandgap_r0"
primitive = "resistor_array"

# R0 of the reference with its seven ratio taps. Each tap segment of the
# schematic is two mirrored halves, and the 192.23 um below tap 7 is eight
# segments of 24.03 um.
[parameters]
width = 1.0
layout = "nested"
strings = [
    {name = "RS0", units = 2, length = 2.6, ends = ["TOP", "tap1"]},
    {name = "RS1", units = 2, length = 2.47, ends = ["tap1", "tap2"]},
    {name = "RS2", units = 2, length = 2.35, ends = ["tap2", "tap3"]},
    {name = "RS3", units = 2, length = 2.235, ends = ["tap3", "tap4"]},
    {name = "RS4", units = 2, length = 2.13, ends = ["tap4", "tap5"]},
    {name = "RS5", units = 2, length = 2.035, ends = ["tap5", "tap6"]},
    {name = "RS6", units = 2, length = 1.94, ends = ["tap6", "tap7"]},
    {name = "RB", units = 8, length = 24.03, ends = ["tap7", "BOT"]},
]
