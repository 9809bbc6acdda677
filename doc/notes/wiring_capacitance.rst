Wiring capacitance of the low-resistance core
==============================================

Failure
-------
The core redrawn to the resistance budget (via arrays on every RF path, the tank
on TopMetal1 crossbars and TopMetal2 straps to ports on the top edge) met every
path's budget, 1.6 to 2.7 ohm, but the whole IP's free-running frequency at
typical, code 1, fell from 62.89 to 56.66 GHz (freerun bench at typical on the
new extraction, without the leads). With the leads and the 67.4 pH tank coils,
slow's code 0 ran at 55.29 GHz and no input locked (lock bench at slow, scratch).

Cause
-----
The tank nodes carry 28.5 and 27.1 fF of wiring, 4.6 fF of it between tp and tn,
against 13.0 and 12.5 fF with 0.81 fF between them before, and the x nodes 62.5
and 60.9 fF against 41.2 and 40.4 fF (make wiring). The added metal sits in the
via stacks over the cascode drains and the HBT pads, the two TopMetal1 crossbars
that take each tank net across the axis, the plate over the trim capacitors and
the straps to the edge. The cascode and the generator keep their common centroid
(A B B A), so each tank net has drains on both sides of the axis and must cross
it, and every crossing passes over the other net's risers. The x nodes reach the
side edges on TopMetal2 runs of about 47 um.

The wiring resistance itself no longer costs amplitude: at typical the tank
swings 263.5 mV with the table lumped in against 268.9 mV without it.

Attempted fix
-------------
The coils and the buffer were retuned to the new wiring:

- The tank coils fell to 54 pH (61.5 pH with their leads), which put slow's
  code 0 back near 61 GHz. The tank's parallel resistance falls with the coil,
  so slow's free-running amplitude fell from 196 mV to about 141 mV.
- With the buffer's 14-finger tail the output at slow and 20.5 GHz fell to
  253 mVpp. The buffer's gain at slow dropped from 1.86 at 57.75 GHz to 1.21 at
  61.5 GHz, because its load resonated below the band there, while at fast the
  gain rose to 2.72 at 61.5 GHz and the buffer's base-collector junction reached
  0.507 V. The buffer loads fell from 122 to 114 pH, which moves their resonance
  up by about 3.5%, and the tail grew to 18 fingers.

.. list-table:: lock bench with the redrawn core, scratch runs
   :header-rows: 1

   * - variant
     - slow: start (ns), lowest swing (mVpp)
     - fast: base-collector forward (V), lowest swing (mVpp)
   * - tank 55.5 pH, buffer 122 pH, 18 fingers
     - 4.924, 252.7
     - 0.507, 888.7
   * - tank 54 pH, buffer 114 pH, 16 fingers
     - 4.941, 420.1
     - 0.420, 529.8
   * - tank 54 pH, buffer 114 pH, 18 fingers
     - 4.576, 451.8
     - 0.447, 591.9

The last variant held slow, slow_cold (code 1, 19.25 to 20.75 GHz locked,
524.9 mVpp) and fast (code 3, 19.5 to 20.75 GHz), but at typical neither code 1
(62.78 GHz free-running) nor code 0 locked 19.5 GHz, and at fast and 125 C no
code held the band. The fit bench at typical gave K of 0.283 against 0.330
before, and the model's band at code 1 began at about 19.9 GHz. The x nodes'
extra 21 fF is the likely cause, because a notch capacitor of 2.2 or 1.8 um
instead of 2.9 um, which moves the x nodes' resonance back to 60 GHz, raised K
only to 0.289 and 0.291 (fit bench at typical, scratch).

Outcome
-------
The redraw was reverted, and this version keeps the last version's drawn core.
The redraw stays in the project's history (the merge of the redrawn core and
its revert), with its wiring table, its cut check against the GDS and its
planted fault. The next layout must keep the tank and the x nodes near their
old capacitance while it meets the resistance budget: each side's cascode
drawn beside its own HBT, mirrored about the axis rather than on a common
centroid, so that only the cross-coupling crosses the axis, the tank hub at the
HBT collectors, and the x ports placed where one notch coil reaches both of them
(the redraw put them at opposite side edges, about 47 um away on TopMetal2, where
no single coil between yp and yn can reach).
