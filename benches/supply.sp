supply: core supply current with IZTC delivering into 1 V

* Mid codes: TRIM_MAG = 16, TRIM_RATIO = 4
Vdd vdd 0 {vdd}
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1

* Start the operating point near the running state, because from zero the
* solver needs its stepping and transient fallbacks and can stop there
.nodeset v(xdut.pgate)={vdd-1.085} v(xdut.pcas)={vdd-1.506} v(xdut.pbias)={vdd-1.087} v(xdut.nbias)=0.914 v(xdut.sa)={vdd-0.458} v(xdut.sb)={vdd-0.458}
.nodeset v(xdut.sr)={vdd-0.458} v(xdut.si1)={vdd-0.458} v(xdut.si2)={vdd-0.458} v(xdut.st)={vdd-0.457} v(xdut.a)=0.667 v(xdut.b)=0.678
.nodeset v(xdut.tap)=0.667 v(xdut.qb)=0.610 v(xdut.x)=0.726 v(xdut.d1)=0.725 v(xdut.cz)=0.726 v(xdut.tail)=1.378
.nodeset v(xdut.r2top)=0.864 v(xdut.sense)=1.223 v(xdut.rs)=0.836 v(xdut.sh)=1.575 v(xdut.kick)=0.003

.control
op
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
let iout = i(vload) * 1e6
echo "iztc_ua = $&iout"
.endc
.end
