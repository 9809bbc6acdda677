* tripler locked at 20.0 GHz at the lock bench's trim code at typical, one mismatch sample a run
.include bench/tb_tripler.spice
.include bench/tb_pins.spice
* code 1, held to the lock bench's choice by the trim_typical row
.param fin=20g code1=0 code0=1

* the stop sits 0.15 ps past 7.2 ns, off the noise sources' time grid: a last step of
* a rounding residue (2.5e-25 s) stopped the HBT model at the end of some runs
.control
save v(outp) v(outn)
tran 0.2p 7.20015n 0 0.2p
write mismatch.raw v(outp) v(outn)
.endc
