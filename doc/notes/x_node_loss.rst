Injection lost at the generator drains
======================================

Failure
-------
With the notch of the plan (Cg 280 fF, Lp 400 pH, Cp 17 fF) only 17% of the
generator's 60 GHz drain current reached the tank in a small-signal run, and in
a transient run 45 uA reached it against about 0.4 mA of oscillator current
(K about 0.1). That flat deck locked at 20.0 GHz input but not at 19.5 or
20.5 GHz. Both decks were scratch runs of the first design pass and were not
kept as benches.

Cause
-----
Each x node carries about 150 fF (generator drain, cascode source and gate
coupling, wire). The plan's notch has its own pole near 60 GHz, so it is
almost an open circuit there, and the node capacitance shunts most of the third
harmonic to ground before the cascode, whose input conductance is only about
10 mS.

A notch that also resonates the x nodes must be inductive at 60 GHz by
1/(w C) of the node capacitance. With the zero at 20 GHz, Foster's theorem then
asks for Cg of at least 16 times the differential node capacitance, or
about 1.3 pF a leg. With the plan's Cg, the solution needs a negative Cp.

Fix
---
Cg is 1.6 pF a leg, Lp 66 pH and Cp 14 fF. The zero stays at 20 GHz and the x
nodes, notch and node capacitance together are parallel-resonant near 60 GHz.
In the same kind of small-signal scratch deck, at the operating point under
drive, the share that reaches the tank rose to 0.57. The inject bench prints the
differential impedance at the x nodes (notch_zero and x_resonance rows).
