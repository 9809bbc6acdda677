* linear hybrid-pi stand-ins for npn13G2 and sg13_lv_nmos, with known ft and fmax
* npn: gm 0.71875 mS, so 0.575 mA at 0.8 V; cpi + cmu 0.572 fF (ft 200 GHz); rb 3 kohm (fmax 304.6 GHz)
* nmos: gm 0.82143 mS, so 0.575 mA at 0.7 V; cgs and cgd grow with w (ft 65.4 GHz and fmax 228 GHz at 2 um)

.subckt npn13G2 c b e bn Nx=1
rb b bi 3k
cpi bi e 0.54341f
cmu bi c 0.028601f
gm c e bi e 0.71875m
.ends

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 rfmode=0
rg g gi 100
cgs gi s {w*0.75e-9}
cgd gi d {w*0.25e-9}
gm d s gi s 0.82143m
.ends
