.subckt lead a b vss l=10p r=0.1 c=1f
* pi section: the strip's capacitance to the substrate split between its ends
l1 a mid {l}
r1 mid b {r}
c1 a vss {c/2}
c2 b vss {c/2}
.ends lead
