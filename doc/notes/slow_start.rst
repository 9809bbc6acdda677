Oscillator that does not start at the slow corners
==================================================

Failure
-------
At slow (ss, 1.08 V, 125 C) and slow_cold (ss, 1.08 V, -40 C) the free-running
runs of the lock bench find no oscillation at any trim code, and the lock runs
show only the injected harmonic at the output (107.2 and 272.0 mVpp, signoff
run in .ci/run on a clean clone).

Cause
-----
At slow the tank bench gives a loaded Q of 3.0 at code 0 against 5.5 at
typical (same run). Replacing the buffer by 10 fF raises it to 4.7 and replacing the
cascode by 15 fF raises it to 5.1 (scratch edits of the tank bench's deck at
slow). With the tail at 0.55 mA, the HBT pair's transconductance at 125 C no
longer makes up the loss. At slow_cold the tail has only about 0.1 V across it.

Fix
---
Not fixed yet. A larger tail starts the oscillator at slow_cold but narrows the
locked band at typical (see the note on the injection ratio). The corner work
needs less tank loading and a tail that stays saturated at 0.1 V, so that the
start-up margin no longer costs K. The rows stay on the pending list.
