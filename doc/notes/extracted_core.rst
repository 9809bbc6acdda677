Extracted core below the trim's reach
=====================================

Failure
-------
With the first drawn core in place of the schematic, the whole IP free-ran at
53.4, 51.9, 50.2 and 48.8 GHz at codes 0 to 3 at typical, against 65.1, 62.6,
59.6 and 57.2 GHz on the schematic, and none of the three inputs locked at the
codes that the lock bench picked (lock bench on the extracted netlist, run
outside signoff during design).

Cause
-----
With every wiring capacitor removed from the extracted netlist, code 1 ran at
62.74 GHz again, so the devices extract as simulated and the shift is wiring.
The tank nodes carried 28.5 and 23.5 fF of wiring, 7.9 fF of it between tp and
tn, which counts twice in differential mode, against the schematic's estimate of
8 fF a side. The differential pairs ran as adjacent tracks 0.8 um apart across
the core.

Fix
---
The tank and x-node wiring was redrawn: the HBTs sit over their own cascode
drains, tp and tn cross the axis on separate Metal5 bridges, and the trim
capacitors are strapped to the collector risers. The tank nodes now carry 12.95
and 12.46 fF, 0.81 fF between them, and the x nodes 41.2 and 40.4 fF (make
wiring). About 9.8 fF a tank node and 35 fF an x node are the device
generators' own metal. The redrawn core free-runs at 59.9, 58.0, 55.9 and
54.1 GHz at typical.

The tank coils fell from 90 to 77 pH, which brought typical back to 65.3,
63.0, 60.1 and 58.2 GHz at codes 0 to 3 on the extracted core. The lower coil
lowers the tank's parallel resistance, and slow then no longer started at code
0. That failure and its fix (a larger tail with a faster bias, a smaller buffer
tail and a larger trim MSB) are in the note on the oscillator that does not
start at slow on the extracted core. The leaves' wire-load estimates now carry
the drawn core's wiring, 13 fF on each tank node and 41 fF on each x node, so
that the schematic benches see the loads of the layout.

The whole-IP benches simulate Magic's netlist with the parallel fingers of each
device joined into one instance (layout/merge_fingers.py). Magic writes each
finger as a device of its own, 210 in this core, and ngspice took 251 s for the
free-running deck at typical on that netlist against 82 s on the joined one of
52 devices, with the same frequency and amplitude to five digits.
