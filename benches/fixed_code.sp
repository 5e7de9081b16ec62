fixed_code: VREF, box TC, line regulation and IZTC box TC at the mid codes

* Mid codes: TRIM_MAG = 16, TRIM_RATIO = 4. The bench sets its own supply and
* temperature: 3.3 V for the temperature sweep, 27 C for the supply sweep.
.param supply=3.3
Vdd vdd 0 {supply}
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1

* Tight tolerances as in the calibration session, because the default reltol
* leaves VREF up to about 200 uV from its converged value. Newton can need
* more than 100 iterations at these tolerances, so the limits are raised.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=1000 itl2=1000

* Start each analysis near the running state, as the calibration session does,
* so that no sweep begins in the zero-current state
.include schematics/bandgap_ref_nodeset.spice

.control
set temp = 27
op
let v27 = v(vref)
echo "vref_v = $&v27"
set v27 = $&v27

* Sweep outwards from 27 C, so no point starts from the zero-current state
dc temp 27 125 7
let hot_max = vecmax(v(vref))
let hot_min = vecmin(v(vref))
let hot_imax = vecmax(i(vload))
let hot_imin = vecmin(i(vload))
set hot = ( $&hot_max $&hot_min $&hot_imax $&hot_imin )
dc temp 27 -40 -6.7
let vmax = max($hot[1], vecmax(v(vref)))
let vmin = min($hot[2], vecmin(v(vref)))
let imax = max($hot[3], vecmax(i(vload)))
let imin = min($hot[4], vecmin(i(vload)))
if vmin lt 0.5 * $v27
  echo "error: VREF fell to $&vmin V in the temperature sweep, a dead core"
  quit 1
end
let tc = (vmax - vmin) / ((vmax + vmin) / 2) / 165 * 1e6
echo "tc_ppm = $&tc"

* IZTC flows out of the pin into the load source
let itc = (imax - imin) / ((imax + imin) / 2) / 165 * 1e6
echo "iztc_tc_ppm = $&itc"

* Line regulation at 27 C, outwards from 3.3 V. A figure passed through a
* string variable keeps six digits, so the extremes are kept in uV from V(27).
set temp = 27
dc vdd 3.3 3.6 0.05
let up_max = (vecmax(v(vref)) - $v27) * 1e6
let up_min = (vecmin(v(vref)) - $v27) * 1e6
set up = ( $&up_max $&up_min )
dc vdd 3.3 3.0 -0.05
let lmax = max($up[1], (vecmax(v(vref)) - $v27) * 1e6)
let lmin = min($up[2], (vecmin(v(vref)) - $v27) * 1e6)
let line = (lmax - lmin) / 0.6 / 1000
echo "line_mv_per_v = $&line"
.endc
.end
