noise: rms output noise at VREF from 0.1 Hz to 10 Hz

* Mid codes: TRIM_MAG = 16, TRIM_RATIO = 4. The trim bits that are 1 are tied
* to vdd, as on a chip whose trim logic sits on the same rail. The supply is
* only the noise analysis's input reference and adds no noise of its own, so
* the ties change nothing here. The 10 pF at VREF is the psrr bench's load;
* its pole lies far above 10 Hz.
Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1
Cload vref 0 10p

* Tight tolerances as in the calibration session. sqrnoise keeps the noise
* densities in V^2/Hz, so a negative one stays visible as a negative number
* instead of becoming a nan under the square root.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=1000 itl2=1000
.option sqrnoise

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

* 20 points a decade. The last argument keeps each device's density in the
* noise1 plot, where tests/test_noise_estimate.py checks every one of them.
noise v(vref) vdd dec 20 0.1 10 1
setplot noise1
let density = onoise_spectrum

* A model can give a fully-on MOS switch negative thermal noise. Such a
* density lowers the sum, and a large one turns it negative or, under a
* square root, nan: refuse the spectrum rather than integrate it.
if mean(density ne density) gt 0
  echo "error: the output noise density at VREF is nan at some frequency"
  quit 1
end
let lowest = vecmin(density)
if lowest le 0
  echo "error: the output noise density at VREF falls to $&lowest V^2/Hz, not a positive figure"
  quit 1
end

* Trapezoids over 20 points a decade read a 1/f density about 0.2 % high
let power = integ(density)
let rms = sqrt(power[length(power) - 1]) * 1e6
echo "noise_0p1_10hz_uv = $&rms"
.endc
.end
