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
the top edge near the axis and vdd beside them for the coils' centre tap. The
buffer sits beside the coils. The notch's legs sit at the x ports, and the gate
coils at the side edges. spice/tripler.spice gives every lead as a straight
TopMetal2 strip (models/lead.spice, a pi section), with its length and width
beside it:

.. list-table:: leads (estimates, TopMetal2 3 um thick, 11.5 um over the substrate)
   :header-rows: 1

   * - lead
     - length and width (um)
     - inductance (pH)
     - resistance at 60 GHz (ohm)
     - capacitance (fF)
   * - core to tank coil, each side
     - 20 by 4
     - 9.4
     - 0.13
     - 1.8
   * - core to buffer base, each side
     - 15 by 2
     - 7.2
     - 0.19
     - 1.2
   * - x port to notch leg, each side
     - 10 by 4
     - 3.6
     - 0.06
     - 0.9
   * - core to gate coil, each end
     - 20 by 4
     - 9.4
     - 0.13
     - 1.8

Each coil is drawn with its leads in mind, so its own value is the total less
its leads: the tank coils 65.5 pH (75 pH with the lead), the gate coils 531 pH
and the notch coil 59 pH. The tank coils fell by another 2 pH because the
leads' capacitance and the wiring resistance below lowered every code by about
0.8 GHz at slow.

Every RF path of the core gets a series resistance budget, taken against what
the path does to the oscillator:

.. list-table:: resistance budget, each path single-ended
   :header-rows: 1

   * - path
     - budget (ohm)
     - what it costs
   * - HBT emitter to the tail's drain
     - 2
     - degeneration, gm/(1 + gm·RE): 4% of the 22 mS at 0.575 mA
   * - HBT base to the other tank node
     - 3
     - adds to the device's own base resistance, which already halves the
       pair's conductance at 60 GHz at slow
   * - HBT collector to its tank node
     - 3
     - R·(wC)^2 with the collector's 8 fF: 0.03 mS against 2.9 mS of tank loss
   * - cascode drains to the tank node
     - 2
     - the same, with about 25 fF of drain capacitance: 0.3 mS
   * - trim capacitor, top plate to the tank
     - 1
     - in series with the capacitor at code 3 and with the switch
   * - trim capacitor, bottom plate to its switch
     - 3
     - adds to the switch's on-resistance of about 30 ohm (10%)
   * - tail source to vss
     - 2
     - the tail is saturated at 0.1 V, so a 2 mV drop at 1 mA is harmless
   * - generator drains and cascode sources to the x node
     - 3
     - the x node is a 25 ohm point for the third harmonic (the note on the
       x node loss), so 3 ohm loses about 10% of Iinj

The kit's tech LEF allows 0.4 mA of average current a cut on Via1 to Via4 and
1 mA/um on Metal1. Each emitter carries 0.575 mA (0.8 mA at fast), each tank
node up to 0.81 mA and the core's vss return about 8 mA, so the emitter and
collector paths need at least two cuts a level, the tail at least four and the
vss return at least 8 um of Metal1 or its equivalent in upper metal. The budget
asks for far more cuts than that: at 9 ohm a cut, 2 ohm takes five cuts a level.
The layout script writes each path's resistance from its own drawn cuts and
squares with the kit's ITF values, and the whole-IP benches lump that table into
the extracted netlist, so every extracted figure carries it.

With the leads and a wiring of 4, 4 and 3 ohm in each collector, base and emitter
(a well-drawn case, lumped into the present extraction in scratch),
slow's code 0 free-runs at 60.85 GHz, starts 4.50 ns after enable and locks all
five inputs from 19.25 to 20.75 GHz, with 328 mVpp at 20.5 GHz (lock bench at
slow, scratch). Fast takes code 3 at 61.29 GHz and locks 19.25 to 20.5 GHz but
not 20.75 GHz, with 754 to 1164 mVpp and a base-collector forward voltage of
0.476 V. Fast at 125 C takes code 2 at 61.69 GHz and locks 19.5 to 20.5 GHz but
neither 19.25 nor 20.75 GHz.

The whole range
---------------

The rows of this version ask the chosen code to lock 19.25 to 20.75 GHz of input
(57.75 to 62.25 GHz of output) at every corner and at fast and 125 C, so that
the band holds with a quarter of a gigahertz to spare. One code covers that when

.. math::

   f_L \ge 2.25\ \text{GHz} + S/2 + 0.3\ \text{GHz}

