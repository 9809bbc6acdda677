tripler_bias start-up and quiescent bench
.include models/coil.spice
.include models/lead.spice

* supplies and reference current
vdd vdd 0 {vdd}
vmeas vdd vdd_bias 0
ibias vdd ibias 100u

* enable through a kit inverter
vpulse en_in 0 pulse({vdd} 0 0.2n 20p 20p 100n 200n)
xdrv en en_in vdd 0 sg13g2_inv_1

xdut ibias en vb_hg vb_osc vb_buf vdd_bias 0 tripler_bias

* the generator with its gate networks, behind 25 ohm legs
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

* oscillator and buffer tails
vtosc tosc 0 0.2
xtosc tosc vb_osc 0 0 sg13_lv_nmos w=114u l=0.5u ng=20
vtbuf tbuf 0 0.3
xtbuf tbuf vb_buf 0 0 sg13_lv_nmos w=70u l=0.5u ng=14

.tran 2p 16n 0 2p

.control
run
meas tran t_en when v(en)={vdd/2} rise=1
meas tran i_off avg i(vmeas) from=0.05n to=0.15n
meas tran i_on avg i(vmeas) from=15n to=16n
meas tran i_hg avg i(vxp) from=15n to=16n
meas tran i_osc avg i(vtosc) from=15n to=16n
meas tran i_buf avg i(vtbuf) from=15n to=16n

* start-up: each branch that could rest without current reaches half its final current
meas tran t_hg_half when i(vxp)={0.5*i_hg} fall=1
meas tran t_osc_half when i(vtosc)={0.5*i_osc} fall=1
meas tran t_buf_half when i(vtbuf)={0.5*i_buf} fall=1

* last exit from the 2% band around each final value
let t_last = 0
foreach node vb_hg vb_osc vb_buf gp gn
  let final = v($node)[length(time)-1]
  let outside = time * (abs(v($node)/final - 1) gt 0.02)
  if vecmax(outside) gt t_last
    let t_last = vecmax(outside)
  end
end

let iq_hg_ua = -1e6*i_hg
let i_osc_ua = -1e6*i_osc
let i_buf_ua = -1e6*i_buf
let t_settle_ns = 1e9*(t_last - t_en)
let i_off_ua = 1e6*i_off
let i_bias_ua = 1e6*i_on
let start_hg_ns = 1e9*(t_hg_half - t_en)
let start_osc_ns = 1e9*(t_osc_half - t_en)
let start_buf_ns = 1e9*(t_buf_half - t_en)
print iq_hg_ua i_osc_ua i_buf_ua t_settle_ns i_off_ua i_bias_ua start_hg_ns start_osc_ns start_buf_ns
.endc

.end
