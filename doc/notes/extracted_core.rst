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

A first retune on the extracted core, tank coils of 77 pH in place of 90 pH,
brought typical back to 65.2, 62.6, 60.0 and 58.1 GHz, fast to 66.2, 63.7 and
61.6 GHz at codes 1 to 3, and slow_cold to 64.3 GHz at code 0 (lock bench's
free-running runs on the extracted netlist, outside signoff). Slow did not start
at code 0, and at typical the oscillator started about 0.5 ns later and its
amplitude sagged from 430 to 357 mVpp while the bias settled, so the start
figure moved from 1.7 to 3.5 ns. The lower tank inductance lowers the tank's
parallel resistance, and with it the start-up margin that slow had. With six
more tail fingers (24, about 1.3 mA) added to that netlist, slow's code 0 started
at 60.95 GHz, 4.58 ns after enable, which leaves almost nothing of the 5 ns for
locking. The binding rows therefore stay on the schematic in this version. The next step is the
start at slow on the extracted core, which needs the faster bias and more loop
gain or less tank loss, before the coils are retuned for good.
