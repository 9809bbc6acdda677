* tripler locked at 20.0 GHz at the lock bench's trim code at typical, one mismatch sample a run
.include bench/tb_tripler.spice
.include bench/tb_pins.spice
* code 1, held to the lock bench's choice by the trim_typical row
.param fin=20g code1=0 code0=1

* the input is cut where the run used to stop, and the run goes on 0.55 ns past it so that
* bench/mismatch.py can show the oscillator running on its own. Both times sit 0.15 ps past
* a whole step of the noise sources' grid: a last step of a rounding residue (2.5e-25 s)
* stopped the HBT model at the end of some runs
.param t_cut=7.20015n
.control
save v(outp) v(outn) v(xdut.tp) v(xdut.tn)
tran 0.2p 7.75015n 0 0.2p
write mismatch.raw v(outp) v(outn) v(xdut.tp) v(xdut.tn)
.endc
