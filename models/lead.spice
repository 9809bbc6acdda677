.subckt lead a b vss l=10p r=0.1 c=1f
* pi section: the strip's capacitance to the substrate split between its ends
l1 a mid {l}
r1 mid b {r}
c1 a vss {c/2}
c2 b vss {c/2}
.ends lead

* two parallel leads that carry opposite currents, coupled by k
.subckt leadpair ap bp an bn vss l=10p r=0.1 c=1f k=0.2
lp ap midp {l}
rp midp bp {r}
ln an midn {l}
rn midn bn {r}
kpair lp ln {k}
cap ap vss {c/2}
cbp bp vss {c/2}
can an vss {c/2}
cbn bn vss {c/2}
.ends leadpair
