* tripler_buf driven at 60 GHz into its coil loads
.include models/coil.spice
.include models/lead.spice
.param lb=122p vtank=0.2

vdd vdd 0 {vdd}

* tank drive
* the 50 ohm legs lose about 5% into the bases, so the emf is raised to leave vtank on tp and tn
vdrivep drivep 0 dc {vdd} sin({vdd} {1.05*vtank} 60g) ac 1
vdriven driven 0 dc {vdd} sin({vdd} {-1.05*vtank} 60g) ac 1 180
xrdrivep drivep sensep 0 rppd w=5u l=0.7u
xrdriven driven sensen 0 rppd w=5u l=0.7u
vsensep sensep tp 0
vsensen sensen tn 0

* bias stand-in
ibias 0 vb_buf 100u
xmbias vb_buf vb_buf 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* bases behind their leads from the tank
xleadb tp tpb tn tnb 0 leadpair l=7.2p r=0.16 c=0.8f k=0.15
xdut tpb tnb outp outn vb_buf 0 tripler_buf

* loads
xlbp vdd outp coil l={lb}
xlbn vdd outn coil l={lb}
xcloadp outp 0 cap_cmim w=5.75u l=5.75u
xcloadn outn 0 cap_cmim w=5.75u l=5.75u

.control
* input capacitance at the operating point
ac lin 1 60g 60g
let cin_ff = 1e15*imag(i(vsensep)/v(tp))/(2*pi*60e9)
print cin_ff

* drive, last 12 periods
tran 0.1p 1200p 1000p
let vout = v(outp)-v(outn)
let vbcp = v(tpb)-v(outp)
let vbcn = v(tnb)-v(outn)
let vcep = v(outp)-v(xdut.tail)
let vcen = v(outn)-v(xdut.tail)
let vbc = (vbcp+vbcn+abs(vbcp-vbcn))/2
let vce = (vcep+vcen+abs(vcep-vcen))/2
meas tran vout_pp pp vout from=1000p to=1200p
meas tran vtank_pp pp v(tp) from=1000p to=1200p
meas tran vbc_max_v max vbc from=1000p to=1200p
meas tran vce_max_v max vce from=1000p to=1200p
meas tran idd avg i(vdd) from=1000p to=1200p
let vout_ppd_mv = 1000*vout_pp
let vtank_mv = 500*vtank_pp
let i_buf_ma = -1000*idd
print vout_ppd_mv vtank_mv i_buf_ma

* large-signal input admittance from the 60 GHz fundamentals
linearize v(tp) i(vsensep)
let phase = 2*pi*60e9*time
let vre = mean(v(tp)*cos(phase))
let vim = -mean(v(tp)*sin(phase))
let ire = mean(i(vsensep)*cos(phase))
let iim = -mean(i(vsensep)*sin(phase))
let cin_ls_ff = 1e15*(iim*vre-ire*vim)/(vre*vre+vim*vim)/(2*pi*60e9)
let gin_ls_us = 1e6*(ire*vre+iim*vim)/(vre*vre+vim*vim)
print cin_ls_ff gin_ls_us
.endc
.end
