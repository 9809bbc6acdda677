tripler_bias loop gain of the generator bias driver, opened at its sense input
.include models/coil.spice
.include models/lead.spice

* the whole bias with en high gives the reference node at its operating point
vdd vdd 0 {vdd}
ibias vdd ibias 100u
ven en_b 0 0
xinven en en_b vdd 0 sg13g2_inv_1
xdut ibias en vb_hg vb_osc vb_buf vdd 0 tripler_bias
xrsp inp 0 0 rsil w=2e-6 l=6e-6 m=1 b=0
xrsn inn 0 0 rsil w=2e-6 l=6e-6 m=1 b=0
vxp xp 0 0.45
vxn xn 0 0.45
xhg inp inn cp cn gp gn xp xn vb_hg 0 tripler_hg
xleadcp cp cpl 0 lead l=9.4p r=0.14 c=1.4f
xleadgp gp gpl 0 lead l=9.4p r=0.14 c=1.4f
xleadcn cn cnl 0 lead l=9.4p r=0.14 c=1.4f
xleadgn gn gnl 0 lead l=9.4p r=0.14 c=1.4f
xlgp cpl gpl coil l=531p
xlgn cnl gnl coil l=531p

* a second driver at the same operating point (en_d high, en_n low, kick and hold released),
* its loop opened between its output and sense; the generator gates behind their resistors,
* input capacitors and gate coils load the output, with the inputs on their 25 ohm source legs
xloop ibias vdd 0 0 0 vdd sense vb_loop vdd 0 tripler_hgbias
rlegp inp_loop 0 25
rlegn inn_loop 0 25
vxp_loop xp_loop 0 0.45
vxn_loop xn_loop 0 0.45
xhg_loop inp_loop inn_loop cp_loop cn_loop gp_loop gn_loop xp_loop xn_loop vb_loop 0 tripler_hg
xleadcp_loop cp_loop cpl_loop 0 lead l=9.4p r=0.14 c=1.4f
xleadgp_loop gp_loop gpl_loop 0 lead l=9.4p r=0.14 c=1.4f
xleadcn_loop cn_loop cnl_loop 0 lead l=9.4p r=0.14 c=1.4f
xleadgn_loop gn_loop gnl_loop 0 lead l=9.4p r=0.14 c=1.4f
xlgp_loop cpl_loop gpl_loop coil l=531p
xlgn_loop cnl_loop gnl_loop coil l=531p

* series voltage and shunt current injection at the opening (Middlebrook, in Tian's form)
vinj sense vb_loop dc 0 ac 0
iinj 0 sense dc 0 ac 0

.control
* voltage injection
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 50 1e6 1e11
let tv = -v(vb_loop)/v(sense)

* current injection
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 1e6 1e11
let ti = i(vinj)/(1-i(vinj))

* loop gain from both runs
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* the first fall through 0 dB; without one, ugf is not found and no figure follows from it
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
meas ac loop_dc_db find loop_db at=1e6
let ugf_ghz = ugf/1e9
let pm_deg = 180 + phase_ugf
print ugf_ghz pm_deg
.endc

.end
