v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common gate: 40u sets the x-node input conductance near 10 mS at 0.9 mA} 40 -200 0 0 0.2 0.2 {}
T {1.2 kohm to vdd: rg*cc 0.23 ns at typical, 0.19 at bcs and 0.28 at wcs} -380 120 0 0 0.2 0.2 {}
T {190 fF, about 5 cgs, so common mode sees almost no vgs} 360 120 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=xp}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=xn}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=tp}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=tn}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M5 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=tp}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=xp}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M6 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=tn}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=xn}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} -300 50 0 0 {name=R1 w=0.5e-6 l=2.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 20 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -300 80 0 0 {name=l10 lab=gp}
C {sg13g2_pr/rppd.sym} -200 50 0 0 {name=R2 w=0.5e-6 l=2.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 20 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -200 80 0 0 {name=l12 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 400 50 0 0 {name=C1 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 20 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 400 80 0 0 {name=l14 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 500 50 0 0 {name=C2 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 20 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 500 80 0 0 {name=l16 lab=xp}
