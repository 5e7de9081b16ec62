npn_array: Q1 units against the Q2 units at equal current

* Both groups diode-connected, 1 uA each
Xnx1 q1_nx1 q1_nx1 0 q2_nx1 q2_nx1 0 0 npn_array_nx1
I1_nx1 0 q1_nx1 1u
I2_nx1 0 q2_nx1 1u

Xnx2 q1_nx2 q1_nx2 0 q2_nx2 q2_nx2 0 0 npn_array_nx2
I1_nx2 0 q1_nx2 1u
I2_nx2 0 q2_nx2 1u

Xnx4 q1_nx4 q1_nx4 0 q2_nx4 q2_nx4 0 0 npn_array_nx4
I1_nx4 0 q1_nx4 1u
I2_nx4 0 q2_nx4 1u

X6x6 q1_6x6 q1_6x6 0 q2_6x6 q2_6x6 0 0 npn_array_6x6
I1_6x6 0 q1_6x6 1u
I2_6x6 0 q2_6x6 1u

* VT ln 8 at the simulated temperature
Bvt vt_ln8 0 V = 8.617333262e-5 * (temper + 273.15) * ln(8)
Rvt vt_ln8 0 1G

.control
op
let ratio_nx1 = (v(q1_nx1) - v(q2_nx1)) / v(vt_ln8)
let ratio_nx2 = (v(q1_nx2) - v(q2_nx2)) / v(vt_ln8)
let ratio_nx4 = (v(q1_nx4) - v(q2_nx4)) / v(vt_ln8)
let ratio_6x6 = (v(q1_6x6) - v(q2_6x6)) / v(vt_ln8)
echo "dvbe_ratio = $&ratio_nx1"
echo "dvbe_ratio = $&ratio_nx2"
echo "dvbe_ratio = $&ratio_nx4"
echo "dvbe_ratio = $&ratio_6x6"
.endc
.end
