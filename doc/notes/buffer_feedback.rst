Buffer load coupled into the tank
=================================

Failure
-------
The tank bench read a loaded Q of 3.0 at slow and 9.9 at fast at trim code 0,
and two peaks in the tank's impedance (57.5 and 70.8 GHz at slow_cold). The
free-running frequency moved by more than the trim could cover.

Cause
-----
The buffer's base-collector capacitance couples its tuned load back into the
tank. Below the load's own resonance the current fed back is a negative
conductance, above it a positive one, and the load's resonance moves with the
buffer's corner. With the buffer replaced by 10 fF the tank's Q stayed between
3.9 and 4.8 at every corner (scratch variants of the tank bench's deck).

Fix
---
Each base is tied to the opposite collector through the base-collector junction
of an unused npn13G2 of the same size (emitter tied to base), which carries the
same bias and the same corner as the capacitance it cancels. A 2 fF cap_cmim
did nearly as well at the four corners, but it cannot follow the HBT's corner,
and 4 fF over-neutralised the tank into oscillation at fast. With the dummies
the tank bench deck gave Q between 3.7 and 4.6 at the four corners and at the
process crossings (scratch runs). The tank bench's figures for each corner are
in the design review.
