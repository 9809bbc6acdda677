v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nx=1, the smallest hbt, so the tank sees the least capacitance} 40 -20 0 0 0.2 0.2 {}
T {nx=1, matched to q7} 640 -20 0 0 0.2 0.2 {}
T {14 unit fingers of the vb_buf mirror, about 0.7 ma: above 300 mvpp out at slow, base-collector forward under 0.5 v at fast} 340 150 0 0 0.2 0.2 {}
T {3f wire estimate} -190 -240 0 0 0.2 0.2 {}
T {3f wire estimate} -30 -240 0 0 0.2 0.2 {}
T {3f wire estimate} 130 -240 0 0 0.2 0.2 {}
T {3f wire estimate} 290 -240 0 0 0.2 0.2 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=tp}
C {ipin.sym} -500 -180 0 0 {name=p2 lab=tn}
C {opin.sym} -480 -160 0 0 {name=p3 lab=outp}
C {opin.sym} -480 -140 0 0 {name=p4 lab=outn}
C {ipin.sym} -500 -120 0 0 {name=p5 lab=vb_buf}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=tp}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=p11 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=p12 lab=tn}
C {lab_pin.sym} 620 30 0 1 {name=p13 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M9 l=0.5u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=p15 lab=tail}
C {lab_pin.sym} 280 160 0 0 {name=p16 lab=vb_buf}
C {lab_pin.sym} 320 190 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=p18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 -220 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -200 -250 0 0 {name=p19 lab=outp}
C {lab_pin.sym} -200 -190 0 0 {name=p20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -40 -220 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -40 -250 0 0 {name=p21 lab=outn}
C {lab_pin.sym} -40 -190 0 0 {name=p22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 -220 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 120 -250 0 0 {name=p23 lab=tp}
C {lab_pin.sym} 120 -190 0 0 {name=p24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 -220 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 280 -250 0 0 {name=p25 lab=tn}
C {lab_pin.sym} 280 -190 0 0 {name=p26 lab=vss}
T {neutralising dummies: the base-collector junction of an unused nx=1 hbt, same bias and corner as cbc of q7 and q8, cancels the feedback of the tuned load into the tank} 840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=p27 lab=outn}
C {lab_pin.sym} 880 0 0 0 {name=p28 lab=tp}
C {lab_pin.sym} 920 30 0 1 {name=p29 lab=tp}
C {lab_pin.sym} 920 0 0 1 {name=p30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=p31 lab=outp}
C {lab_pin.sym} 1180 0 0 0 {name=p32 lab=tn}
C {lab_pin.sym} 1220 30 0 1 {name=p33 lab=tn}
C {lab_pin.sym} 1220 0 0 1 {name=p34 lab=vss}
