Wiring resistance of the drawn core
===================================

Failure
-------
The drawn core's RF paths are single via cuts a level, about 38 ohm in each HBT
collector and base lead and 31 ohm in each emitter lead. With exactly those
values lumped at the two oscillator HBTs' collector, base and emitter in the
extracted core, at slow none of the four codes kept oscillating on its own after
a short input burst. At code 0 the 19.5, 20.0 and 20.5 GHz outputs still followed
the input with a steady phase, but only as the tank's forced response, which
stopped once the input was cut. At typical codes 2 and 3 no longer started, and
code 0 held the band (scratch runs of this version, whole IP with the leads).
The benches use signoff's capacitance-only extraction, which gives the HBTs'
wires no resistance, so no bench run showed this.

Cause
-----
The corner plan gives slow's start margin as about -3.4 mS from the pair against
2.9 mS of tank loss at code 0, and budgets 2 ohm of emitter resistance at 4% of
the pair's conductance, that is gm·RE of about 0.04. By the same degeneration,
gm/(1 + gm·RE), 31 ohm leaves about 62% of the conductance, about -2.1 mS,
below the tank's loss, before the base and collector resistance add theirs. This
is a hand estimate from the plan's figures, not a run.

Fix
---
None on this version, and the start-up row at slow stays open on the pending
list (wiring_resistance). The redraw that met the plan's budget of 1 to 3 ohm a
path added too much capacitance (see the note on the wiring capacitance). The
next layout must meet the budget without that capacitance, with each side's
cascode mirrored beside its HBT so that only the cross-coupling crosses the
axis. Its wiring table is then lumped into the extracted netlist by
layout/lump_wiring.py.
