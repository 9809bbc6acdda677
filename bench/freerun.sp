* tripler free-running at the nominal trim code, from enable
.include bench/tb_tripler.spice
.include bench/tb_pins.spice
.param ain=0 code1=0 code0=1

.save v(xdut.tp) v(xdut.tn) i(vdd)

* the measures sit in the control block, which also writes the tank's waveforms for the start-up plot
.control
* 0.15 ps past 6.2 ns, off the noise sources' time grid (see the lock bench)
tran 0.2p 6.20015n 0 0.2p
write freerun.raw v(xdut.tp) v(xdut.tn)

let tank = v(xdut.tp) - v(xdut.tn)
meas tran amp_late pp tank from=5.2n to=6.2n
meas tran amp_early pp tank from=4.2n to=5.2n
meas tran t_first when tank=0 rise=1 from=5.2n
meas tran t_last when tank=0 rise=41 from=5.2n
meas tran idd avg i(vdd) from=5.2n to=6.2n

let f0_ghz = 40/(t_last-t_first)/1e9
let tank_amp_mv = 500*amp_late
let amp_change_pct = 100*abs(amp_late-amp_early)/amp_late
let i_idle_ma = -1000*idd
echo "f0_ghz = $&f0_ghz"
echo "tank_amp_mv = $&tank_amp_mv"
echo "amp_change_pct = $&amp_change_pct"
echo "i_idle_ma = $&i_idle_ma"
.endc
