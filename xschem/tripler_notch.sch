v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.6 pF a leg: with lp 66 pH the zero falls at 20 GHz} -380 -200 0 0 0.2 0.2 {}
T {14 fF: the x nodes' own 150 fF and this network resonate at 60 GHz} 40 -200 0 0 0.2 0.2 {}
T {lp is the coil between yp and yn at the level above} 40 120 0 0 0.2 0.2 {}
T {20 kohm gives the floating notch nodes a dc level and adds no loss at 60 GHz} -380 120 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=xp}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=xn}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=yp}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=yn}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -100 0 0 {name=C1 model=cap_cmim w=32.4e-6 l=32.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l1 lab=xp}
C {lab_pin.sym} -300 -70 0 0 {name=l2 lab=yp}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=C2 model=cap_cmim w=32.4e-6 l=32.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=l3 lab=xn}
C {lab_pin.sym} -200 -70 0 0 {name=l4 lab=yn}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=C3 model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l5 lab=yp}
C {lab_pin.sym} 100 -70 0 0 {name=l6 lab=yn}
C {sg13g2_pr/rppd.sym} -300 50 0 0 {name=R1 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 20 0 0 {name=l7 lab=yp}
C {lab_pin.sym} -300 80 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} -200 50 0 0 {name=R2 w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 20 0 0 {name=l9 lab=yn}
C {lab_pin.sym} -200 80 0 0 {name=l10 lab=vss}
