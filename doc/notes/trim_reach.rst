Fast corner out of the trim's reach
===================================

Failure
-------
At fast the free-running frequencies were 66.1, 63.9, 62.6 and 61.6 GHz at codes
0 to 3, so no code could pull the band onto the inputs (lock bench in the signoff
run of the first cut).

Cause
-----
Every capacitance of the tank moves the same way at a corner (MIM, HBT
junctions, MOS junctions and gates), while the coils do not. With the buffer
neutralised, the free-running frequency at one code spread by about 8 GHz
between slow and fast (60.4 GHz at slow against about 68.5 GHz at fast at
code 0, lock bench's free-running runs in scratch variants). The first cut's
trim spanned 4.5 GHz.

Fix
---
The trim capacitors grew to 2.6 and 3.7 um squares, with the switches scaled
with them, so the step is about 2.9 GHz at typical and the four codes span
about 8 GHz. The tank coils fell from 100 to 90 pH so that slow's code 0 sits
high enough. The lock bench ranks the codes against 62.5 GHz, because under
drive the band's centre sits 2 to 2.5 GHz below the free-running frequency.
Which code each corner takes is in the README's results.

On the extracted core the MSB grew to 3.85 um, so that fast's code 3 sits low
enough for 19.5 GHz with the larger tail (see the note on the oscillator that
does not start at slow on the extracted core).
