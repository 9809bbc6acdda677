v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 30 60 30 {}
L 4 -60 -110 -60 30 {}
L 4 60 -110 60 30 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=ibias dir=in}
L 4 -80 -100 -60 -100 {}
T {@@ibias} -55 -104 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=en_d dir=in}
L 4 -80 -80 -60 -80 {}
T {@@en_d} -55 -84 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=en_n dir=in}
L 4 -80 -60 -60 -60 {}
T {@@en_n} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=kick dir=in}
L 4 -80 -40 -60 -40 {}
T {@@kick} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=hold dir=in}
L 4 -80 -20 -60 -20 {}
T {@@hold} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=hold_n dir=in}
L 4 -80 0 -60 0 {}
T {@@hold_n} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=sense dir=in}
L 4 -80 20 -60 20 {}
T {@@sense} -55 16 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=vb_hg dir=out}
L 4 80 -100 60 -100 {}
T {@@vb_hg} 55 -104 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=vdd dir=inout}
L 4 80 -80 60 -80 {}
T {@@vdd} 55 -84 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vss dir=inout}
L 4 80 -60 60 -60 {}
T {@@vss} 55 -64 0 1 0.15 0.15 {}
T {@symname} -40 -130 0 0 0.2 0.2 {}
T {@name} -40 35 0 0 0.2 0.2 {}
