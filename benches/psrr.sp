psrr: supply rejection at VREF, 10 kHz to 1 MHz, VREF loaded with 10 pF

* Mid codes: TRIM_MAG = 16, TRIM_RATIO = 4. The trim bits that are 1 are tied
* to vdd and so carry the supply's ac signal: on a chip they come from logic
* on the same rail, so they move with it, and this is the realistic case.
Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1
Cload vref 0 10p

* Tight tolerances as in the calibration session
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=1000 itl2=1000

* Start the operating point near the running state, as fixed_code does
.param supply={vdd}
.include schematics/bandgap_ref_nodeset.spice

.control
op
let vrun = v(vref)
if abs(vrun - 0.8) gt 0.08
  echo "error: running VREF $&vrun V is more than 10% from 0.800 V"
  quit 1
end

* One point a frequency. The ratio keeps the supply's ac amplitude out of the
* figure, so positive dB means rejection.
ac lin 1 10e3 10e3
let psrr = -db(v(vref) / v(vdd))
echo "psrr_10khz_db = $&psrr"
ac lin 1 100e3 100e3
let psrr = -db(v(vref) / v(vdd))
echo "psrr_100khz_db = $&psrr"
ac lin 1 1e6 1e6
let psrr = -db(v(vref) / v(vdd))
echo "psrr_1mhz_db = $&psrr"
.endc
.end
