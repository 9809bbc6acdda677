Floating notch nodes
====================

Failure
-------
The first whole-circuit run stopped in the operating point with "singular
matrix: check node xdut.yn", and ngspice fell back to a transient operating
point.

Cause
-----
The notch's inner nodes yp and yn are joined only by the coil Lp and reach the
rest of the circuit through the capacitors Cg, so they have no DC path.

Fix
---
Each inner node is held at vss through a 20 kohm rppd, which is far above the
notch's impedance at 20 and 60 GHz. tripler_notch gained a vss port.
