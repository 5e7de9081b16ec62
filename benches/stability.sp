stability: return ratio of the core loop at the mirror gate line

* The loop is cut at the op-amp inputs: Zdead is the impedance at pgate with
* both inputs held at AC ground, Zloop the same with the loop closed, and
* T = Zdead / Zloop - 1 (Blackman). The holding capacitors are switched in
* with alter, so both runs share one operating point.
Vdd vdd 0 {vdd}
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1
Iprobe 0 xdut.pgate dc 0 ac 1
Chold_a xdut.a 0 1e-18
Chold_tap xdut.tap 0 1e-18

* Start the operating point near the running state, because from zero the
* solver needs its stepping and transient fallbacks and can stop there
.param supply={vdd}
.include schematics/bandgap_ref_nodeset.spice

.control
ac dec 40 1 1e9
let zloop = v(xdut.pgate)
alter chold_a capacitance = 1
alter chold_tap capacitance = 1
ac dec 40 1 1e9
let zdead = v(xdut.pgate)
let loop = zdead / ac1.zloop - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain = mag(loop[0])
if dc_gain lt 10
  echo "error: the return ratio at 1 Hz is $&dc_gain, so no loop closes through the op-amp inputs"
  quit 1
end
let dc_gain = db(dc_gain)
echo "loop_gain_db = $&dc_gain"
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let margin = 180 + unity_deg
let unity_khz = unity_hz / 1e3
echo "unity_khz = $&unity_khz"
echo "phase_margin_deg = $&margin"
.endc
.end
