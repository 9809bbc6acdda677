Runs that stopped at their last time point
==========================================

Failure
-------
Four lock runs at slow on the extracted core stopped with "Timestep too small;
time = 7.2e-09, timestep = 2.5e-25", each naming one of the oscillator's HBTs
(lock bench's runs outside signoff). Every other point of those runs had
converged.

Cause
-----
The stop time was a whole multiple of the maximum step counted from a
breakpoint of the noise sources, and the accumulated time fell short of it by
a rounding residue. ngspice then took one last step of 2.5e-25 s, on which the
HBT model with self-heating did not converge.

Fix
---
Every transient stops 0.15 ps past its whole nanosecond (6.20015 ns and
7.20015 ns), between the noise sources' time points, so the last step is a
fraction of a picosecond. The measurement windows are unchanged. The runs that
had stopped completed, and a run that did not stop gives the same figures to
the printed digits.

The enable edge is a breakpoint too. With the 114 um tail the free-running run
at fast, code 3, stopped there ("time = 2e-10, timestep = 2.5e-25", in the
clean-clone run of .ci/run), so the edge now starts at 0.20015 ns. The same
deck then ran to its end.

The inject bench stopped in the same way at slow_cold in a clean-clone run
(0.126 ns, on an internal node of a notch resistor), and at fast_slow_passives
in the last version's crossings. There the step had collapsed after a failed
convergence, not on a breakpoint. With a step limit of 0.25 ps in place of
0.2 ps it ran at every corner and crossing. Its K at slow_cold reads 0.465 with
the new limit against 0.436 with the old one, so that figure carries about 6%
of numerical spread; the other corners agree to three digits.
