* riser-tripler: the whole IP, with the notch, the buffer and the five coils

.include ../models/coil.spice
.include tripler_core.spice

.subckt tripler inp inn outp outn ibias en trim1 trim0 vdd vss
xcore inp inn xp xn tp tn vb_buf ibias en trim1 trim0 vdd vss tripler_core
xnotch xp xn yp yn vss tripler_notch
xbuf tp tn outp outn vb_buf vss tripler_buf

* notch coil: zero at 20 GHz with the 1.6 pF legs
xlp yp yn coil l=66p

* tank coils: 60 GHz at trim code 1 with the loads at typical
xltp vdd tp coil l=100p
xltn vdd tn coil l=100p

* buffer loads: 60 GHz with 50 fF a side
xlbp vdd outp coil l=122p
xlbn vdd outn coil l=122p
.ends tripler
