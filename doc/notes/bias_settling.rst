Bias settling beyond 1 ns
=========================

Failure
-------

The plan asks that every bias node, the generator gates behind their input
capacitors included, settles within 1 ns of en at every corner. The bias bench
gives 2.876, 4.508, 3.709 and 2.038 ns at typical, slow, slow_cold and fast
(row bias_start, signoff sim of this version), and vb_hg in the whole circuit
takes 2.1 to 4.6 ns (row bias_settling, lock bench).

Cause
-----

Each generator gate is charged through Rb (500 ohm) and carries its input
capacitor and its own gate capacitance, 1.09 pF at typical, 1.19 pF at slow and
slow_cold and 1.00 pF at fast (AC scratch deck at the quiescent point). The
gates alone therefore need about four time constants, 2.2 ns, after vb_hg
steps. The vb_hg driver regulates vb_hg itself, and its loop crosses unity gain
at only 0.19 to 0.33 GHz (bias_loop bench), so vb_hg also takes more than 1 ns.

Rb cannot fall far, because it loads the 20 GHz gate swing. Scratch runs of the
hg bench at the four corners give this third harmonic (generator_third, at
least 200 uA):

======================  =======  ====  =========  ====
Rb (rppd w, l 1.66 um)  typical  slow  slow_cold  fast
======================  =======  ====  =========  ====
500 ohm (1 um)          264      224   302        282
250 ohm (2 um)          246      210   286        263
200 ohm (2.5 um)        238      204   278        253
167 ohm (3 um)          230      197   270        244
======================  =======  ====  =========  ====

The plan's budget of 0.25 ns for Rb (Cin + Cgg) allows about 210 ohm with the
capacitance at slow, where the third harmonic is then only 1% above its
limit. With a time constant near 0.25 ns, a clean step on vb_hg still needs
about 1 ns for the gates, so vb_hg must overshoot while the gates charge. The
driver therefore has to sense a replica of the gate network instead of vb_hg.

Attempts
--------

These ran in scratch decks that are not kept.

1. Rb of 190 ohm with the present driver. Its loop was compensated for the
   500 ohm load and rings, and the bias bench gave 6 to 10 ns.
2. A replica of one gate network at 1/5 and later 2/5 scale (rppd, cap_cmim and
   a replica NMOS, whose step response matched the gates' to within 4% at every
   corner) as the driver's input, with part of the replica's fingers on vb_hg
   for phase lead. An ideal controller, a transconductor with one pole into the
   real gate networks, settles the gates and vb_hg within 0.65 ns at every
   corner when its small-signal transconductance is 8 mS, its output current
   grows by e for every 10 mV of error up to 3 mA, its pole is at 2 GHz and 20%
   of the sensed voltage comes from vb_hg. With the pole at 1 GHz it needs 40%
   from vb_hg and takes up to 0.92 ns, at slow.
3. Transistor drivers for that target: the replica into a PMOS mirror, a
   resistor-loaded gain node and a PMOS output, with a 1.2 pF precharge
   capacitor shared onto vb_hg at enable. With ideal enable edges the best
   reached 0.81 ns at its worst corner, with 0.77 mA of quiescent current and an
   NMOS follower clamped by a replica stack whose hold node needed 1.35 pF (a
   0.15 pF hold node gave up to 2.9 ns). With the block's own enable buffers and
   precharge pulse the same driver gave 1.2 to 2.6 ns. The resistor-loaded gain
   node also moved vb_hg by up to 45 mV through the output device's
   channel-length modulation until the output sink was slaved to a copy of the
   output device.
4. The tails alone: with the master mirror kept at its operating point while
   en is low, the tail mirrors switched at the drain and the reference diodes
   doubled, vb_osc and vb_buf settled in 0.4 to 0.7 ns with tail currents
   1.2 to 5.2% below today's. This does not move bias_start, which vb_hg and
   the gates set, so it is not in this version.

Fix
---

Not fixed in this version, and the rows stay on the pending list. The driver
that the attempts point to senses the replica gate network, leads with part of
vb_hg, has an output stage whose current grows exponentially with the error to
about 3 mA at slow_cold, and keeps its small-signal bandwidth near 1 GHz at the
hot corner, where its transconductance is lowest. Its enable path must reach the
switches within about 0.1 ns at slow, and its direct-current point must not rest
on matching output devices at different drain voltages. The driver now sits in
its own cell, tripler_hgbias, so that the bias_loop bench can open its loop at
the sense input with the real gate networks as the load.
