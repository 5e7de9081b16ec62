supply: core supply current with IZTC delivering into 1 V

* Mid codes: TRIM_MAG = 16, TRIM_RATIO = 4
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
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
let iout = i(vload) * 1e6
echo "iztc_ua = $&iout"

* Start-up's own current once released: the sense copy, the held copy
* through its switch and the pull-up of the pull-down gate
let isense = abs(@n.xdut.xms.nsg13_hv_pmos[ids])
let ihold = abs(@n.xdut.xmsh.nsg13_hv_pmos[ids])
let ipull = abs(@n.xdut.xmpu.nsg13_hv_pmos[ids])
let istart = (isense + ihold + ipull) * 1e6
echo "startup_ua = $&istart"
.endc
.end
