* three fingers of one device, two of another width, one lone device
.subckt fingers d g s b
X0 d g s b sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X3 d g s b sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 d g s b sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X5 d b g b sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
C0 d s 1.5f
.ends fingers
