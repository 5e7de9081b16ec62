startup: running point, supply ramps and the forced zero-current state

* on: supply already up at t = 0; zic: gate line and cascode gate forced to VDD at t = 0
.param supply={vdd} on=0 zic=0 tramp=1m
Vdd vdd 0 pwl(0 {on*supply} {tramp} {supply})
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1
Cload vref 0 10p
.ic v(xdut.pgate)={zic*supply} v(xdut.pcas)={zic*supply}

* Node sets of the running state. The ramps start from 0 V, where the state
* is known, with every node set at 0 V.
.include schematics/bandgap_ref_nodeset.spice

* Hold the truncation error seven times tighter than ngspice's default. With
* the trim trees, the default step control stops some ramps with "timestep
* too small" near 0.54 V of supply, where the trim inverters switch.
.option trtol=1

.control
foreach node $bandgap_ref_nodes
  alterparam bandgap_ref_$node = 0
end

* 1 ms ramp from 0 V
reset
tran 0.5u 1.1m 0 0.5u
set ramp = $curplot

* Running value from an operating point started where the slow ramp ends,
* because from the node sets alone Newton fails in some samples at -40 C.
* Each end value is passed in two parts, since $& keeps six digits.
foreach node $bandgap_ref_nodes
  let end = v(xdut.$node)[length(time) - 1] * 1e4
  let coarse = floor(end)
  let fine = (end - coarse) * 1e6
  alterparam bandgap_ref_$node = {$&coarse * 1e-4 + $&fine * 1e-10}
end
alterparam on = 1
reset
op
let vrun = v(vref)
echo "running_vref_v = $&vrun"
let kick = v(xdut.kick)
echo "kick_gate_v = $&kick"
if abs(vrun - 0.8) gt 0.08
  echo "error: running VREF $&vrun V is more than 10% from 0.800 V"
  quit 1
end

* Keep the running value as a variable, since vectors stay with their plot
set vrun = $&vrun

* Settling of the 1 ms ramp, read against the running value
setplot $ramp
let late = time * (abs(v(vref) - $vrun) gt 0.01 * $vrun)
let settle = vecmax(late) - 1m
if settle lt 0
  let settle = 0
end
if abs(v(vref)[length(time) - 1] - $vrun) gt 0.01 * $vrun
  let settle = 1.1m
end
let settle = settle * 1e6
echo "ramp_1ms_settle_us = $&settle"
let vend = v(vref)[length(time) - 1]
echo "ramp_1ms_vref_v = $&vend"
let kick = v(xdut.kick)[length(time) - 1]
echo "kick_gate_v = $&kick"

* 10 us ramp from 0 V
foreach node $bandgap_ref_nodes
  alterparam bandgap_ref_$node = 0
end
alterparam on = 0
alterparam tramp = 10u
reset
tran 0.05u 110u 0 0.25u
let late = time * (abs(v(vref) - $vrun) gt 0.01 * $vrun)
let settle = vecmax(late) - 10u
if settle lt 0
  let settle = 0
end
if abs(v(vref)[length(time) - 1] - $vrun) gt 0.01 * $vrun
  let settle = 110u
end
let settle = settle * 1e6
echo "ramp_10us_settle_us = $&settle"
let vend = v(vref)[length(time) - 1]
echo "ramp_10us_vref_v = $&vend"
let kick = v(xdut.kick)[length(time) - 1]
echo "kick_gate_v = $&kick"

* Forced zero-current state with the supply up
alterparam on = 1
alterparam zic = 1
reset
tran 0.05u 100u 0 0.25u
let gate0 = (v(vdd)[0] - v(xdut.pgate)[0]) * 1000
echo "zero_state_gate_start_mv = $&gate0"
let vref0 = v(vref)[0]
echo "zero_state_vref_start_v = $&vref0"
let settle = vecmax(time * (abs(v(vref) - $vrun) gt 0.01 * $vrun))
if abs(v(vref)[length(time) - 1] - $vrun) gt 0.01 * $vrun
  let settle = 100u
end
if abs(gate0) gt 10
  echo "error: the gate line started $&gate0 mV from VDD, so the zero state was not forced"
  let settle = 100u
end
if vref0 gt 0.1 * $vrun
  echo "error: VREF started at $&vref0 V, so the core was not in the zero state"
  let settle = 100u
end
let settle = settle * 1e6
echo "zero_state_settle_us = $&settle"
let vend = v(vref)[length(time) - 1]
echo "zero_state_vref_v = $&vend"
let kick = v(xdut.kick)[length(time) - 1]
echo "kick_gate_v = $&kick"
.endc
.end