for the largest step S of the design. The steps are 1.9 to 3.1 GHz, so fL must
reach 3.5 to 4.1 GHz at every condition, a lock range of 7 to 8.2 GHz.

.. list-table:: conditions (lock bench with the leads and 4, 4 and 3 ohm of wiring, scratch)
   :header-rows: 1

   * - condition
     - code, free-running (GHz)
     - inputs locked (GHz)
     - lowest swing (mVpp)
     - what sets the band
   * - slow (ss, wcs, 1.08 V, 125 C)
     - 0, 60.85
     - 19.25 to 20.75
     - 328
     - weak oscillator, small amplitude, so K is large; only code 0 starts
   * - fast (ff, bcs, 1.32 V, -40 C)
     - 3, 61.29
     - 19.25 to 20.5
     - 754
     - strong oscillator, tank swing about 1 Vpp, so K is small
   * - fast at 125 C
     - 2, 61.69
     - 19.5 to 20.5
     - 617
     - as fast, with the codes 1.6 to 1.9 GHz lower
   * - ff, wcs passives, 1.20 V, 125 C (last version)
     - none holds
     - 19.5 and 20.0 at code 2
     - 
     - codes fall between the inputs and the band is narrower than a step

The lock range follows the tank amplitude. With the oscillator current-limited,
A = Iosc·Rp, and for small K

.. math::

   f_L = \frac{f_0\,\omega_0 L\, I_{inj}}{2A}

so at a fixed injected current the band is widest where the oscillator is
weakest. Slow, whose oscillator barely starts, already locks 18.2 to 20.85 GHz
of input at code 0 (scratch lock runs of the last version), a half-range of about
4 GHz. Fast, whose tank swings three times as far, has about half of that.

The levers, weighed against the four conditions:

- K through more injected current. The generator gives 0.38 to 0.44 mA of third
  harmonic a side at its drains and about 60% reaches the tank (inject bench).
  Even all of it would give K of 0.42 to 0.46 at today's tail. The input power
  is fixed at 0 dBm, and the gate coils' Q of 3 limits the gate swing, so a
  stronger generator means wider devices and more x node capacitance, which
  loses the extra current again (the note on the x node loss). Not taken.
- K through less oscillator current. At slow the pair gives -3.52 mS at 1.2 mA
  and -4.39 mS at 1.8 mA against about 2.9 mS of tank loss at code 0 (the note on
  the start at slow), so a second code that starts at slow with margin asks for a
  tail near 1.5 mA, where the same injection gives K near 0.24. A fixed tail
  cannot serve both slow's start and fast's band.
- The tank amplitude held even over the conditions. A tail that gives slow all
  it needs and fast only what holds the same amplitude gives every condition
  slow's band. An amplitude loop (a rectifier on the tank against a reference,
  driving vb_osc, with the tail at its largest until the oscillator has grown)
  does this. It also lowers fast's base-collector forward voltage, its dc tank
  current and its power, and it lets the start at slow take a larger tail.
- The trim step and the spread of each code. The spread of one code over the
  corners is about 8 GHz (every capacitor moves while the coils do not), so two
  bits need S of about 2.7 GHz. A smaller step would need a third bit, which the
  specification does not give.
- A buffer with more gain, so that the tank can swing less. Slow's swing row
  (300 mVpp) has 9% of margin at 20.5 GHz and the buffer is already limiting at
  fast, where its base-collector junction sits at 0.476 V against 0.5 V. More
  gain at fast is not available without a lower base bias.

Plan for this version
---------------------

This version takes the parts that every later step needs and leaves the
amplitude loop as the next architecture step:

- the leads above in every whole-IP run, with the coils re-centred;
- the core redrawn to the resistance budget, with the table lumped into every
  whole-IP run and CI failing a layout whose wiring kills the oscillator;
- the lock bench runs 19.25 and 20.75 GHz at the chosen code, counts the codes
  that start, and judges the output envelope and vb_hg over the judged window;
- the benches that judge lock without a free-running run prove that the
  oscillator runs on its own once the input is cut (the note on the forced
  tank).

The rows that no design of this architecture meets with a fixed tail stand on
the pending list with their figures until the amplitude loop is built and
reviewed: the 20.75 GHz input at fast and both band edges at fast and 125 C,
the two codes that start at slow, and the crossing of ff transistors with wcs
passives at 125 C. The settled window stands there too at slow, where the HBTs'
self-heating (time constant about 4.8 ns, about 6 K at the pair) and the bias
loop's settling (vb_hg still moves 8 mV/ns at 7 ns) outlast the run.
