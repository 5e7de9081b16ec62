mirror: IZTC against twice the VREF branch current

* Mid codes; IZTC into 1 V, VREFGND through an ammeter
Vdd vdd 0 {vdd}
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1

* Start the operating point near the running state, because from zero the
* solver needs its stepping and transient fallbacks and can stop there
.param supply={vdd}
.include schematics/bandgap_ref_nodeset.spice

.control
op
let iztc = i(vload)
let iref = i(vgnd)
let error = (iztc / (2 * iref) - 1) * 100
echo "ratio_error_pct = $&error"
.endc
.end
