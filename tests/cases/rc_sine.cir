rc low-pass driven by a 20 ghz sine
* rc_sine.raw beside this deck is written by it with ngspice -b rc_sine.cir, run in this folder

vin in 0 sin(0 0.5 20g)
r1 in out 50
c1 out 0 100f

.control
set num_threads=1
tran 1p 200p
write rc_sine.raw v(in) v(out)
.endc

.end
