Locked band below the free-running frequency
============================================

Failure
-------
With the trim code whose free-running frequency lay nearest 60 GHz, the 20.5 GHz
input did not lock at typical, while 19.5 GHz locked easily.

Cause
-----
Under 0 dBm drive the generator's DC current rises from about 90 uA to about
0.9 mA a side. The cascode's drain capacitance and the reactive part of the
injected current then move the tank, and the centre of the locked band sits
about 1.5 GHz below the free-running frequency measured with the input off.

Fix
---
The lock bench ranks the codes by their free-running frequency against
61.5 GHz, not 60 GHz, and tries the next code once if the band fails. The
offset is a property of this design at typical. Whether it holds at the other
corners is part of closing them.
