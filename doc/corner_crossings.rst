Corner crossings
================

The four corners of the specification pair slow transistors with slow passives
and fast with fast. Each block's bench and the lock bench were also run once at
the crossings that the specification's ranges allow, with `make crossings`,
which adds three corners in bench/crossings.toml and runs outside CI. All
figures below are from that run on the schematic of this version, with the
project's rows applied at each crossing.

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
     - 382
     - 404
     - 416
     - 425
   * - K (0.5 to 0.9)
     - 0.54
     - 0.30 (miss)
     - 0.41 (miss)
     - no figure
   * - differential x-node impedance at 20 GHz (ohm, at most 5)
     - 1.50
     - 1.95
     - 1.95
     - no figure
   * - differential x-node impedance at 60 GHz (ohm, at least 25)
     - 40.5
     - 31.8
     - 32.1
     - no figure
   * - loaded tank Q at code 3 (at least 3)
     - 3.34
     - 3.65
     - 3.56
     - 3.58
   * - buffer output for 0.2 V peak at the tank (mVpp, at least 300)
     - 617
     - 996
     - 959
     - 787
   * - buffer base-collector forward voltage (V, at most 0.5)
     - 0.32
     - 0.44
     - 0.43
     - 0.38
   * - bias settled after enable (ns, at most 1)
     - 3.71 (miss)
     - 5.72 (miss)
     - 3.25 (miss)
     - 2.72 (miss)
   * - bias off current (uA, at most 5)
     - 1.57
     - 2.73
     - 1.68
     - 2.45
   * - free-running frequency at code 1 (GHz)
     - 60.77
     - 64.40
     - 61.81
     - 63.19

.. list-table:: lock bench
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - trim code taken
     - 0
     - 2
     - 1
     - 1
   * - worst drift of the band (deg, at most 10)
     - 2.14
     - 1.34
     - 1.77
     - 1.01
   * - HRR1 (dBc, at least 25)
     - 44.2
     - 58.7
     - 54.7
     - 48.9
   * - lowest output of the three inputs (mVpp, at least 300)
     - 392
     - 590
     - 604
     - 613
   * - enable to started and locked (ns, at most 5)
     - 3.61
     - 2.65
     - 2.54
     - 1.41

Misses
------

- The inject bench's transient under drive stopped with "timestep too small"
  at fast_slow_passives (0.125 ns, on an internal node of a notch resistor), so
  K and the x-node impedances have no figure there. The small-signal part of the
  same deck ran. This is listed, not mended.
- K misses the project's 0.5 at fast_hot_low (0.30) and slow_fast_passives
  (0.41), as it does at three of the four corners. The lock bench locks the
  whole band at both crossings.
- The bias takes 2.7 to 5.7 ns to settle at the crossings, as it does at the
  corners. It is slowest at fast_hot_low (5.72 ns), where the oscillator still
  started and locked 2.65 ns after enable.
- The lock bench also runs its 125 C condition for the HBT collector-emitter
  row at each crossing. At slow_fast_passives and 125 C the 20.5 GHz run
  stopped in ngspice, so that condition has no figure. Elsewhere the highest
  collector-emitter voltage was 0.862 to 0.949 V.

The lock bench locked the whole band at every crossing, each with one code.
