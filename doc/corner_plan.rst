Corner plan
===========

The first cut locks the whole band at typical and nowhere else. This note
works the four corners through Adler's relation and sets the changes that the
blocks take to hold lock at each of them with one trim code per corner.
Figures marked scratch come from decks run outside the benches during this
work, on the schematic, and are not kept as benches. The others name their
bench.

Lock condition
--------------

With the oscillator current-limited, the lock half-range is

.. math::

   f_L = \frac{f_0}{2Q}\,\frac{K}{\sqrt{1-K^2}}, \qquad
   K = \frac{I_{inj}}{(2/\pi)\,I_{tail}}

and, since the tank amplitude is A = Iosc·Rp with Rp = Q·w0·L, the same
half-range for small K reads fL = f0·w0·L·Iinj/(2A). The three inputs ask for
58.5 to 61.5 GHz at the output, so one code locks them all when

.. math::

   f_L \ge 1.5\ \text{GHz} + |f_c - 60\ \text{GHz}|

where fc is the centre of the locked band at that code. With four codes a step
S apart, the worst |fc - 60 GHz| is S/2 once the codes span the corner spread,
so each corner needs fL of at least 1.5 GHz + S/2, plus 0.3 GHz of margin for
the offset between fc and the free-running frequency by which the lock bench
picks the code.

What the first cut shows
------------------------

.. list-table:: loaded tank at trim code 0 and 3, oscillator tail off (tank bench deck, scratch variants)
   :header-rows: 1

   * - corner
     - Q, first cut
     - Rp diff. (ohm), first cut
     - Q, buffer neutralised by 2 fF
     - Rp diff. (ohm), buffer neutralised by 2 fF
   * - typical
     - 5.5, 5.8
     - 335, 323
     - 4.6, 4.1
     - 391, 311
   * - slow
     - 3.0, 3.6
     - 306, 250
     - 4.5, 3.6
     - 365, 273
   * - fast
     - 9.9, 8.4
     - 453, 422
     - 4.3, 4.3
     - 406, 339

The buffer's base-collector capacitance couples its tuned load back into the
tank. Below the load's resonance the fed-back current is a negative
conductance, above it a positive one, so the tank's Q and its frequency move
with the buffer's own corner (Q from 3.0 to 9.9). With the buffer replaced by
10 fF the tank is steady (Q 3.9 to 4.8, Rp 300 to 414 ohm at the four corners),
and cross-coupled neutralising capacitors of 2 fF, close to the HBT's
base-collector capacitance, give the same steadiness with the real buffer. A
4 fF pair over-neutralises. The tank then has Q 10 to 12 at fast and goes
unstable by itself with 6 fF.

