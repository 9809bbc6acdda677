* npn13G2 of the tank pair against sg13_lv_nmos at the same current: two-port y parameters

.param vbe=0.9 vgs=0.6 vds=0.9 wn=2u ngn=1

* npn13G2 as drawn in the tank pair (Nx 1, with the kit's self-heating). Its base and collector sit
* at vdd as through the tank coils, its emitter one vbe lower at the tail, its substrate at vss.
vsupply top 0 {vdd}
vbe top e {vbe}
vb1 top b dc 0 ac 0
vc2 top c dc 0 ac 0
xq c b e 0 npn13G2 Nx=1

* sg13_lv_nmos at L = 0.13 um, source and bulk at vss, fingers of at most 2 um. It takes the
* kit's rf variant (rfmode 1), because the default has no gate or bulk resistance and so no fmax.
vgs gbias 0 {vgs}
vg1 gbias g dc 0 ac 0
vds dbias 0 {vds}
vd2 dbias d dc 0 ac 0
xm d g 0 0 sg13_lv_nmos w={wn} l=0.13u ng={ngn} rfmode=1

.control
set filetype=ascii

* half the oscillator tail, one device of the pair in balance
set current = 0.575m

* npn bias for the collector current
dc vbe 0.6 1.1 0.2m
let icollector = i(vc2)
let vbase = v(top) - v(e)
meas dc vbe_npn_v find vbase when icollector=$current
alter vbe dc = $&vbe_npn_v
op
let ic_npn_ma = 1000*i(vc2)
let vce_npn_v = v(c) - v(e)
echo "ic_npn_ma = $&ic_npn_ma schematic"
echo "vce_npn_v = $&vce_npn_v schematic"
set vce_found = $&vce_npn_v

* npn y parameters, one port driven at a time. Each port source points into the device, so the
* port's ac voltage is -1 and each y is minus the source's current.
alter @vb1[acmag] = 1
ac dec 40 1g 4t
set first = $curplot
alter @vb1[acmag] = 0
alter @vc2[acmag] = 1
ac dec 40 1g 4t
alter @vc2[acmag] = 0
let y11 = -{$first}.vb1#branch
let y21 = -{$first}.vc2#branch
let y12 = -vb1#branch
let y22 = -vc2#branch
write npn.raw y11 y12 y21 y22

* nmos at the npn's current and collector-emitter voltage, for each width
alterparam vds = $vce_found
foreach width 2 3 4 6 8 12 16 24
  let fingers = ceil($width/2)
  alterparam wn = {$width}u
  alterparam ngn = $&fingers
  reset
  dc vgs 0.2 1.5 0.2m
  let idrain = i(vd2)
  meas dc vgs_nmos_w{$width}_v find v(gbias) when idrain=$current
  let vgs_found = vgs_nmos_w{$width}_v
  alter vgs dc = $&vgs_found
  op
  let id_ma = 1000*i(vd2)
  let vds_v = v(d)
  echo "id_nmos_w{$width}_ma = $&id_ma schematic"
  echo "vds_nmos_w{$width}_v = $&vds_v schematic"
  alter @vg1[acmag] = 1
  ac dec 40 1g 4t
  set first = $curplot
  alter @vg1[acmag] = 0
  alter @vd2[acmag] = 1
  ac dec 40 1g 4t
  alter @vd2[acmag] = 0
  let y11 = -{$first}.vg1#branch
  let y21 = -{$first}.vd2#branch
  let y12 = -vg1#branch
  let y22 = -vd2#branch
  write nmos_w{$width}.raw y11 y12 y21 y22
end
.endc
