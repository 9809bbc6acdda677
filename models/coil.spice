.subckt coil a b l=100p
l1 a mid {l}
* ngspice parameter expressions have no pi, so 2*pi is written out
r1 mid b {6.283185307179586*60e9*l/9}
.ends coil
