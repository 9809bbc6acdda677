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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=en_n}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=vss}
T {input inverter, light load on the kit cell} -60 -750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -800 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -830 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 -800 0 0 {name=l6 lab=en}
C {lab_pin.sym} 340 -770 0 1 {name=l7 lab=en_n}
C {lab_pin.sym} 340 -800 0 1 {name=l8 lab=vdd}
T {input inverter, 2x for even edges} 260 -750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -800 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -830 0 1 {name=l9 lab=en_d}
C {lab_pin.sym} 620 -800 0 0 {name=l10 lab=en_n}
C {lab_pin.sym} 660 -770 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 -800 0 1 {name=l12 lab=vss}
T {drives the switch gates} 580 -750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -800 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -830 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 940 -800 0 0 {name=l14 lab=en_n}
C {lab_pin.sym} 980 -770 0 1 {name=l15 lab=en_d}
C {lab_pin.sym} 980 -800 0 1 {name=l16 lab=vdd}
T {drives the switch gates} 900 -750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -800 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -830 0 1 {name=l17 lab=kick}
C {lab_pin.sym} 1260 -800 0 0 {name=l18 lab=en_d}
C {lab_pin.sym} 1300 -770 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1300 -800 0 1 {name=l20 lab=vss}
T {pulls both kick caps down at enable} 1220 -750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 0 80 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 50 0 1 {name=l73 lab=pmirror_kick}
C {lab_pin.sym} 0 110 0 1 {name=l74 lab=kick}
T {kick pulls pmirror to its operating point} -60 130 0 0 0.18 0.18 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M22 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l88 lab=en_n}
C {lab_pin.sym} 20 550 0 1 {name=l89 lab=osc_sw}
C {lab_pin.sym} 20 520 0 1 {name=l90 lab=vdd}
T {cuts the branch with en low} -60 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M23 l=0.25u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l91 lab=osc_sw}
C {lab_pin.sym} 300 520 0 0 {name=l92 lab=pmirror}
C {lab_pin.sym} 340 550 0 1 {name=l93 lab=vb_osc}
C {lab_pin.sym} 340 520 0 1 {name=l94 lab=vdd}
T {2x master, 18u gives 100 uA at typical} 260 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M24 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l95 lab=vb_osc}
C {lab_pin.sym} 620 520 0 0 {name=l96 lab=vb_osc}
C {lab_pin.sym} 660 550 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 660 520 0 1 {name=l98 lab=vss}
T {reference of 2 units, 100 uA} 580 570 0 0 0.18 0.18 {}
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
T {generator bias driver} -40 1090 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=M30 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l119 lab=amp_d1}
C {lab_pin.sym} -20 1180 0 0 {name=l120 lab=vb_hg}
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