.. list-table:: free-running frequency (GHz) and start after enable, buffer neutralised by a 2.1 fF cap_cmim pair (lock bench's free-running runs, scratch variants)
   :header-rows: 1

   * - corner
     - tail 0.55 mA, code 0
     - tail 0.55 mA, code 3
     - tail 1.0 mA, code 0
     - tail 1.0 mA, code 3
   * - typical
     - 63.6 (1.9 ns)
     - 58.6
     - 64.3 (1.7 ns)
     -
   * - slow
     - no start
     -
     - 60.4 (2.8 ns)
     -
   * - slow_cold
     - 61.7 (3.7 ns)
     -
     -
     -
   * - fast
     - 68.0 (1.4 ns)
     - 62.2
     -
     - 62.7

The free-running frequency spreads by about 6.3 GHz at one code, from
slow_cold to fast (all of the capacitors, the HBT junctions and the MOS
capacitances move together, while the coils do not). The first cut's trim
spans 4.5 GHz, so fast is out of reach at every code.

Plan
----

The plan below is the one taken after the review of this note (findings C1 to
C5 in the design review). The review showed that the spread at one code is
about 8 GHz rather than 6.3 GHz, that a gate coil with the bias resistor at the
gate gains little, and that a 2 fF MIM cannot follow the HBT's corner.

.. list-table::
   :header-rows: 1

   * - item
     - first cut
     - design
     - reason
   * - buffer
     - common emitter, tuned load, 12-finger tail (0.6 mA)
     - neutralised by the base-collector junction of an unused npn13G2 from each
       base to the other collector, 16-finger tail (0.8 mA)
     - the tank's Q and frequency no longer follow the buffer's load (Q 3.7 to
       4.6 at the corners and process crossings); more gain for the swing at slow
   * - trim step
     - 1.0 to 1.7 GHz
     - about 2.9 GHz at typical, capacitors 2.6 and 3.7 um square
     - four codes cover the 8 GHz corner spread. fL needed is then
       1.5 + 1.45 + 0.3, about 3.2 GHz, taken by lock runs at each corner
   * - tank coils
     - 100 pH
     - 90 pH
     - slow's code 0 sits high enough that its band reaches 61.5 GHz
   * - oscillator tail
     - 12 fingers, 0.55 mA
     - 18 fingers, about 1 mA
     - slow starts at code 0, the code that slow takes
   * - injection
     - 0.1 mA at the tank, gate swing 0.25 V peak
     - 550 pH series gate coils outside the core, vb_hg fed at the capacitor side
       of each coil
     - Iinj 233 uA and K 0.41 at typical (inject bench), third harmonic 382 to
       436 uA a side over the corners (hg bench)
   * - bias
     - 2.0 to 4.6 ns to settle
     - 1 ns at every corner, with a loop-gain bench for the vb_hg driver
     - leaves the oscillator 4 ns to start and lock at slow
   * - code choice
     - free-running frequency nearest 61.5 GHz
     - free-running frequency nearest 62.5 GHz, next code once if the band fails
     - under drive the band's centre sits 2 to 2.5 GHz below the free-running
       frequency

With the gate coils the generator draws about 2.2 mA a side under drive (hg
bench), so power at typical rises to about 7.5 mW (scratch lock runs) against
16 mW.

Note that once the tail is set by start-up at the corner with the lowest
loop gain, the half-range grows with Iinj and the tank's impedance and shrinks
with the start-up margin, because a larger tail gives a larger amplitude at
the other corners. The trade is taken against slow at code 0 and checked
against fast at code 2, where the gain is highest and the amplitude largest.

Risks
-----

- Neutralisation by a dummy junction follows the HBT's corner but not the
  wiring between the two sides, which the drawn core adds. The tank bench runs
  at every corner, so an over-neutralised tank shows there as a Q above the
  first cut's range.
- The series input coils have Q 3 at 20 GHz, so they raise the gate swing
  by less than their reactance suggests, and they move the input match.
- The wider trim lowers Q at the high codes (switch loss). Fast takes code 2,
  where the gain to start is ample.
- Slow starts late (about 4.2 ns after enable in scratch runs), so its start
  depends on the faster bias.

Drawn core
----------

The drawn core's wiring and its finger-by-finger devices add about 12 fF to each
tank node, which the plan's coils did not allow for. The coils fell to 77 pH to
put the codes back, which lowered the tank's parallel resistance, and slow's
start then needed a tail of about 1.15 mA and a faster tail bias. The larger tail
narrowed fast's band, which the trim MSB of 3.85 um moved back over the inputs at
code 3. Fast now takes code 3 and slow_cold code 1. The notes on the extracted
core and on its start at slow give the runs.

Leads and wiring
----------------

The coils and the notch sit outside the drawn core, so each joins it through a
lead, and the drawn paths inside the core carry resistance that Magic's
capacitance-only extraction does not see. Both are part of the tank.

The floorplan puts the tank coils above the core, with tp and tn on TopMetal2 at
the top edge, 19.2 um apart, and vdd between them for the coils' centre tap. The
buffer sits beside the coils, the notch's legs at the x ports and the gate coils
at the side edges. spice/tripler.spice gives every lead as a straight TopMetal2
strip (models/lead.spice), with its length and width beside it. The tank and
buffer leads leave the core side by side and carry opposite currents, so each
pair is coupled by its mutual inductance (Grover's formula for two parallel
strips).

.. list-table:: leads (estimates, TopMetal2 3 um thick, 11.5 um over the substrate)
   :header-rows: 1

   * - lead
     - length and width (um)
     - inductance (pH)
     - mutual (pH)
     - resistance at 60 GHz (ohm)
     - capacitance (fF)
   * - core to tank coil, each side
     - 20 by 4
     - 9.4
     - 1.9
     - 0.14
     - 1.4
   * - core to buffer base, each side
     - 15 by 2
     - 7.2
     - 1.1
     - 0.16
     - 0.8
   * - x port to notch leg, each side
     - 10 by 4
     - 3.6
     -
     - 0.07
     - 0.7
   * - core to gate coil, each end
     - 20 by 4
     - 9.4
     -
     - 0.14
     - 1.4

Each coil is drawn with its leads in mind, so its own value is the total less
its leads: the tank coils 67.4 pH (74.9 pH with the coupled lead), the gate
coils 531 pH and the notch coil 59 pH. The tank's total fell from 77 pH because
the leads' capacitance lowered every code by about 0.8 GHz at slow.

Every RF path of the core gets a series resistance budget. Its cost is weighed
against slow's start margin, not against the tank's loss: at slow, code 0 and
1.15 mA, the pair gives about -3.4 mS at 60 GHz against about 2.9 mS of tank
loss, so the whole wiring may spend about 0.2 mS.

.. list-table:: resistance budget, each path single-ended, at typical via resistance
   :header-rows: 1

   * - path
     - budget (ohm)
     - what it costs at slow
   * - HBT emitter to the tail's drain
     - 2
     - degeneration, gm/(1 + gm·RE): 4% of the pair's conductance
   * - HBT base to the other tank node
     - 3
     - adds to the device's own base resistance: about 0.08 mS
   * - HBT collector to its tank node
     - 3
     - R·(wC)^2 with the collector's 8 fF: 0.03 mS
   * - cascode drains to the tank node
     - 1
     - the same with about 25 fF of drain capacitance: 0.09 mS differential
   * - trim capacitor, top plate to the tank
     - 1
     - in series with the capacitor and its switch
   * - trim capacitor, bottom plate to its switch
     - 3
     - adds 10% to the switch's on-resistance of about 30 ohm
   * - tail source to vss
     - 2
     - none while the tail stays saturated
   * - generator drains and cascode sources to the x node
     - 3
     - about 10% of the injected current, the x node being a low-impedance point

A path that climbs from Metal1 to TopMetal2 crosses six via levels, 39.3 ohm for
a single cut of each at typical (9 ohm for Via1 to Via4, 2.2 and 1.1 ohm for the
TopVias). The kit's maximum values are 20, 4 and 2.2 ohm, 86.4 ohm a cut. So a
2 ohm path up to TopMetal2 needs about 20 cuts a level at typical and 44 at the
maximum. The layout script counts every level of every path.

The kit quotes its current limits for 11 years at 105 C, and the IP runs to
125 C. Black's law with an activation energy of 0.7 to 0.9 eV halves them there:
about 0.2 mA a cut on Via1 to Via4 and 0.5 mA/um on Metal1. Each tank node
carries the cascode's 2.2 mA under drive as well as half the tail, so its path
needs at least 14 cuts a level, each emitter (0.8 mA at fast) at least 4, the
tail at least 8 and the vss return at least 16 um of Metal1 or its equivalent.

The layout script writes each path's resistance from its own drawn cuts and
squares with the kit's ITF values into a table, and layout/lump_wiring.py puts
that table into the extracted netlist, each path as a resistor between the
device's pin and its hub. The maximum via values are checked by one run at slow
with the table scaled to them.

The whole range
---------------

The rows of this version ask the chosen code to lock 19.25 to 20.75 GHz of input
(57.75 to 62.25 GHz of output) at every corner and at fast and 125 C, so that
the band holds with a quarter of a gigahertz to spare. The lock bench ranks the
codes against 62.5 GHz because the locked band's centre sits 2 to 2.5 GHz below
the free-running frequency, so the worst distance of the centre from 60 GHz is
S/2 plus up to 0.5 GHz. One code covers the rows' band when

.. math::

   f_L \ge 2.25\ \text{GHz} + S/2 + 0.5\ \text{GHz}

with S the largest step, 3.1 GHz, so fL must reach 4.3 GHz at every condition, a
lock range of 8.6 GHz.

.. list-table:: conditions (lock bench with the leads, scratch runs on the last version's drawn core with 4, 4 and 3 ohm lumped into each collector, base and emitter)
   :header-rows: 1

   * - condition
     - code, free-running (GHz)
     - inputs locked (GHz)
     - lowest swing (mVpp)
   * - typical (tt, 1.20 V, 27 C)
     - 1, 62.62
     - 19.5 to 20.75
     - 743
   * - slow (ss, wcs, 1.08 V, 125 C)
     - 0, 60.85
     - 19.25 to 20.75
     - 328
   * - fast (ff, bcs, 1.32 V, -40 C)
     - 3, 61.29
     - 19.25 to 20.5
     - 754
   * - fast at 125 C
     - 2, 61.69
     - 19.5 to 20.5
     - 617

The lock range follows the tank amplitude. With the oscillator current-limited,
A = Iosc·Rp, and for small K

.. math::

   f_L = \frac{f_0\,\omega_0 L\, I_{inj}}{2A}

so at a fixed injected current the band is widest where the oscillator is
weakest. Slow, whose oscillator barely starts, locks 18.2 to 20.85 GHz of input
at code 0 (scratch lock runs of the last version), a half-range of about 4 GHz.
Fast, whose tank swings about three times as far, has about half of that.

The levers, weighed against the conditions:

- K through more injected current. The generator gives 0.38 to 0.44 mA of third
  harmonic a side at its drains, which would give K of 0.52 to 0.60 at a 1.15 mA
  tail if all of it reached the tank. About 60% does, so K is 0.31 to 0.36. The
  x node's loss is therefore the strongest lever on K, and every femtofarad of
  wiring on the x nodes costs injection.
- K through less oscillator current. At slow the pair gives -3.52 mS at 1.2 mA
  and -4.39 mS at 1.8 mA against about 2.9 mS of tank loss at code 0 (the note on
  the start at slow), so a second code that starts at slow with margin asks for a
  tail near 1.5 mA, where the same injection gives K near 0.24. A fixed tail
  cannot serve both slow's start and fast's band.
- The tank amplitude held even over the conditions. A tail that gives slow all
  it needs and fast only what holds the same amplitude gives every condition
  slow's band. An amplitude loop (a rectifier on the tank against a reference,
  driving vb_osc, with the tail at its largest until the oscillator has grown)
  does this, and lowers fast's base-collector voltage, dc tank current and power.
  Its set point must sit within about 3% of slow's amplitude to give both slow's
  band and the 300 mVpp swing row, while a reference of bench current and rppd
  spreads by about 10%. The reference must therefore be ratiometric to the
  detector (the same devices and resistor type), and the loop must settle with a
  time constant of 0.7 ns or less, because at the band's edge a 7% change of
  amplitude moves the phase by 10 degrees.
- The trim step and the spread of each code. One code spreads by about 8 GHz
  over the corners, so two bits need S of about 2.7 GHz. A smaller step would
  need a third bit, which the specification does not give.
- A buffer with more gain, so that the tank can swing less. The buffer limits at
  fast, where its base-collector junction sits near 0.48 V against 0.5 V, and its
  load's resonance moves with the corner, below the band at slow and above it at
  fast (the note on the wiring capacitance).

Plan for this version
---------------------

This version takes the parts that every later step needs:

- the leads above in every whole-IP run, with the coils re-centred;
- the lock bench runs 19.25 and 20.75 GHz at the chosen code, counts the codes
  that start, judges settling against a final value that has itself come to
  rest, and gives the output envelope's and vb_hg's movement over the judged
  window;
- the benches that judge lock without a free-running run prove that the
  oscillator runs on its own once the input is cut (the note on the forced
  tank);
- the lumping of a layout's wiring table into the extracted netlist.

A redraw of the core to the resistance budget was built and reverted. It met
every path's budget (1.6 to 2.7 ohm) and its DRC and LVS, but added 15 fF to each
tank node and 21 fF to each x node. K fell from 0.33 to 0.28 at typical (fit
bench), and with the coils and the buffer retuned no code locked 19.5 GHz at
typical (the note on the wiring capacitance). The drawn core stays the last
version's, whose single-cut paths the whole-IP runs do not see, and this stands
on the pending list.

The next layout draws each side's cascode beside its own HBT, mirrored about the
axis, so that only the cross-coupling crosses it, with the tank hub at the HBT
collectors and the x ports where one notch coil reaches both. The amplitude
loop is the next architecture step. Until both are built the pending list holds
the rows that a fixed tail does not meet: the band's edges at typical (19.25 GHz)
and fast (both), the band at fast and 125 C, the two codes that start at slow, and the crossing of ff transistors
with wcs passives at 125 C. The settled window stands there too where vb_hg
still moves at the end of the run. That drift is the bias loop's (the note on
bias settling): the HBTs' self-heating, about 6 K with a 4.8 ns time constant,
moves the free-running frequency by well under a degree of phase over the
judged window.
