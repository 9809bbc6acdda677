v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1100 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 -1060 0 0 {name=p2 lab=en}
C {opin.sym} -400 -1020 0 0 {name=p3 lab=vb_hg}
C {opin.sym} -400 -980 0 0 {name=p4 lab=vb_osc}
C {opin.sym} -400 -940 0 0 {name=p5 lab=vb_buf}
C {iopin.sym} -400 -900 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -860 0 0 {name=p7 lab=vss}
T {enable buffers} -40 -890 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=en_n}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=vss}
T {input inverter, about 12 ff on the kit cell} -60 -750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -800 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -830 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 -800 0 0 {name=l6 lab=en}
C {lab_pin.sym} 340 -770 0 1 {name=l7 lab=en_n}
C {lab_pin.sym} 340 -800 0 1 {name=l8 lab=vdd}
T {input inverter, 2x for even edges} 260 -750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -800 0 0 {name=M3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -830 0 1 {name=l9 lab=en_d}
C {lab_pin.sym} 620 -800 0 0 {name=l10 lab=en_n}
C {lab_pin.sym} 660 -770 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 -800 0 1 {name=l12 lab=vss}
T {drives the switch gates and the kick stage, fan-out near 4} 580 -750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -800 0 0 {name=M4 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -830 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 940 -800 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 980 -770 0 1 {name=l15 lab=en_d}
C {lab_pin.sym} 980 -800 0 1 {name=l16 lab=vdd}
T {drives the switch gates and the kick stage, fan-out near 4} 900 -750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -800 0 0 {name=M5 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -830 0 1 {name=l17 lab=kick}
C {lab_pin.sym} 1260 -800 0 0 {name=l18 lab=en_d}
C {lab_pin.sym} 1300 -770 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1300 -800 0 1 {name=l20 lab=vss}
T {pulls both kick caps down at enable, about 0.2 pf} 1220 -750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=M6 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 -800 0 0 {name=l22 lab=en_d}
C {lab_pin.sym} 1620 -770 0 1 {name=l23 lab=kick}
C {lab_pin.sym} 1620 -800 0 1 {name=l24 lab=vdd}
T {restores the kick caps with en low} 1540 -750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -580 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -610 0 1 {name=l25 lab=hold_d}
C {lab_pin.sym} -20 -580 0 0 {name=l26 lab=en_n}
C {lab_pin.sym} 20 -550 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 -580 0 1 {name=l28 lab=vss}
T {long channel delays the cap release} -60 -530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -580 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -610 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 300 -580 0 0 {name=l30 lab=en_n}
C {lab_pin.sym} 340 -550 0 1 {name=l31 lab=hold_d}
C {lab_pin.sym} 340 -580 0 1 {name=l32 lab=vdd}
T {long channel delays the cap release} 260 -530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -580 0 0 {name=M9 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -610 0 1 {name=l33 lab=hold}
C {lab_pin.sym} 620 -580 0 0 {name=l34 lab=hold_d}
C {lab_pin.sym} 660 -550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 660 -580 0 1 {name=l36 lab=vss}
T {second stage, release about 1 ns after en} 580 -530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -580 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -610 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 940 -580 0 0 {name=l38 lab=hold_d}
C {lab_pin.sym} 980 -550 0 1 {name=l39 lab=hold}
C {lab_pin.sym} 980 -580 0 1 {name=l40 lab=vdd}
T {second stage, release about 1 ns after en} 900 -530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -580 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -610 0 1 {name=l41 lab=hold_n}
C {lab_pin.sym} 1260 -580 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 1300 -550 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1300 -580 0 1 {name=l44 lab=vss}
T {complement for the pass gates} 1220 -530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -580 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -610 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 -580 0 0 {name=l46 lab=hold}
C {lab_pin.sym} 1620 -550 0 1 {name=l47 lab=hold_n}
C {lab_pin.sym} 1620 -580 0 1 {name=l48 lab=vdd}
T {complement for the pass gates} 1540 -530 0 0 0.18 0.18 {}
T {reference input and master mirror} -40 -230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=M13 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l49 lab=ibias}
C {lab_pin.sym} -20 -140 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 20 -110 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 -140 0 1 {name=l52 lab=vss}
T {sinks ibias, 2 units of 50 uA, always on} -60 -90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -140 0 0 {name=M14 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 1 {name=l53 lab=mirror_sw}
C {lab_pin.sym} 300 -140 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 340 -110 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 340 -140 0 1 {name=l56 lab=vss}
T {one unit, 50 uA master} 260 -90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -140 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -170 0 1 {name=l57 lab=pmirror}
C {lab_pin.sym} 620 -140 0 0 {name=l58 lab=en_d}
C {lab_pin.sym} 660 -110 0 1 {name=l59 lab=mirror_sw}
C {lab_pin.sym} 660 -140 0 1 {name=l60 lab=vss}
T {drain switch, no source degeneration} 580 -90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -140 0 0 {name=M16 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -170 0 1 {name=l61 lab=pmirror}
C {lab_pin.sym} 940 -140 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 980 -110 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 980 -140 0 1 {name=l64 lab=vss}
T {keep-alive, about 2 uA with en low} 900 -90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -140 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1260 -140 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1300 -110 0 1 {name=l67 lab=diode_sw}
C {lab_pin.sym} 1300 -140 0 1 {name=l68 lab=vdd}
T {always on, copies the drop of the output switches} 1220 -90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -140 0 0 {name=M18 l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l69 lab=diode_sw}
C {lab_pin.sym} 1580 -140 0 0 {name=l70 lab=pmirror}
C {lab_pin.sym} 1620 -110 0 1 {name=l71 lab=pmirror}
C {lab_pin.sym} 1620 -140 0 1 {name=l72 lab=vdd}
T {master diode, 50 uA} 1540 -90 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 80 0 0 {name=C1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 50 0 1 {name=l73 lab=pmirror_kick}
C {lab_pin.sym} 0 110 0 1 {name=l74 lab=kick}
T {kick pulls pmirror near its operating point, 0.03 to 0.06 v past it} -60 130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 80 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 50 0 1 {name=l75 lab=pmirror}
C {lab_pin.sym} 300 80 0 0 {name=l76 lab=hold}
C {lab_pin.sym} 340 110 0 1 {name=l77 lab=pmirror_kick}
C {lab_pin.sym} 340 80 0 1 {name=l78 lab=vss}
T {pass gate, opens after start-up} 260 130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 80 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 50 0 1 {name=l79 lab=pmirror_kick}
C {lab_pin.sym} 620 80 0 0 {name=l80 lab=hold_n}
C {lab_pin.sym} 660 110 0 1 {name=l81 lab=pmirror}
C {lab_pin.sym} 660 80 0 1 {name=l82 lab=vdd}
T {pass gate, opens after start-up} 580 130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 80 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 50 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 940 80 0 0 {name=l84 lab=hold}
C {lab_pin.sym} 980 110 0 1 {name=l85 lab=pmirror_kick}
C {lab_pin.sym} 980 80 0 1 {name=l86 lab=vdd}
T {parks the released kick cap} 900 130 0 0 0.18 0.18 {}
T {tail references} -40 430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M22 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l88 lab=en_n}
C {lab_pin.sym} 20 550 0 1 {name=l89 lab=osc_sw}
C {lab_pin.sym} 20 520 0 1 {name=l90 lab=vdd}
T {cuts the branch with en low} -60 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M23 l=0.25u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l91 lab=osc_sw}
C {lab_pin.sym} 300 520 0 0 {name=l92 lab=pmirror}
C {lab_pin.sym} 340 550 0 1 {name=l93 lab=vb_osc}
C {lab_pin.sym} 340 520 0 1 {name=l94 lab=vdd}
T {4x master, 36u gives 200 ua at typical, twice the charging current of the tail gate} 260 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M24 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l95 lab=vb_osc}
C {lab_pin.sym} 620 520 0 0 {name=l96 lab=vb_osc}
C {lab_pin.sym} 660 550 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 660 520 0 1 {name=l98 lab=vss}
T {reference of 4 units, 200 ua} 580 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l99 lab=vb_osc}
C {lab_pin.sym} 940 520 0 0 {name=l100 lab=en_n}
C {lab_pin.sym} 980 550 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 980 520 0 1 {name=l102 lab=vss}
T {pulls vb_osc to vss with en low} 900 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=M26 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l104 lab=en_n}
C {lab_pin.sym} 1300 550 0 1 {name=l105 lab=buf_sw}
C {lab_pin.sym} 1300 520 0 1 {name=l106 lab=vdd}
T {cuts the branch with en low} 1220 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M27 l=0.25u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l107 lab=buf_sw}
C {lab_pin.sym} 1580 520 0 0 {name=l108 lab=pmirror}
C {lab_pin.sym} 1620 550 0 1 {name=l109 lab=vb_buf}
C {lab_pin.sym} 1620 520 0 1 {name=l110 lab=vdd}
T {2x master, 18u gives 100 uA at typical} 1540 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=M28 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l111 lab=vb_buf}
C {lab_pin.sym} -20 740 0 0 {name=l112 lab=vb_buf}
C {lab_pin.sym} 20 770 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 20 740 0 1 {name=l114 lab=vss}
T {reference of 2 units, 100 uA} -60 790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 740 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 710 0 1 {name=l115 lab=vb_buf}
C {lab_pin.sym} 300 740 0 0 {name=l116 lab=en_n}
C {lab_pin.sym} 340 770 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 340 740 0 1 {name=l118 lab=vss}
T {pulls vb_buf to vss with en low} 260 790 0 0 0.18 0.18 {}
T {generator bias driver, a cell of its own for the loop bench} -40 1090 0 0 0.4 0.4 {}
C {tripler_hgbias.sym} 100 1300 0 0 {name=x1}
C {lab_pin.sym} 20 1200 0 0 {name=lx1 lab=ibias}
C {lab_pin.sym} 20 1220 0 0 {name=lx2 lab=en_d}
C {lab_pin.sym} 20 1240 0 0 {name=lx3 lab=en_n}
C {lab_pin.sym} 20 1260 0 0 {name=lx4 lab=kick}
C {lab_pin.sym} 20 1280 0 0 {name=lx5 lab=hold}
C {lab_pin.sym} 20 1300 0 0 {name=lx6 lab=hold_n}
C {lab_pin.sym} 20 1320 0 0 {name=lx7 lab=vb_hg}
C {lab_pin.sym} 180 1200 0 1 {name=lx8 lab=vb_hg}
C {lab_pin.sym} 180 1220 0 1 {name=lx9 lab=vdd}
C {lab_pin.sym} 180 1240 0 1 {name=lx10 lab=vss}
