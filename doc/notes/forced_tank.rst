Forced tank read as locked in the mismatch and cosim benches
============================================================

Failure
-------
An oscillator that does not start on its own still gives a steady output at
three times the input when the generator drives its tank. At slow, trim code 1
does not start in the lock bench's free-running run, yet the cosim bench's deck
at that code (the scratch run under Choice of the numbers, extracted) gave
1.07 deg of drift, 357 mVpp and an HRR1 of 48.8 dBc at 20.0 GHz, all within the
specification's limits. The lock bench withholds such figures because it runs
the same code free-running first. The mismatch bench (20 samples on the
schematic) and the cosim bench (one run a corner on the extracted core) had no
such run, so a sample or a corner whose oscillator had died would have passed
mismatch_locked, hrr2_mismatch and cosim_locked.

Cause
-----
Drift, swing and HRR are all taken from the output under drive, where a forced
tank and a locked oscillator look the same. A free-running run per sample would
settle it, but it costs about 25 CPU minutes over the 20 mismatch samples.

Fix
---
Both benches now cut the input at the end of the run and show that the tank
keeps oscillating without it. When t_cut is set, bench/tb_tripler.spice
multiplies each leg's source by a raised-cosine envelope that falls from 1 to 0
between t_cut and t_cut + t_fall (30 ps), behind the leg's 25 ohm, so the
generator sees a real source that goes quiet. With t_cut at its default of 0 the
testbench keeps its plain sine sources, and the lock and freerun benches are
unchanged.

The cut sits where each run used to stop (7.20015 ns in the mismatch deck, 7 ns
after en in the cosim bench), and the run goes on 0.55 ns past it. Drift, lock
time and HRR are taken from the part before the cut, over the same windows as
before. tripler.cut.runs_on_its_own then judges the differential tank voltage
(v(xdut.tp) - v(xdut.tn)) from 0.3 to 0.5 ns after the end of the edge. The
oscillator runs on its own when, in that window,

- its mean amplitude is at least half of its mean amplitude over the 0.2 ns
  before the cut,
- a fitted exponential of its cycle amplitudes falls by no more than 5% across
  the window, and
- its frequency lies within 59.5 to 65.5 GHz, one trim step either side of the
  62.5 GHz against which the lock bench ranks its codes.

Otherwise the bench prints the reason and no drift, HRR or lock time for that
sample or run, so its rows fail for want of a figure.

Choice of the numbers
---------------------
The numbers come from four runs with the input cut. In the live runs the tank
amplitude dips after the edge and recovers. The dip is deepest at slow, where it
reaches 0.59 of the driven amplitude 0.2 ns after the cut and is rising again
by 0.3 ns, so the window opens there.

.. list-table::
   :header-rows: 1

   * - run
     - driven amplitude (mV)
     - share kept in the window
     - change across the window
     - frequency in the window (GHz)
   * - mismatch bench, typical, samples 1 and 2 (schematic)
     - 244 and 230
     - 0.793 and 0.817
     - 1.010 and 1.008
     - 63.71 and 63.79
   * - cosim bench, typical, code 1 (extracted)
     - 261
     - 1.000
     - 1.018
     - 62.77
   * - cosim bench, slow, code 0 (extracted)
     - 235
     - 0.632
     - 1.093
     - 60.75
   * - cosim deck at slow, code 1, scratch copy (extracted)
     - 169
     - 0.251
     - 0.732
     - 58.96

After the cut the live tank settles to its free-running state. At typical it
kept about 261 mV at 62.77 GHz in the window, against 265 mV at 62.89 GHz in the
freerun bench's run at the same code (signoff sim of the freerun bench at
typical, extracted).

The dead tank does not ring down within a tenth of a nanosecond, as a passive
tank of Q 3 would (a time constant of about 16 ps). Short of starting, the HBT
pair still makes up most of the tank's loss, and the amplitude decays with a
time constant of about 0.6 ns (50 mV 0.3 ns after the cut, 36 mV at
0.5 ns and 24 mV at 0.9 ns). For this reason the trend check matters as much as
the amplitude check, and it is set to 0.95 rather than looser values: a live
oscillator in the window is flat or still growing (1.008 to 1.093), and a fall
of 5% across 0.2 ns is a decay time constant of about 4 ns. The half-amplitude
limit lies between the weakest live oscillator (0.632, slow) and the dead tank
(0.251).

In the scratch run the output before the cut read locked, with 1.07 deg of
drift over the last two 1 ns windows, 357 mVpp over the last 1 ns, and HRR1 and
HRR2 of 48.8 and 37.5 dBc over the last 40 input periods, which would have
passed the rows. The proof failed it on all three counts. The run was the cosim
bench's deck at slow with the request changed to code 1 and the stop moved to
1 ns after the cut, run with ngspice outside signoff. Its raw file was judged by
tripler.cut.runs_on_its_own and passed through the cosim bench's own printing,
which gave no drift_20g0_deg and no lock_ns, with the reason.

Cost
----
The 0.55 ns after the cut adds 5 to 7% of the time points of a run, counted in
the raw files of the runs above: 3069 of 52198 in the cosim run at typical and
3069 of 57780 at slow, and about 2920 of 40850 in each mismatch sample. That is
about 8 s of CPU time on a cosim run of 130 s to 175 s and about 7 s on a mismatch
sample of 87 s to 109 s, or about 2.5 minutes over the 20 samples, against about
25 minutes for a free-running run per sample. The CPU times are the shell's user
times of the signoff sim runs, on a machine shared with other work.
