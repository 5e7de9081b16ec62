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
.nodeset v(xdut.pgate)={vdd-1.085} v(xdut.pcas)={vdd-1.506} v(xdut.pbias)={vdd-1.087} v(xdut.nbias)=0.914 v(xdut.sa)={vdd-0.458} v(xdut.sb)={vdd-0.458}
.nodeset v(xdut.sr)={vdd-0.458} v(xdut.si1)={vdd-0.458} v(xdut.si2)={vdd-0.458} v(xdut.st)={vdd-0.457} v(xdut.a)=0.667 v(xdut.b)=0.678
.nodeset v(xdut.tap)=0.667 v(xdut.qb)=0.610 v(xdut.x)=0.726 v(xdut.d1)=0.725 v(xdut.cz)=0.726 v(xdut.tail)=1.378
.nodeset v(xdut.r2top)=0.864 v(xdut.sense)=1.223 v(xdut.rs)=0.836 v(xdut.sh)=1.575 v(xdut.kick)=0.003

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
