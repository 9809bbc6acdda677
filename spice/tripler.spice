* riser-tripler: the whole IP, with the notch, the buffer, the seven coils and their leads

.include models/coil.spice
.include models/lead.spice

.subckt tripler inp inn outp outn ibias en trim1 trim0 vdd vss
xcore inp inn cp cn gp gn xp xn tp tn vb_buf ibias en trim1 trim0 vdd vss tripler_core
xnotch xpl xnl yp yn vss tripler_notch
xbuf tpb tnb outp outn vb_buf vss tripler_buf

* leads from the core's edge ports, TopMetal2 3 um thick, each a straight strip 11.5 um over the
* substrate: partial inductance 0.2*l*(ln(2l/(w+t)) + 0.5) nH/mm, resistance 0.011 ohm/sq times
* 2.6 (4 um wide) or 1.9 (2 um) for the 0.37 um skin depth at 60 GHz, capacitance of a wire over
* ground; tp and tn leave the core 19.2 um apart, so each pair is coupled by Grover's mutual
* tank coils abut the top edge: 20 um by 4 um, mutual 1.9 pH
xleadt tp tpc tn tnc vss leadpair l=9.4p r=0.14 c=1.4f k=0.21
* buffer beside the coils: 15 um by 2 um to its bases, mutual 1.1 pH
xleadb tp tpb tn tnb vss leadpair l=7.2p r=0.16 c=0.8f k=0.15
* notch legs at the x ports: 10 um by 4 um
xleadxp xp xpl vss lead l=3.6p r=0.07 c=0.7f
xleadxn xn xnl vss lead l=3.6p r=0.07 c=0.7f
* gate coils at the side edges, both ends: 20 um by 4 um each
xleadcp cp cpl vss lead l=9.4p r=0.14 c=1.4f
xleadgp gp gpl vss lead l=9.4p r=0.14 c=1.4f
xleadcn cn cnl vss lead l=9.4p r=0.14 c=1.4f
xleadgn gn gnl vss lead l=9.4p r=0.14 c=1.4f

* gate coils: resonate the generator gates at 20 GHz with their two leads; the bias enters at their low end
xlgp cpl gpl coil l=531p
xlgn cnl gnl coil l=531p

* notch coil: zero at 20 GHz with the 1.6 pF legs and the two x leads in series
xlp yp yn coil l=59p

* tank coils: 74.9 pH with their coupled leads (9.4 less 1.9 pH), the drawn core's wiring included
xltp vdd tpc coil l=67.4p
xltn vdd tnc coil l=67.4p

* buffer loads: 60 GHz with 50 fF a side
xlbp vdd outp coil l=122p
xlbn vdd outn coil l=122p
.ends tripler
