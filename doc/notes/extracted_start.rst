Oscillator that does not start at slow on the extracted core
============================================================

Failure
-------
With 77 pH tank coils, which put the extracted core back on the schematic's
frequencies, code 0 did not start at slow. The free-running tank amplitude
stayed below 0.3 mV for the whole 6.2 ns run, so the lock bench withheld every
band figure at slow. Typical started 3.5 ns after enable, and 24 tail fingers on
the old bias started slow only 4.58 ns after enable (extracted netlist, lock
bench's runs outside signoff).

Cause
-----
Two things were short at slow, the pair's conductance at 60 GHz and the time
that the tail's bias took to come up.

An AC run of the two HBTs alone, each collector driven against vdd, gives the
differential conductance of the pair at 60 GHz. Scratch decks, not kept:

==========  =========  =========  =========  =========
tail        0.7 mA     0.9 mA     1.2 mA     1.8 mA
==========  =========  =========  =========  =========
slow        -2.45 mS   -2.93 mS   -3.52 mS   -4.39 mS
typical     -3.79 mS   -4.47 mS   -5.30 mS   -6.53 mS
fast        -5.25 mS   -6.16 mS   -7.27 mS   -8.92 mS
==========  =========  =========  =========  =========

At direct current the pair would give -6.6 mS at slow with 0.9 mA, so more than
half is lost to the HBT's base resistance and charge at this current density.
The tank's differential loss at slow, code 0, with the tail off is 2.9 mS: the
coils 1.6 to 1.9 mS, the buffer's inputs 0.65 mS and the unbiased pair, the
cascode, the trim and the generator the rest (AC runs of the whole IP on the
extracted netlist with devices removed one by one). With the tail on, the net
conductance at slow was +0.08 mS, a loss, against -1.8 mS at typical.

The tail's gate carries about 0.5 pF and was charged by 100 uA from the
reference branch, which the enable chain reached 0.5 ns after en at slow. The
tail reached half its current 1.2 ns after enable and its final value after
about 2.5 ns, and the oscillator could only grow after that.

Fix
---
- The tail has 114 um (20 fingers of 5.7 um), about 1.15 mA.
- The vb_osc reference carries 200 uA (4 units), which halves the charging time
  of the tail gate.
- The enable chain was resized for a fan-out near 4 (the kick stage now 12 and
  24 um), and the kick capacitor of the PMOS master shrank from 6 to 5.2 um.
  The kick now carries the master 0.03 V past its operating point at slow and
  0.06 V at typical, against 0.09 and 0.10 V before. With the 6 um capacitor
  and the faster chain the tail's current overshot by 16% and settled over
  2 ns (bias deck in scratch, not kept).

Slow's code 0 now starts 4.6 ns after enable on the extracted core. The larger
tail costs fast two things. Its amplitude is larger, which drove the buffer's
base-collector junction to 0.51 V, and K is smaller, which narrowed fast's band
below 3 GHz, so 19.5 GHz did not lock at code 3. The buffer's tail fell from 16
to 14 fingers (base-collector forward 0.48 V at fast), and the trim MSB grew
from 3.7 to 3.85 um so that fast's code 3 sits lower. Variants tried on the way,
all on the extracted netlist with the other changes in place:

- A 0.25 um tail with its reference at 0.25 um (to cut the gate's charge) gave
  less current at the pair's low emitter voltage, and slow did not start even
  with 75 um.
- 36 and 48 tail fingers of 5 um started slow within 3.2 to 3.3 ns, but with
  48 the pair's base-collector junction reached 0.56 V at typical and the
  20.0 GHz run there did not lock.
- A buffer of 13 fingers held fast at 0.46 V but left 314 mVpp at slow and made
  fast's 19.5 GHz run beat.
- MSB of 4.0 um with a 2.8 um LSB put fast's code 3 at 60.7 GHz, where 20.5 GHz
  did not lock, and pulled slow's code 0 down to 60.75 GHz.

A tail of 120 um lifted the core's direct current into the tank nodes to
1.62 mA at fast, past the 1.6 mA of the core's own row, so the tail was taken
back to 114 um. In a variant of the extracted netlist that moved slow's start
from 4.49 to 4.58 ns and its 20.5 GHz drift from 4.93 to 3.37 deg, and kept its
output at 322 mVpp. The loaded Q at code 3 on the schematic falls to 2.93 at slow with the larger MSB and the drawn
core's wire loads, and is on the pending list as well. The lock bench's figures
at every corner are in the README.
