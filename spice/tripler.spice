* riser-tripler: the whole IP, with the notch, the buffer, the seven coils and their leads

.include models/coil.spice
.include models/lead.spice

.subckt tripler inp inn outp outn ibias en trim1 trim0 vdd vss
xcore inp inn cp cn gp gn xp xn tp tn vb_buf ibias en trim1 trim0 vdd vss tripler_core
xnotch xpl xnl yp yn vss tripler_notch
xbuf tpb tnb outp outn vb_buf vss tripler_buf

* leads from the core's edge ports, TopMetal2 3 um thick, each a straight strip 11.5 um over the
* substrate: partial inductance 0.2*l*(ln(2l/(w+t)) + 0.5) nH/mm, resistance 0.011 ohm/sq with
* 2.3 times for the 0.37 um skin depth at 60 GHz, capacitance of a wire over ground
* tank coils abut the top edge: 20 um by 4 um
xleadtp tp tpc vss lead l=9.4p r=0.13 c=1.8f
xleadtn tn tnc vss lead l=9.4p r=0.13 c=1.8f
* buffer beside the coils: 15 um by 2 um to its bases
xleadbp tp tpb vss lead l=7.2p r=0.19 c=1.2f
xleadbn tn tnb vss lead l=7.2p r=0.19 c=1.2f
* notch legs at the x ports: 10 um by 4 um
xleadxp xp xpl vss lead l=3.6p r=0.06 c=0.9f
xleadxn xn xnl vss lead l=3.6p r=0.06 c=0.9f
* gate coils at the side edges, both ends: 20 um by 4 um each
xleadcp cp cpl vss lead l=9.4p r=0.13 c=1.8f
xleadgp gp gpl vss lead l=9.4p r=0.13 c=1.8f
xleadcn cn cnl vss lead l=9.4p r=0.13 c=1.8f
xleadgn gn gnl vss lead l=9.4p r=0.13 c=1.8f

* gate coils: resonate the generator gates at 20 GHz with their two leads; the bias enters at their low end
xlgp cpl gpl coil l=531p
xlgn cnl gnl coil l=531p

* notch coil: zero at 20 GHz with the 1.6 pF legs and the two x leads in series
xlp yp yn coil l=59p

* tank coils: 77 pH with their leads, the drawn core's wiring included
xltp vdd tpc coil l=65.5p
xltn vdd tnc coil l=65.5p

* buffer loads: 60 GHz with 50 fF a side
xlbp vdd outp coil l=122p
xlbn vdd outn coil l=122p
.ends tripler
