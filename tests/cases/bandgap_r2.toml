cell = "bandgap_r2"
primitive = "resistor_array"

# R2 of the reference: 31 magnitude tap segments of 6.16 um in order in the
# middle, 1060.07 um below tap 0 as forty segments of 26.50 um around them,
# and the 14.79 um rhigh part as two halves at the ends of the row.
[parameters]
width = 1.0
layout = "nested"
strings = [
    {name = "RS31", units = 1, length = 6.16, ends = ["TOP", "tap30"]},
    {name = "RS30", units = 1, length = 6.16, ends = ["tap30", "tap29"]},
    {name = "RS29", units = 1, length = 6.16, ends = ["tap29", "tap28"]},
    {name = "RS28", units = 1, length = 6.16, ends = ["tap28", "tap27"]},
    {name = "RS27", units = 1, length = 6.16, ends = ["tap27", "tap26"]},
    {name = "RS26", units = 1, length = 6.16, ends = ["tap26", "tap25"]},
    {name = "RS25", units = 1, length = 6.16, ends = ["tap25", "tap24"]},
    {name = "RS24", units = 1, length = 6.16, ends = ["tap24", "tap23"]},
    {name = "RS23", units = 1, length = 6.16, ends = ["tap23", "tap22"]},
    {name = "RS22", units = 1, length = 6.16, ends = ["tap22", "tap21"]},
    {name = "RS21", units = 1, length = 6.16, ends = ["tap21", "tap20"]},
    {name = "RS20", units = 1, length = 6.16, ends = ["tap20", "tap19"]},
    {name = "RS19", units = 1, length = 6.16, ends = ["tap19", "tap18"]},
    {name = "RS18", units = 1, length = 6.16, ends = ["tap18", "tap17"]},
    {name = "RS17", units = 1, length = 6.16, ends = ["tap17", "tap16"]},
    {name = "RS16", units = 1, length = 6.16, ends = ["tap16", "tap15"]},
    {name = "RS15", units = 1, length = 6.16, ends = ["tap15", "tap14"]},
    {name = "RS14", units = 1, length = 6.16, ends = ["tap14", "tap13"]},
    {name = "RS13", units = 1, length = 6.16, ends = ["tap13", "tap12"]},
    {name = "RS12", units = 1, length = 6.16, ends = ["tap12", "tap11"]},
    {name = "RS11", units = 1, length = 6.16, ends = ["tap11", "tap10"]},
    {name = "RS10", units = 1, length = 6.16, ends = ["tap10", "tap9"]},
    {name = "RS9", units = 1, length = 6.16, ends = ["tap9", "tap8"]},
    {name = "RS8", units = 1, length = 6.16, ends = ["tap8", "tap7"]},
    {name = "RS7", units = 1, length = 6.16, ends = ["tap7", "tap6"]},
    {name = "RS6", units = 1, length = 6.16, ends = ["tap6", "tap5"]},
    {name = "RS5", units = 1, length = 6.16, ends = ["tap5", "tap4"]},
    {name = "RS4", units = 1, length = 6.16, ends = ["tap4", "tap3"]},
    {name = "RS3", units = 1, length = 6.16, ends = ["tap3", "tap2"]},
    {name = "RS2", units = 1, length = 6.16, ends = ["tap2", "tap1"]},
    {name = "RS1", units = 1, length = 6.16, ends = ["tap1", "tap0"]},
    {name = "RB", units = 40, length = 26.5, ends = ["tap0", "mid"]},
    {name = "RH", units = 2, length = 7.395, ends = ["mid", "BOT"], model = "rhigh"},
]
groups = [["RS31", "RS30", "RS29", "RS28", "RS27", "RS26", "RS25", "RS24", "RS23", "RS22", "RS21", "RS20", "RS19", "RS18", "RS17", "RS16", "RS15", "RS14", "RS13", "RS12", "RS11", "RS10", "RS9", "RS8", "RS7", "RS6", "RS5", "RS4", "RS3", "RS2", "RS1"], ["RB"], ["RH"]]
