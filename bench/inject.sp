* injection path: generator, cascode and notch into a tank held at vdd, and the oscillator's tail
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
vtrim trim_b 0 0
xinvtrim trim0 trim_b vdd 0 sg13g2_inv_1

xbias ibias en vb_hg vb_osc vb_buf vdd 0 tripler_bias
xhg inp inn cp cn gp gn xp xn vb_hg 0 tripler_hg
xleadcp cp cpl 0 lead l=9.4p r=0.14 c=1.4f
xleadgp gp gpl 0 lead l=9.4p r=0.14 c=1.4f
xleadcn cn cnl 0 lead l=9.4p r=0.14 c=1.4f
xleadgn gn gnl 0 lead l=9.4p r=0.14 c=1.4f
xlgp cpl gpl coil l=531p
xlgn cnl gnl coil l=531p
xdut xp xn tp tn vdd 0 tripler_cascode
xleadxp xp xpl 0 lead l=3.6p r=0.07 c=0.7f
xleadxn xn xnl 0 lead l=3.6p r=0.07 c=0.7f
xnotch xpl xnl yp yn 0 tripler_notch
xlp yp yn coil l=59p

* the tank nodes are held at vdd through probes, so the current is the short-circuit injection
vtankp vdd tp 0
vtankn vdd tn 0

* the oscillator with its collectors at vdd gives its tail current
xosc otp otn vb_osc 0 trim0 0 tripler_osc
vcolp vdd otp 0
vcoln vdd otn 0

* impedance at the x nodes: a differential and a common-mode test current
itestp 0 xp dc 0 ac 1
itestn 0 xn dc 0 ac 1 180

.control
save i(vtankp) i(vtankn) i(vcolp) i(vcoln) v(xp) v(xn)

* x-node impedance, with the input off
alterparam ain=0
reset
ac lin 3 20g 60g
let zdiff = (v(xp)-v(xn))/2
let zdiff_20g_ohm = mag(zdiff[0])
let zdiff_40g_ohm = mag(zdiff[1])
let zdiff_60g_ohm = mag(zdiff[2])
print zdiff_20g_ohm zdiff_40g_ohm zdiff_60g_ohm
alter @itestn[acphase] = 0
ac lin 3 20g 60g
let zcm = (v(xp)+v(xn))/2
let zcm_20g_ohm = mag(zcm[0])
let zcm_40g_ohm = mag(zcm[1])
let zcm_60g_ohm = mag(zcm[2])
print zcm_20g_ohm zcm_40g_ohm zcm_60g_ohm

* injection under drive, over the last 20 input periods
alterparam ain=0.316
reset
* a 0.2 ps limit stopped the run at 0.13 ns at slow_cold (notch resistor node) in a clean-clone run;
* 0.25 ps ran at every corner
tran 0.2p 3n 2n 0.25p
meas tran itail_p avg i(vcolp) from=2n to=3n
meas tran itail_n avg i(vcoln) from=2n to=3n
let iosc = (2/pi)*(itail_p+itail_n)
linearize i(vtankp) i(vtankn)
let phase = 2*pi*60e9*time
let idiff = (i(vtankp)-i(vtankn))/2
let ire = 2*mean(idiff*cos(phase))
let iim = 2*mean(idiff*sin(phase))
let iinj_ua = 1e6*sqrt(ire*ire+iim*iim)
let iosc_ua = 1e6*tran2.iosc
let k_ratio = iinj_ua/iosc_ua
print iinj_ua iosc_ua k_ratio
.endc
