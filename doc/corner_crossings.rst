Corner crossings
================

The four corners of the specification pair slow transistors with slow passives
and fast with fast. Each block's bench and the lock bench were also run once at
the crossings that the specification's ranges allow, with `make crossings`,
which adds three corners in bench/crossings.toml and runs outside CI. All
figures below are from that run on this version, the block benches on the
schematic with the drawn core's wire loads (bench/crossings_blocks.toml) and the
lock and free-running benches on the extracted core, with the project's rows
applied at each crossing. The inject bench was run again at the crossings after
its step limit changed to 0.25 ps, and its figures are from that run.

.. list-table:: crossings
   :header-rows: 1

   * - name
     - transistors and HBTs
     - resistors and capacitors
     - supply (V)
     - temperature (C)
   * - slow_cold
     - ss, hbt wcs
     - wcs
     - 1.08
     - -40
   * - fast_hot_low
     - ff, hbt bcs
     - bcs
     - 1.08
     - 125
   * - slow_fast_passives
     - ss, hbt wcs
     - bcs
     - 1.20
     - 27
   * - fast_slow_passives
     - ff, hbt bcs
     - wcs
     - 1.20
     - 27

slow_cold is also one of the specification's corners, so its figures repeat
those of the signoff run.

Results
-------

.. list-table:: block benches
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - generator quiescent current (uA, at most 100)
     - 76.0
     - 99.6
     - 85.5
     - 97.5
   * - generator third harmonic (uA, at least 200)
     - 425
     - 477
     - 492
     - 493
   * - K (0.5 to 0.9)
     - 0.47 (miss)
     - 0.28 (miss)
     - 0.38 (miss)
     - 0.36 (miss)
   * - differential x-node impedance at 20 GHz (ohm, at most 5)
     - 1.50
     - 1.94
     - 1.94
     - 1.50
   * - differential x-node impedance at 60 GHz (ohm, at least 25)
     - 56.1
     - 44.4
     - 44.7
     - 54.5
   * - loaded tank Q at code 3 (at least 3)
     - 2.95 (miss)
     - 3.21
     - 3.41
     - 3.18
   * - buffer output for 0.2 V peak at the tank (mVpp, at least 300)
     - 547
     - 877
     - 848
     - 695
   * - buffer base-collector forward voltage (V, at most 0.5)
     - 0.31
     - 0.41
     - 0.41
     - 0.36
   * - bias settled after enable (ns, at most 1)
     - 3.52 (miss)
     - 5.80 (miss)
     - 3.13 (miss)
     - 2.59 (miss)
   * - bias off current (uA, at most 5)
     - 1.57
     - 2.95
     - 1.68
     - 2.46
   * - free-running frequency at code 1 (GHz, extracted)
     - 61.98
     - 64.54
     - 61.46
     - 64.48

.. list-table:: lock bench, extracted
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - trim code taken
     - 1
     - 2
     - 1
     - 2
   * - worst drift of the band (deg, at most 10)
     - 1.77
     - 1.36
     - 1.67
     - 0.80
   * - HRR1 (dBc, at least 25)
     - 52.98
     - 62.52
     - 61.66
     - 53.76
   * - lowest output of the three inputs (mVpp, at least 300)
     - 340
     - 497
     - 569
     - 508
   * - enable to started and locked (ns, at most 5)
     - 3.39
     - 2.62
     - 3.75
     - 2.77

Misses
------

- K misses the project's 0.5 at every crossing (0.28 to 0.47), as it does at
  the four corners. The lock bench locks the whole band at each crossing all
  the same.
- The loaded Q at code 3 is 2.95 at slow_cold, as at the corner of that name.
  slow_cold takes code 1 on the extracted core.
- The bias takes 2.6 to 5.8 ns to settle at the crossings, as it does at the
  corners. It is slowest at fast_hot_low (5.80 ns), where the oscillator still
  started and locked 2.62 ns after enable.
- The free-running frequency at code 1 passes the freerun row's typical window
  of 57 to 64 GHz at fast_hot_low and fast_slow_passives. That row is held at
  typical alone; both crossings take code 2.
- The lock bench also runs its 125 C condition for the HBT collector-emitter
  row at each crossing: the highest collector-emitter voltage there was 0.874
  to 0.922 V. At fast_slow_passives and 125 C (ff with wcs passives, 1.20 V),
  which is not one of the crossings above but lies inside the specification's
  ranges, the band did not hold: at code 2 the 20.5 GHz run drifted 149 deg,
  and code 1 failed before it. This is listed on the pending list, not mended.

With the 0.2 ps step limit the inject bench stopped with "timestep too small"
at slow_cold (0.126 ns, on an internal node of a notch resistor), as it had at
fast_slow_passives in the last version. With 0.25 ps it ran at every corner and
crossing, so that case is mended and kept as the bench's step limit.
