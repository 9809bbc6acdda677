* tripler_hg behind 25 ohm legs, biased by tripler_bias, into the cascode
.include models/coil.spice
.include models/lead.spice
.param ain=0.316

vdd vdd 0 {vdd}
vsp sp 0 dc 0 sin(0 {ain} 20g)
vsn sn 0 dc 0 sin(0 {-ain} 20g)
rsp sp inp 25
rsn sn inn 25
ibias vdd ibias 100u
ven en_b 0 0
xinven en en_b vdd 0 sg13g2_inv_1

xbias ibias en vb_hg vb_osc vb_buf vdd 0 tripler_bias
xdut inp inn cp cn gp gn xgp xgn vb_hg 0 tripler_hg
xleadcp cp cpl 0 lead l=9.4p r=0.14 c=1.4f
xleadgp gp gpl 0 lead l=9.4p r=0.14 c=1.4f
xleadcn cn cnl 0 lead l=9.4p r=0.14 c=1.4f
xleadgn gn gnl 0 lead l=9.4p r=0.14 c=1.4f
xlgp cpl gpl coil l=531p
xlgn cnl gnl coil l=531p

* drain current probes, then the cascode and notch as the real load
vprobep xgp xp 0
vproben xgn xn 0
xcascode xp xn tp tn vdd 0 tripler_cascode
xleadxp xp xpl 0 lead l=3.6p r=0.07 c=0.7f
xleadxn xn xnl 0 lead l=3.6p r=0.07 c=0.7f
xnotch xpl xnl yp yn 0 tripler_notch
xlp yp yn coil l=59p
vtankp vdd tp 0
vtankn vdd tn 0

.control
save i(vprobep) i(vproben) v(gp)
* quiescent, no input
alterparam ain=0
reset
tran 0.2p 3n 0 0.2p
meas tran iq avg i(vprobep) from=2n to=3n
let iq_ua = -1e6*iq
print iq_ua

* under drive: dc and 60 GHz current of one drain over the last 20 periods
alterparam ain=0.316
reset
tran 0.2p 3n 2n 0.2p
meas tran idrive avg i(vprobep) from=2n to=3n
meas tran vg_pp pp v(gp) from=2n to=3n
let idrive_ma = -1e3*idrive
let vgate_pk_mv = 500*vg_pp
linearize i(vprobep) i(vproben)
let phase = 2*pi*60e9*time
let idiff = (i(vprobep)-i(vproben))/2
let ire = 2*mean(idiff*cos(phase))
let iim = 2*mean(idiff*sin(phase))
let i3_ua = 1e6*sqrt(ire*ire+iim*iim)
print i3_ua
setplot tran2
print idrive_ma vgate_pk_mv
.endc
