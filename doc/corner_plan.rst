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
