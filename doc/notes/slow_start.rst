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
Two changes together start the oscillator at both slow corners. The buffer's
feedback into the tank is neutralised (see the note on the buffer load coupled
into the tank), which holds the loaded Q at slow near 4.6 at code 0 in place of
3.0, and the tail has 18 fingers (about 1 mA), which the stronger injection now
affords. Slow takes code 0, the code with the least switch loss. In a scratch
run of the lock bench's free-running run at slow, code 0 started 4.2 ns after
enable, and slow_cold's started 3.0 ns after it. Code 1 does not start at slow,
which the code choice never asks of it. The start-up figures of the signoff run
are in the README.
