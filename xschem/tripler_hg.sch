v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {class c pair: 120u, resonated at 20 ghz by the external gate coil} 40 -200 0 0 0.2 0.2 {}
T {1 pf: 8 ohm at 20 ghz in series with the gate coil} -380 -200 0 0 0.2 0.2 {}
T {500 ohm at the coil's low end, where the node sits near 25 ohm: there it does not damp the gate resonance} -380 120 0 0 0.2 0.2 {}
T {wire load of the drawn core, 41 ff (make wiring), most of it the finger metal of the generator and cascode} 360 -200 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=cp}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=cn}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=gp}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=gn}
C {iopin.sym} -600 -180 0 0 {name=p7 lab=xp}
C {iopin.sym} -600 -160 0 0 {name=p8 lab=xn}
C {iopin.sym} -600 -140 0 0 {name=p9 lab=vb_hg}
C {iopin.sym} -600 -120 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -100 0 0 {name=C1 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -300 -70 0 0 {name=l2 lab=cp}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=C2 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=l3 lab=inn}
C {lab_pin.sym} -200 -70 0 0 {name=l4 lab=cn}
C {sg13g2_pr/rppd.sym} -300 50 0 0 {name=R1 w=1e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 20 0 0 {name=l5 lab=cp}
C {lab_pin.sym} -300 80 0 0 {name=l6 lab=vb_hg}
C {sg13g2_pr/rppd.sym} -200 50 0 0 {name=R2 w=1e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 20 0 0 {name=l7 lab=cn}
C {lab_pin.sym} -200 80 0 0 {name=l8 lab=vb_hg}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=xp}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M4 l=0.13u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=xn}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 220 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -100 0 0 {name=C3 model=cparasitic C=41f spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l17 lab=xp}
C {lab_pin.sym} 400 -70 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -100 0 0 {name=C4 model=cparasitic C=41f spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l19 lab=xn}
C {lab_pin.sym} 500 -70 0 0 {name=l20 lab=vss}
