release: core current at which the start-up pull-down lets go

* The running current comes from a plain operating point. A source on the gate
* line then opens the loop and sweeps the mirror from off towards full current.
* The release point is the VREF branch current, as a share of the running
* current, where the pull-down gate falls through half the supply.
Vdd vdd 0 {vdd}
Xdut vdd 0 vref vrefgnd iztc vdd 0 0 0 0 vdd 0 0 bandgap_ref
Vgnd vrefgnd 0 0
Vload iztc 0 1
Rhold xdut.pgate gate 1e12
Vgate gate 0 {vdd}

* Start the operating point near the running state
.param supply={vdd}
.include schematics/bandgap_ref_nodeset.spice

.control
op
let running = i(vgnd)
set running = $&running
let supply = v(vdd)
set supply = $&supply
let half = supply / 2
set half = $&half

alter rhold resistance = 1
dc vgate $supply 0 -2m
let share = i(vgnd) / $running * 100
meas dc release_pct find share when v(xdut.kick)=$half fall=1
.endc
.end
