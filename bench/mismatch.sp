* tripler locked at 20.0 GHz and the nominal trim code, one mismatch sample a run
.include tb_tripler.spice
.param fin=20g code1=0 code0=1

.control
save v(outp) v(outn)
tran 0.2p 7.2n 0 0.2p
write mismatch.raw v(outp) v(outn)
.endc
