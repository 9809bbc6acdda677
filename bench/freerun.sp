* tripler free-running at the nominal trim code, from enable
.include bench/tb_tripler.spice
.include bench/tb_pins.spice
.param ain=0 code1=0 code0=1

.save v(xdut.tp) v(xdut.tn) i(vdd)
* 0.15 ps past 6.2 ns, off the noise sources' time grid (see the lock bench)
.tran 0.2p 6.20015n 0 0.2p

.meas tran amp_late pp par('v(xdut.tp)-v(xdut.tn)') from=5.2n to=6.2n
.meas tran amp_early pp par('v(xdut.tp)-v(xdut.tn)') from=4.2n to=5.2n
.meas tran t_first when par('v(xdut.tp)-v(xdut.tn)')=0 rise=1 from=5.2n
.meas tran t_last when par('v(xdut.tp)-v(xdut.tn)')=0 rise=41 from=5.2n
.meas tran idd avg i(vdd) from=5.2n to=6.2n
.meas tran f0_ghz param='40/(t_last-t_first)/1e9'
.meas tran tank_amp_mv param='500*amp_late'
.meas tran amp_change_pct param='100*abs(amp_late-amp_early)/amp_late'
.meas tran i_idle_ma param='-1000*idd'
