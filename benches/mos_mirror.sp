mos_mirror: output current of each MOS mirror against its drawn ratio

* Every input takes 5 uA at G=DA through an ammeter. An E source holds the
* output drain at the input's drain voltage, so both devices see the same VDS
* and the error shows the layout rather than channel-length modulation.
* The headroom printed is the output's VDS, |V(G) - V(S)|.
Vdd vdd 0 {vdd}

* NMOS mirrors, current pushed into G=DA
Xn16 0 da_n16 db_n16 g_n16 0 nmirror_1to1_a16
Iin_n16 vdd g_n16 5u
Vin_n16 g_n16 da_n16 0
Ehold_n16 hold_n16 0 g_n16 0 1
Vout_n16 hold_n16 db_n16 0

Xn32 0 da_n32 db_n32 g_n32 0 nmirror_1to2_a32
Iin_n32 vdd g_n32 5u
Vin_n32 g_n32 da_n32 0
Ehold_n32 hold_n32 0 g_n32 0 1
Vout_n32 hold_n32 db_n32 0

Xn128 0 da_n128 db_n128 g_n128 0 nmirror_1to1_a128
Iin_n128 vdd g_n128 5u
Vin_n128 g_n128 da_n128 0
Ehold_n128 hold_n128 0 g_n128 0 1
Vout_n128 hold_n128 db_n128 0

* PMOS mirrors, current pulled out of G=DA
Xp64 vdd da_p64 db_p64 g_p64 vdd pmirror_1to1_a64
Iin_p64 g_p64 0 5u
Vin_p64 da_p64 g_p64 0
Ehold_p64 hold_p64 0 g_p64 0 1
Vout_p64 db_p64 hold_p64 0

Xp16 vdd da_p16 db_p16 g_p16 vdd pmirror_1to2_a16
Iin_p16 g_p16 0 5u
Vin_p16 da_p16 g_p16 0
Ehold_p16 hold_p16 0 g_p16 0 1
Vout_p16 db_p16 hold_p16 0

Xp256 vdd da_p256 db_p256 g_p256 vdd pmirror_1to1_a256
Iin_p256 g_p256 0 5u
Vin_p256 da_p256 g_p256 0
Ehold_p256 hold_p256 0 g_p256 0 1
Vout_p256 db_p256 hold_p256 0

.control
op

* Ratio error in percent, then the headroom
let error = (i(vout_n16) / (1 * i(vin_n16)) - 1) * 100
let vds = v(g_n16)
echo "nmirror_1to1_a16_error_pct = $&error"
echo "nmirror_1to1_a16_vds_v = $&vds"

let error = (i(vout_n32) / (2 * i(vin_n32)) - 1) * 100
let vds = v(g_n32)
echo "nmirror_1to2_a32_error_pct = $&error"
echo "nmirror_1to2_a32_vds_v = $&vds"

let error = (i(vout_n128) / (1 * i(vin_n128)) - 1) * 100
let vds = v(g_n128)
echo "nmirror_1to1_a128_error_pct = $&error"
echo "nmirror_1to1_a128_vds_v = $&vds"

let error = (i(vout_p64) / (1 * i(vin_p64)) - 1) * 100
let vds = v(vdd) - v(g_p64)
echo "pmirror_1to1_a64_error_pct = $&error"
echo "pmirror_1to1_a64_vds_v = $&vds"

let error = (i(vout_p16) / (2 * i(vin_p16)) - 1) * 100
let vds = v(vdd) - v(g_p16)
echo "pmirror_1to2_a16_error_pct = $&error"
echo "pmirror_1to2_a16_vds_v = $&vds"

let error = (i(vout_p256) / (1 * i(vin_p256)) - 1) * 100
let vds = v(vdd) - v(g_p256)
echo "pmirror_1to1_a256_error_pct = $&error"
echo "pmirror_1to1_a256_vds_v = $&vds"
.endc
.end
