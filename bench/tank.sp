* tank with every load: oscillator pair with its tail off, cascode, generator, buffer and coils
.include models/coil.spice
.include models/lead.spice
.param code1=0 code0=0

vdd vdd 0 {vdd}
rsp inp 0 25
rsn inn 0 25
ibias vdd ibias 100u
ven en_b 0 0
xinven en en_b vdd 0 sg13g2_inv_1
vtrim1 trim1_b 0 {vdd*(1-code1)}
xinvtrim1 trim1 trim1_b vdd 0 sg13g2_inv_1
vtrim0 trim0_b 0 {vdd*(1-code0)}
xinvtrim0 trim0 trim0_b vdd 0 sg13g2_inv_1

xbias ibias en vb_hg vb_osc vb_buf vdd 0 tripler_bias
xhg inp inn cp cn gp gn xp xn vb_hg 0 tripler_hg
xleadcp cp cpl 0 lead l=9.4p r=0.14 c=1.4f
xleadgp gp gpl 0 lead l=9.4p r=0.14 c=1.4f
xleadcn cn cnl 0 lead l=9.4p r=0.14 c=1.4f
xleadgn gn gnl 0 lead l=9.4p r=0.14 c=1.4f
xlgp cpl gpl coil l=531p
xlgn cnl gnl coil l=531p
xcascode xp xn tp tn vdd 0 tripler_cascode
xleadxp xp xpl 0 lead l=3.6p r=0.07 c=0.7f
xleadxn xn xnl 0 lead l=3.6p r=0.07 c=0.7f
xnotch xpl xnl yp yn 0 tripler_notch
xlp yp yn coil l=59p

* the oscillator's tail is held off, so the pair adds only its capacitance
xdut tp tn 0 trim1 trim0 0 tripler_osc
xleadt tp tpc tn tnc 0 leadpair l=9.4p r=0.14 c=1.4f k=0.21
xltp vdd tpc coil l=67.4p
xltn vdd tnc coil l=67.4p
xleadb tp tpb tn tnb 0 leadpair l=7.2p r=0.16 c=0.8f k=0.15
xbuf tpb tnb outp outn vb_buf 0 tripler_buf
xlbp vdd outp coil l=122p
xlbn vdd outn coil l=122p
xloadp outp 0 cap_cmim w=5.75u l=5.75u
xloadn outn 0 cap_cmim w=5.75u l=5.75u

itestp 0 tp dc 0 ac 1
itestn 0 tn dc 0 ac 1 180

.control
save v(tp) v(tn)
foreach code 0 3
  if $code = 0
    alterparam code1=0
    alterparam code0=0
  else
    alterparam code1=1
    alterparam code0=1
  end
  reset
  ac lin 401 40g 80g
  let zdiff = v(tp)-v(tn)
  let z = mag(zdiff)
  let slope = deriv(z)
  let phaseslope = deriv(cph(zdiff))
  meas ac zpeak max z
  meas ac fpeak when slope=0 cross=1
  meas ac dphase find phaseslope at=fpeak
  * loaded q from the phase slope, since the cascode and buffer add a second hump near 70 GHz
  let q = -fpeak*dphase/2
  let f_ghz = fpeak/1e9
  let rp_ohm = zpeak
  echo "q_code$code = $&q"
  echo "f_ghz_code$code = $&f_ghz"
  echo "rp_ohm_code$code = $&rp_ohm"
end
.endc
