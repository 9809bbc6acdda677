Oscillator that never started in a noiseless run
================================================

Failure
-------
At the slow corner the free-running runs showed no oscillation, even with a
larger tail, while the lock runs at typical started normally.

Cause
-----
The first benches kicked the tank once, 0.1 ns after enable. The bias takes 2 to
4 ns to settle at the slow corners, so the kick had died away long before the
oscillator had gain, and a simulation without noise has nothing else to grow
from.

Fix
---
Each source leg carries a seeded random voltage (ngspice trrandom) of about
0.2 mV rms, the thermal noise of its 25 ohm over roughly 50 GHz, for the whole
run. Its steps are offset from the enable edge, because a breakpoint that
coincides with the edge stopped one run with "timestep too small". The slow
corner at 125 C still does not start, which is a loop-gain problem and is
listed among the open rows.
