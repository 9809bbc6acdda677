* riser-tripler: the whole IP, with the notch, the buffer and the seven coils

.include models/coil.spice

.subckt tripler inp inn outp outn ibias en trim1 trim0 vdd vss
xcore inp inn cp cn gp gn xp xn tp tn vb_buf ibias en trim1 trim0 vdd vss tripler_core
xnotch xp xn yp yn vss tripler_notch
xbuf tp tn outp outn vb_buf vss tripler_buf

* gate coils: resonate the generator gates at 20 GHz; the bias enters at their low end
xlgp cp gp coil l=550p
xlgn cn gn coil l=550p

* notch coil: zero at 20 GHz with the 1.6 pF legs
xlp yp yn coil l=66p

* tank coils: the drawn core's wiring included, slow at code 0 free-runs near 61 GHz,
* so its locked band covers the inputs
xltp vdd tp coil l=77p
xltn vdd tn coil l=77p

* buffer loads: 60 GHz with 50 fF a side
xlbp vdd outp coil l=122p
xlbn vdd outn coil l=122p
.ends tripler
