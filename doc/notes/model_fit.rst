Model band narrower than the transistors' at slow
=================================================

Failure
-------
The model fitted at slow gives a locked band of 18.87 to 20.17 GHz at code 0, so
the model band row misses its 20.5 GHz bound there. The transistors lock from
about 18.2 to 20.85 GHz at the same code: scratch lock runs on the extracted core
at slow locked 18.4, 18.7, 19.0, 19.3 and 20.7 GHz (drift 1.7 to 2.0 deg) and
not 17.8, 18.1 or 21.0 GHz (drift 122, 17.8 and 59 deg). The two centres agree
within the 0.3 GHz spacing of those runs, and the model's band is about half as wide.

Cause
-----
The model takes Iosc = (2/pi) Itail, the fundamental of a pair that switches
fully. At slow (125 C, 1.08 V, slow HBTs) the oscillator only just starts and
its amplitude is small, so the pair delivers much less than that, and the
injected current pulls it over a wider band. Matching the transistors' width
with Adler's relation needs K of about 0.5 there, against 0.28 from the block
runs.

Attempts
--------
1. The plan's definitions (K from the tail current, Q from the tank's phase
   slope with the tail off, the free-running frequency moved by the tank's shift
   under the drive's gate bias). At typical the model's edges fall within 4.55% of
   the transistor lock range (model bench, signoff sim at typical). At slow the
   band is half as wide, as above.
2. Iosc from a describing-function run: the tank nodes driven by a 60 GHz
   sinusoid at the free-running amplitude and frequency, tail on and off, and
   the in-phase fundamental of the difference taken as the pair's current. At
   typical this gave 844 uA against 731 uA from the tail, so K 0.286 instead of
   0.330, and Adler's relation then puts the edges at 19.36 and 20.81 GHz
   (computed, not run in Icarus), 11.5% of the transistor lock range away. The
   run was a scratch variant of the model bench and is not kept.

The model bench keeps the plan's definitions, which meet the specification's
comparison at typical. At slow the model is conservative: its band lies inside
the transistors'.
