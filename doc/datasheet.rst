riser-tripler datasheet
=======================

riser-tripler multiplies a differential 20 GHz input by three in an injection-locked
oscillator. The generator pair is biased in class C and conducts near the input's
crests, so its drain current is rich in the third harmonic. The cascode passes the
differential part of that current to the tank nodes, while its cross-coupled gates
see almost no gate-source voltage for common-mode (even-harmonic) current. The notch
is a low impedance between the generator drains at 20 GHz and, with the drains' own
capacitance, a parallel resonance at 60 GHz, so the fundamental is shunted and the
third harmonic is not. The oscillator runs near 60 GHz on its own and is pulled into
lock by the injected current.

The figures in this document come from the clean-clone run of .ci/run on this
version, from the bench named beside them. The whole-IP benches (lock, freerun) run on the
extracted drawn core with the notch, the buffer and the coils around it, and the
block benches and the mismatch bench run on the schematic.

Devices
-------

The tank pair uses npn13G2 HBTs rather than sg13_lv_nmos devices. At the 0.6 mA a
side that the pair carries, an HBT gives gm = Ic/VT, two to three times what an NMOS
gives at the same current, and the smallest npn13G2 (Nx 1) adds little capacitance
to a tank whose total is only about 80 fF a side. The pair's negative resistance
therefore holds its value close to 60 GHz. The
buffer uses the same device for the same reason: it loads the tank lightly while
giving gain at 60 GHz.

The price is breakdown. The specification allows no HBT more than 1.5 V from
collector to emitter at fast process, 125 C and 1.32 V. In the oscillator pair each
emitter follows the higher base, so the collector-emitter voltage stays near Vbe. In
the buffer it reaches about Vbe plus the peak output swing a side plus the tank's, so
the output swing is what the limit bounds. The buffer's tail (14 fingers, about
0.7 mA) gives at least 322 mVpp at every corner (slow at 20.5 GHz is the lowest)
and keeps every base-collector junction within 0.5 V of forward bias (0.469 V at
fast, the tightest). The lock bench gives a highest collector-emitter voltage of
0.968 V at fast and 125 C.

At 60 GHz the pair gives far less than its direct-current conductance. With
0.9 mA the two HBTs alone give -2.9 mS differential at slow, -4.5 mS at typical
and -6.2 mS at fast, against -6.6 mS that gm alone would give at slow, because
the base resistance and the charge of a lightly biased HBT take their share. At
slow this barely covered the tank's 2.9 mS of loss, so the tail carries about
1.15 mA (see the note on the oscillator that does not start at slow on the
extracted core).

Operation
---------

en low holds the bias nodes at vss and turns off the tails and the generator; the
bias then draws about 2 uA besides ibias (bias bench). After en rises, the
oscillator tail reaches half its current in 0.62 to 1.15 ns (bias bench), the
generator's bias vb_hg settles in 2.7 to 5.9 ns (lock bench), and the oscillator
starts and locks 3.3 ns after enable at typical and 4.6 ns after it at slow (lock
bench).
vb_hg comes from a feedback amplifier around a replica of the generator device; the
bias_loop bench opens its loop with the generator gates as the load.

The generator's gates are resonated at 20 GHz by 550 pH series coils outside the
core. The bias reaches each gate through its coil from the node between the input
capacitor and the coil, where the impedance is near the source's 25 ohm, so the
bias resistor does not damp the resonance. The buffer's base-collector
capacitance is cancelled by the base-collector junctions of two unused npn13G2
cross-connected from each base to the other collector. They follow the HBT's
corner, so the tank's loaded Q at code 3 stays between 2.9 and 3.7 at every corner
(tank bench, schematic with the drawn core's wire loads).

The trim code is static and is changed only while en is low. Code 0 gives the
highest frequency. At typical the free-running frequencies are 65.32, 62.90,
59.98 and 58.11 GHz at codes 0 to 3 (lock bench). Under drive the locked band
sits 2 to 2.5 GHz below the free-running frequency, so the code to set is the
one whose free-running frequency lies nearest 62.5 GHz: code 1 at typical and
slow_cold, code 0 at slow, and code 3 at fast (lock bench). An integrator that
cannot measure the free-running frequency sets the code by process corner in
the same way.

Figures at typical
------------------

=====================================  ==========  ===========================
figure                                 value       bench, netlist
=====================================  ==========  ===========================
worst drift over 19.5 to 20.5 GHz      0.84 deg    lock, extracted
HRR1, worse output leg                 58.35 dBc   lock, extracted
HRR2, worse leg                        43.36 dBc   lock, extracted
HRR2, worst of 20 mismatch samples     42.14 dBc   mismatch, schematic
differential output, lowest input      729 mVpp    lock, extracted
enable to started and locked           3.347 ns    lock, extracted
supply power, locked at 20.0 GHz       6.66 mW     lock, extracted
third-harmonic drain current a side    507 uA      hg, schematic
injection ratio K                      0.38        inject, schematic
loaded tank Q, code 3                  3.33        tank, schematic
=====================================  ==========  ===========================

The README gives the same rows at every corner.

.. figure:: plots/lock_typical.png

   Differential output from enable and the harmonics of one output leg over the
   last 40 input periods, 20.0 GHz input at typical. The image is generated by
   doc/plots/lock_plots.py from the lock bench's run (make sim-lock).

.. figure:: plots/tripler_core_layout.png

   The drawn core (generator, cascode, oscillator with trim, bias), 108 by
   106 um. The image is generated by doc/plots/layout_plot.py from the built GDS.

The project's rows on the injection ratio, the bias settling time and the
loaded Q at code 3 miss, and the model and the control logic are not built.
signoff/pending lists each open row with its figure.
