v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 1000 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 1020 0 0 {name=p2 lab=en_d}
C {ipin.sym} -400 1040 0 0 {name=p3 lab=en_n}
C {ipin.sym} -400 1060 0 0 {name=p4 lab=kick}
C {ipin.sym} -400 1080 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 1100 0 0 {name=p6 lab=hold_n}
C {ipin.sym} -400 1120 0 0 {name=p7 lab=sense}
C {opin.sym} -400 1140 0 0 {name=p8 lab=vb_hg}
C {iopin.sym} -400 1160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 1180 0 0 {name=p10 lab=vss}
T {generator bias driver} -40 1090 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=M30 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l119 lab=amp_d1}
C {lab_pin.sym} -20 1180 0 0 {name=l120 lab=sense}
C {lab_pin.sym} 20 1210 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 20 1180 0 1 {name=l122 lab=vss}
T {generator replica, 1/5 of the 120u pair device, 4u fingers} -60 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1180 0 0 {name=M31 l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1150 0 1 {name=l123 lab=amp_d2}
C {lab_pin.sym} 300 1180 0 0 {name=l124 lab=ibias}
C {lab_pin.sym} 340 1210 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 340 1180 0 1 {name=l126 lab=vss}
T {18 uA reference, sets about 90 uA a generator} 260 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1180 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1150 0 1 {name=l127 lab=amp_mirror}
C {lab_pin.sym} 620 1180 0 0 {name=l128 lab=en_d}
C {lab_pin.sym} 660 1210 0 1 {name=l129 lab=amp_d1}
C {lab_pin.sym} 660 1180 0 1 {name=l130 lab=vss}
T {drain switch, off with en low} 580 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1180 0 0 {name=M33 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1150 0 1 {name=l131 lab=amp_out}
C {lab_pin.sym} 940 1180 0 0 {name=l132 lab=en_d}
C {lab_pin.sym} 980 1210 0 1 {name=l133 lab=amp_d2}
C {lab_pin.sym} 980 1180 0 1 {name=l134 lab=vss}
T {drain switch, off with en low} 900 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1180 0 0 {name=M34 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1150 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1260 1180 0 0 {name=l136 lab=amp_mirror}
C {lab_pin.sym} 1300 1210 0 1 {name=l137 lab=amp_mirror}
C {lab_pin.sym} 1300 1180 0 1 {name=l138 lab=vdd}
T {mirror diode} 1220 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1180 0 0 {name=M35 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1150 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1580 1180 0 0 {name=l140 lab=amp_mirror}
C {lab_pin.sym} 1620 1210 0 1 {name=l141 lab=amp_out}
C {lab_pin.sym} 1620 1180 0 1 {name=l142 lab=vdd}
T {mirror output, 1:1} 1540 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l144 lab=en_d}
C {lab_pin.sym} 20 1430 0 1 {name=l145 lab=amp_out}
C {lab_pin.sym} 20 1400 0 1 {name=l146 lab=vdd}
T {holds the driver off with en low} -60 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 320 1400 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l147 lab=amp_kick}
C {lab_pin.sym} 320 1430 0 1 {name=l148 lab=kick}
T {kick turns the driver on at enable} 260 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1370 0 1 {name=l149 lab=amp_out}
C {lab_pin.sym} 620 1400 0 0 {name=l150 lab=hold}
C {lab_pin.sym} 660 1430 0 1 {name=l151 lab=amp_kick}
C {lab_pin.sym} 660 1400 0 1 {name=l152 lab=vss}
T {pass gate, opens after start-up} 580 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1400 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 1 {name=l153 lab=amp_kick}
C {lab_pin.sym} 940 1400 0 0 {name=l154 lab=hold_n}
C {lab_pin.sym} 980 1430 0 1 {name=l155 lab=amp_out}
C {lab_pin.sym} 980 1400 0 1 {name=l156 lab=vdd}
T {pass gate, opens after start-up} 900 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1400 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1260 1400 0 0 {name=l158 lab=hold}
C {lab_pin.sym} 1300 1430 0 1 {name=l159 lab=amp_kick}
C {lab_pin.sym} 1300 1400 0 1 {name=l160 lab=vdd}
T {parks the released kick cap} 1220 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1400 0 0 {name=C3 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 1 {name=l161 lab=miller}
C {lab_pin.sym} 1600 1430 0 1 {name=l162 lab=amp_out}
T {miller cap, about 50 degrees margin} 1540 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1620 0 0 {name=R1 w=0.5e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1590 0 1 {name=l163 lab=miller}
C {lab_pin.sym} 0 1650 0 1 {name=l164 lab=vb_hg}
T {zero for the miller cap, about 12 kohm} -60 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1620 0 0 {name=M40 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1590 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 300 1620 0 0 {name=l166 lab=amp_out}
C {lab_pin.sym} 340 1650 0 1 {name=l167 lab=vb_hg}
C {lab_pin.sym} 340 1620 0 1 {name=l168 lab=vdd}
T {3x mirror, same density, sources the gate charge} 260 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1620 0 0 {name=M41 l=0.5u w=5.4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1590 0 1 {name=l169 lab=sink_sw}
C {lab_pin.sym} 620 1620 0 0 {name=l170 lab=ibias}
C {lab_pin.sym} 660 1650 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 660 1620 0 1 {name=l172 lab=vss}
T {3x the reference, keeps amp_out at amp_mirror} 580 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1620 0 0 {name=M42 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1590 0 1 {name=l173 lab=vb_hg}
C {lab_pin.sym} 940 1620 0 0 {name=l174 lab=en_d}
C {lab_pin.sym} 980 1650 0 1 {name=l175 lab=sink_sw}
C {lab_pin.sym} 980 1620 0 1 {name=l176 lab=vss}
T {drain switch, off with en low} 900 1670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1620 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1590 0 1 {name=l177 lab=vb_hg}
C {lab_pin.sym} 1260 1620 0 0 {name=l178 lab=en_n}
C {lab_pin.sym} 1300 1650 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1300 1620 0 1 {name=l180 lab=vss}
T {pulls vb_hg to vss with en low} 1220 1670 0 0 0.18 0.18 {}
