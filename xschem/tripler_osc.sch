v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nx 1: smallest hbt, least capacitance on the tank} 40 -240 0 0 0.2 0.2 {}
T {5.7 units of the vb_osc reference, about 1.15 ma: the pair's 60 ghz conductance at slow makes up the tank loss only above about 1 ma} 40 120 0 0 0.2 0.2 {}
T {trim lsb: 10 ff steps the tank by about 2.9 ghz at typical, a third of the corner spread} -380 -240 0 0 0.2 0.2 {}
T {trim msb: 2.2 times the lsb area, so code 3 at fast reaches down to 58.5 ghz input; switch scaled with it} -380 120 0 0 0.2 0.2 {}
T {10 kohm holds each off switch drain at vss, so the swing never forward-biases it} -380 320 0 0 0.2 0.2 {}
T {wire load of the drawn core, 13 ff (make wiring)} 560 -240 0 0 0.2 0.2 {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=tp}
C {iopin.sym} -700 -280 0 0 {name=p2 lab=tn}
C {iopin.sym} -700 -260 0 0 {name=p3 lab=vb_osc}
C {iopin.sym} -700 -240 0 0 {name=p4 lab=trim1}
C {iopin.sym} -700 -220 0 0 {name=p5 lab=trim0}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=tp}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=tn}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=tn}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=tp}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M7 l=0.5u w=114u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 80 60 0 0 {name=l10 lab=vb_osc}
C {lab_pin.sym} 120 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -100 0 0 {name=C1 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -130 0 0 {name=l13 lab=tp}
C {lab_pin.sym} -400 -70 0 0 {name=l14 lab=a0p}
C {sg13g2_pr/cap_cmim.sym} -300 -100 0 0 {name=C2 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l15 lab=tn}
C {lab_pin.sym} -300 -70 0 0 {name=l16 lab=a0n}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l17 lab=a0p}
C {lab_pin.sym} -420 0 0 0 {name=l18 lab=trim0}
C {lab_pin.sym} -380 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -380 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l21 lab=a0n}
C {lab_pin.sym} -320 0 0 0 {name=l22 lab=trim0}
C {lab_pin.sym} -280 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 200 0 0 {name=C3 model=cap_cmim w=3.85e-6 l=3.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 170 0 0 {name=l25 lab=tp}
C {lab_pin.sym} -400 230 0 0 {name=l26 lab=a1p}
C {sg13g2_pr/cap_cmim.sym} -300 200 0 0 {name=C4 model=cap_cmim w=3.85e-6 l=3.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 170 0 0 {name=l27 lab=tn}
C {lab_pin.sym} -300 230 0 0 {name=l28 lab=a1n}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l29 lab=a1p}
C {lab_pin.sym} -420 300 0 0 {name=l30 lab=trim1}
C {lab_pin.sym} -380 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -380 300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M4 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l33 lab=a1n}
C {lab_pin.sym} -320 300 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} -280 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -280 300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} -600 -100 0 0 {name=R1 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -130 0 0 {name=l37 lab=a0p}
C {lab_pin.sym} -600 -70 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} -560 -100 0 0 {name=R2 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -560 -130 0 0 {name=l39 lab=a0n}
C {lab_pin.sym} -560 -70 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} -600 200 0 0 {name=R3 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 170 0 0 {name=l41 lab=a1p}
C {lab_pin.sym} -600 230 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} -560 200 0 0 {name=R4 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -560 170 0 0 {name=l43 lab=a1n}
C {lab_pin.sym} -560 230 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -100 0 0 {name=C5 model=cparasitic C=13f spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l45 lab=tp}
C {lab_pin.sym} 600 -70 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -100 0 0 {name=C6 model=cparasitic C=13f spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l47 lab=tn}
C {lab_pin.sym} 700 -70 0 0 {name=l48 lab=vss}
