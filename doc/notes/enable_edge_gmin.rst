Stop at the enable edge at fast
===============================

Failure
-------
Once the gate coils were in, the freerun deck at fast stopped at 0.2 ns, the
enable edge, with "timestep too small" on the supply's branch, while the lock
bench's free-running runs of the same circuit and corner ran through.

Cause
-----
The enable edge switches the bias, the tails and the generator's gate network
at once, and the solver's step collapsed there. Which deck stops depends on the
matrix order, so it is a numerical margin rather than a circuit fault.

Fix
---
gmin is raised from 1e-12 to 1e-11 S in the project's simulator options, which
adds at most 10 pA at 1 V across each junction. The freerun deck then ran at
fast and typical, and the typical figures did not change (f0 62.581 GHz,
213.03 mV in both).
