trim: steps of the magnitude and ratio trims, for their DNL

* The code bits follow the supply. Each bit k of a code c is
* floor((c + 0.25) / 2^k) - 2 floor((c + 0.25) / 2^(k+1)).
.param rcode=4
.param r2={floor((rcode+0.25)/4)-2*floor((rcode+0.25)/8)}
.param r1={floor((rcode+0.25)/2)-2*floor((rcode+0.25)/4)}
.param r0={floor(rcode+0.25)-2*floor((rcode+0.25)/2)}
Vdd vdd 0 {vdd}
Vmcode mcode 0 16
Bm4 tm4 0 V = v(vdd) * (floor((v(mcode)+0.25)/16) - 2*floor((v(mcode)+0.25)/32))
Bm3 tm3 0 V = v(vdd) * (floor((v(mcode)+0.25)/8) - 2*floor((v(mcode)+0.25)/16))
Bm2 tm2 0 V = v(vdd) * (floor((v(mcode)+0.25)/4) - 2*floor((v(mcode)+0.25)/8))
Bm1 tm1 0 V = v(vdd) * (floor((v(mcode)+0.25)/2) - 2*floor((v(mcode)+0.25)/4))
Bm0 tm0 0 V = v(vdd) * (floor(v(mcode)+0.25) - 2*floor((v(mcode)+0.25)/2))
Er2 tr2 0 vdd 0 {r2}
Er1 tr1 0 vdd 0 {r1}
Er0 tr0 0 vdd 0 {r0}
Xdut vdd 0 vref vrefgnd iztc tm4 tm3 tm2 tm1 tm0 tr2 tr1 tr0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1

* Tight tolerances and a start near the running state, as in fixed_code
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=1000 itl2=1000
.param supply={vdd}
.include schematics/bandgap_ref_nodeset.spice

.control
* VREF at every magnitude code through the tap tree, in one sweep of the code
dc vmcode 0 31 1
let taps = v(vref)
echo "reading magnitude $&taps"

* V(85 C) - V(27 C) at every ratio code, one temperature sweep each
foreach code 0 1 2 3 4 5 6 7
  alterparam rcode = $code
  reset
  dc temp 27 85 58
  let drift = v(vref)[1] - v(vref)[0]
  echo "reading ratio $code $&drift"
end
.endc
.end
