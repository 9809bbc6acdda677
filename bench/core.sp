tripler_core quiescent currents with en high and no input

vdd vdd 0 {vdd}
ibias vdd ibias 100u
ven en 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 {vdd}

* the tank and gate coils are shorts at dc; the probes stand in for them
vtankp vdd tp 0
vtankn vdd tn 0
vgatep cp gp 0
vgaten cn gn 0
rinp inp 0 25
rinn inn 0 25
vsupply vdd vdd_core 0

xdut inp inn cp cn gp gn xp xn tp tn vb_buf ibias en trim1 trim0 vdd_core 0 tripler_core

.control
op
let i_tank_ma = 1e3*(i(vtankp) + i(vtankn))
let i_core_ma = 1e3*(i(vtankp) + i(vtankn) + i(vsupply))
let vb_osc_v = v(xdut.vb_osc)
print i_tank_ma i_core_ma vb_osc_v
.endc

.end
