Injection ratio below the plan
==============================

The plan budgets K = Iinj/Iosc between 0.5 and 0.9 at every corner, where Iinj
is the 60 GHz current that reaches the tank and Iosc = (2/pi) Itail. The inject
bench measures Iinj as the short-circuit current into tank nodes held at vdd,
under 0 dBm drive, and Itail from the oscillator with its collectors at vdd.

Attempts
--------
1. Class-C pair of 80 um, 300 fF input capacitors, the plan's notch, 1.2 mA
   tail. About 0.1 mA of third harmonic at the generator drain and 45 uA at the
   tank, K about 0.1 (scratch transient deck of the first design pass, not kept).
   The x nodes' 150 fF shunted the harmonic (see the note on injection lost at
   the generator drains).
2. Pair of 120 um biased for about 90 uA quiescent, 1 pF input capacitors, a
   notch resonating the x nodes at 60 GHz, tail of 12 fingers (0.55 mA). The hg
   bench gives 264 uA of third harmonic a side at typical, and the inject bench
   K = 0.27 at typical, 0.22 at slow, 0.50 at slow_cold and 0.26 at fast (signoff
   run in .ci/run on a clean clone of this version, schematic). The locked band at
   typical covers 19.5 to 20.5 GHz at trim code 0 with 1.0 degree of drift at most
   (lock bench, same run).

3. Series coils of 550 pH between the input capacitors and the generator
   gates, with vb_hg fed at the capacitor side of each coil, and an 18-finger
   tail (about 1 mA) for the start at slow. The hg bench gives 382 to 436 uA of
   third harmonic a side over the corners, and the inject bench K = 0.41 at
   typical, 0.37 at slow, 0.54 at slow_cold and 0.36 at fast (signoff sim runs of
   each bench at each corner during design, schematic). The locked band covers
   the three inputs at every corner with one code each (see the README).

Analysis
--------
The generator's gate swing is set by the 25 ohm source legs and is about
0.25 V peak. A class-C device then gives about 0.25 mA of third harmonic per
0.9 mA of DC current, and a larger device loads the x nodes further. More tail
current raises the oscillator's start-up margin but lowers K: with a 16-finger
tail, a signoff sim run of the lock bench at typical during design locked 19.5
and 20.0 GHz but not 20.5 GHz at code 1, and only 19.5 GHz at code 2. The next attempt is the plan's fallback, a series input coil that
resonates the gates at 20 GHz and raises the gate swing, together with lower
tank loading so that a smaller tail still starts at the slow corner.

After the third attempt the row still misses at three corners. It stands on the
pending list with its best figure, since the tail that the start at slow needs
and the injection that the gate swing allows leave K near 0.4. The lock rows,
which this ratio was budgeted for, are met without it.
