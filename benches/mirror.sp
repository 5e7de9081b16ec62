mirror: IZTC against twice the VREF branch current

* Mid codes; IZTC into 1 V, VREFGND through an ammeter
Vdd vdd 0 {vdd}
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1

.control
op
let iztc = i(vload)
let iref = i(vgnd)
let error = (iztc / (2 * iref) - 1) * 100
echo "ratio_error_pct = $&error"
.endc
.end
