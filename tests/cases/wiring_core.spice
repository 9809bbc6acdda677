* two-device core for the wiring lump
.subckt core tp tn tail vss
Xq1 tp tn tail vss npn13g2 nx=1
Xq2 tn tp tail vss npn13g2 nx=1
Xm1 tail bias vss vss sg13_lv_nmos w=5.7u l=0.5u m=20
Xc1 tp a0p cap_cmim l=2.6u w=2.6u
Cw0 tp vss 1e-15
.ends core
