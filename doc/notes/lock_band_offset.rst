Locked band below the free-running frequency
============================================

Failure
-------
With the trim code whose free-running frequency lay nearest 60 GHz, the 20.5 GHz
input did not lock at typical, while 19.5 GHz locked easily. In the flat scratch
decks of the first design pass, a code free-running at 59.6 GHz locked 19.5 and
20.0 GHz but not 20.5 GHz, and one free-running at 61.5 GHz locked all three.

Cause
-----
Under 0 dBm drive the generator's DC current rises from about 90 uA to about
0.9 mA a side (hg bench at typical). The cascode's drain capacitance and the reactive part of the
injected current then move the tank, and the centre of the locked band sits
about 1.5 GHz below the free-running frequency measured with the input off.

Fix
---
The lock bench ranks the codes by their free-running frequency against
61.5 GHz, not 60 GHz, and tries the next code once if the band fails. At typical
it picks code 0, free-running at 61.88 GHz, which locks all three inputs (lock
bench in the signoff run of .ci/run, schematic). The
offset is a property of this design at typical. Whether it holds at the other
corners is part of closing them.

With the gate coils the generator draws about 2.2 mA a side under drive, and the
offset grew to 2 to 2.5 GHz (a code free-running at 62.6 GHz at typical locked
58.5 to 62.0 GHz of output but not 57.5 or 62.5 GHz, in scratch lock runs). The
lock bench now ranks the codes against 62.5 GHz.
