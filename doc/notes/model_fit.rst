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

Input power
-----------
The model bench at -6, -3, 0 and +3 dBm at typical (make band-power) puts the
model's edges at 20.186 to 20.452, 19.877 to 20.526, 19.238 to 20.931 and
16.410 to 23.523 GHz, and the transistors' at 20.580 to 20.752, 20.204 to
20.804 and 19.223 to 21.012 GHz, with no edge found at +3 dBm. The width follows
the transistors', but the centre rises by 0.09 to 0.13 GHz of input per dB below
0 dBm in the transistors and by 0.04 GHz per dB in the model. The model's pull
is the tank's shift between the gate biases that draw the driven DC current at
0 and -3 dBm, so the shift under drive is more than the DC current explains, as
the class-C generator's capacitance also moves over each cycle. At +3 dBm the K
slope fitted between 0 and -3 dBm extrapolates to 0.83. The model is fitted at
the rated power and is to be used near it.
