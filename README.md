# riser-tripler

riser-tripler is a 60 GHz injection-locked frequency tripler IP in IHP SG13G2 for a short-range 60 GHz link chip. It takes the synthesizer's differential 20 GHz signal and delivers a 60 GHz output locked to three times the input. A class-C NMOS pair generates the third harmonic, a capacitively cross-coupled cascode rejects the even harmonics, and a differential notch across the generator drains removes the fundamental before the current is injected into an HBT cross-coupled oscillator. A tuned common-emitter buffer drives the next stage.

This version holds lock over the whole 19.5 to 20.5 GHz input band at the four corners of the specification, with one trim code per corner, on schematic transistors. The core is drawn and passes DRC and LVS on its own, but the binding rows are not yet judged on the extracted core, whose wiring lowers the tank's frequency (see signoff/pending). The real-number model and the control logic are open, and signoff/pending lists each open row with its best figure.

## Block diagram

```
 inp ──Cin──┐                      ┌───────────── vdd ─────────────┐
            │ Lg (gate coil)  x   tripler_cascode    Lt (coil, Q 9)
 inn ──Cin──┤ M3,M4 ────────┼────── M5,M6 ──────── tp,tn ── tripler_osc Q1,Q2 + 2-bit trim
            │               │                        │
            │   tripler_notch across xp-xn:          tripler_buf Q7,Q8, neutralised ── outp,outn (Lb, 50 fF a side)
            │   Cg, Lp ‖ Cp, Cg
 ibias ── tripler_bias ── vb_hg, vb_osc, vb_buf          en, trim1, trim0 (static CMOS)
```

| block | file | content |
|---|---|---|
| tripler_hg | xschem/tripler_hg.sch | class-C pair (120 um each), 1 pF input capacitors, 500 ohm bias resistors at the low end of the gate coils |
| tripler_cascode | xschem/tripler_cascode.sch | common-gate pair (40 um), gates to vdd through 1.2 kohm, 190 fF cross-coupling |
| tripler_notch | xschem/tripler_notch.sch | 1.6 pF a leg and 14 fF; Lp (66 pH) is at the top level |
| tripler_osc | xschem/tripler_osc.sch | npn13G2 pair, 18-finger tail (about 1 mA), 2-bit cap_cmim trim (about 2.9 GHz a step at typical) with NMOS switches |
| tripler_buf | xschem/tripler_buf.sch | npn13G2 common-emitter pair, 16-finger tail, neutralised by the base-collector junctions of two unused npn13G2 |
| tripler_bias | xschem/tripler_bias.sch | mirrors from ibias, enable, and tripler_hgbias (xschem/tripler_hgbias.sch), the threshold-tracking driver for vb_hg |
| tripler_core | spice/tripler_core.spice | generator, cascode, oscillator and bias (the part to be drawn) |
| tripler | spice/tripler.spice | the whole IP: core, notch, buffer and the seven coils (gate coils 550 pH, tank coils 90 pH) |
| coil | models/coil.spice | inductor with the series resistance for Q = 9 at 60 GHz |

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | 20 GHz differential input, AC-coupled inside, from a 50 ohm differential source |
| outp, outn | output | 60 GHz differential output, 50 fF load a side |
| en | input | enable, 1.2 V CMOS; low turns off the tails, the generator and the bias |
| trim1, trim0 | input | tank trim code, static; code 0 gives the highest frequency |
| ibias | input | 100 uA reference current sunk by the IP |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

Every figure below comes from the schematic, in the `signoff run signoff/tripler.toml` inside `.ci/run` on a clean clone of this version (SIGNOFF OPEN, every failure on signoff/pending). The whole of `.ci/run` took 16.2 minutes of wall time and 90 CPU minutes on 8 cores. The lock bench picks the trim code at each corner from four free-running runs, the code whose free-running frequency lies nearest 62.5 GHz, and then runs 19.5, 20.0 and 20.5 GHz at 0 dBm.

| row | limit | typical | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|
| trim code taken | | 1 | 0 | 0 | 2 | |
| free-running frequency at that code (GHz) | | 62.58 | 61.25 | 63.22 | 63.00 | |
| drift at 20.0 GHz (deg) | at most 10 | 0.84 | 0.81 | 2.14 | 0.92 | met |
| worst drift of the band (deg) | at most 10 | 0.94 | 1.50 | 2.14 | 2.00 | met |
| HRR1 (dBc) | at least 25 | 53.14 | 60.09 | 44.20 | 50.16 | met |
| HRR2, worst of 20 mismatch samples (dBc) | at least 30 | 37.82 | | | | met |
| drift at 20.0 GHz, worst of 20 mismatch samples (deg) | at most 10 | 1.10 | | | | met |
| differential output, lowest of the three inputs (mVpp) | at least 300 | 790.0 | 362.6 | 391.6 | 747.6 | met |
| enable to started and locked (ns) | at most 5 | 1.899 | 4.227 | 3.610 | 1.570 | met |
| core, buffer and bias power (mW) | at most 16 | 7.731 | | | | met |
| highest HBT collector-emitter voltage (V), fast at 125 C | at most 1.5 | | | | 1.002 | met |
| highest HBT base-collector forward voltage (V) | at most 0.5 | 0.340 | 0.223 | 0.262 | 0.491 | met |
| vb_hg settled after enable (ns) | at most 1 | 2.947 | 4.597 | 3.947 | 2.097 | open |
| vb_hg driver's loop phase margin (deg, bias_loop bench) | at least 45 | 46.2 | 46.2 | 51.7 | 45.5 | met |
| generator, oscillator tail and buffer tail at half current after enable (ns, bias bench) | at most 5 | 1.74, 0.70, 0.70 | 2.36, 1.04, 1.03 | 3.24, 0.96, 0.96 | 1.31, 0.51, 0.50 | met |
| injection ratio K (inject bench) | 0.5 to 0.9 | 0.41 | 0.37 | 0.54 | 0.36 | open |

The codes span about 8 GHz at one corner, and the free-running frequency at one code spreads by about as much between slow and fast, because every capacitance of the tank moves with the corner while the coils do not. Under drive the locked band sits 2 to 2.5 GHz below the free-running frequency. At slow only code 0 starts, and it starts late (4.2 ns after enable), mostly because the bias settles late there. The corner plan works these figures through Adler's relation, and the corner crossings document gives the runs at the crossings of the ranges.

## Running it

Two commands do all the set-up on a fresh machine of this kind (ngspice, xschem, signoff and the IHP SG13G2 kit under $PDK_ROOT come with it):

```
make sim-lock          # the whole IP at the typical corner: code choice and the three inputs
bash .ci/run           # installs the packages, builds the netlists, runs pytest and signoff
```

`make layout` draws the core in Magic and writes build/layout/tripler_core.mag and .gds, with the LVS schematic build/tripler_core_lvs.spice. `make sim-NAME` runs any bench at one corner (`CORNER=slow make sim-freerun`), prints all its figures and exits non-zero while a row that it judges is missed; `make sim-lock` also runs the hbt_vce condition at 125 C. The lock bench runs two ngspice processes at once within a corner, and TRIPLER_JOBS sets another count. `make netlists` writes the leaf netlists from the xschem schematics into build/xschem. `make test` runs the pytest cases of the measurement package. `make crossings` runs each block bench and the lock bench once at the crossings of the ranges, outside CI.

## Sign-off

The project needs signoff, the sign-off tool installed on these machines. `signoff run signoff/tripler.toml` runs every bench at every corner and holds each figure to the specification's rows (signoff/tripler.limits.toml, a locked copy) and to the project's own rows (signoff/tripler.toml). Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending, which lists each open row with its reason and best figure, and each part not built yet. `signoff run signoff/tripler_core.toml` judges the drawn core alone (DRC, LVS and one row on the extracted core), and `make check` runs both.

## Layout

layout/tripler_core.tcl draws tripler_core as one cell with the kit's Magic device generators and the kit's npn13G2 cell. The generator and cascode pairs are each split into two halves on a common centroid (A B B A) about the core's vertical axis, and the oscillator pair, its tail and the trim switches, capacitors and resistors are mirrored about the same axis. The cascode is drawn with its gate row underneath, so that only the tank lies above its drains. Each HBT sits over its own side's cascode drains, and Metal4 risers drop from its collector and base onto the drain bars. The two tank nodes cross the axis on Metal5 bridges of their own, tp just over the drain bars and tn near the HBT bases, and the trim capacitors' top plates are strapped on TopMetal1 to the collector risers. Between the generator and the cascode six Metal3 tracks carry xp, gp, the two cascode gates, gn and xn. The order reads the same from either end with p and n swapped, and the x and cascode gate tracks span mirror images of their twins, so each x node sees the same neighbours. xn runs straight from the generator drains to the cascode sources. The bias sits under the input capacitors as a PMOS row and a mirrored NMOS row around a channel with one Metal4 track a net. Its device table follows build/xschem/tripler_bias.spice and must be redrawn when that netlist changes. Magic writes rppd without EXTBlock, so layout/extblock.py adds it to the GDS.

`signoff run signoff/tripler_core.toml` checks the drawn core alone: the kit's DRC deck, LVS against the leaf netlists without the cparasitic wire-load estimates, and the tank_current row on the extracted netlist at the four corners. Its planted fault (tests/faults/hbt_base_own_side.patch) draws each HBT's base to its own collector's tank node and is caught by LVS. doc/plots/layout_plot.py writes doc/plots/tripler_core_layout.png.

`make wiring` extracts the core and prints the wiring capacitance from layout/wiring_report.py, each p net beside its n twin. Most of what remains is the device generators' own metal, which no routing removes. The finger strips of the two cascode halves put about 6.6 fF between each tank node and its x node, and the generator's strips and the cascode gate capacitor's bottom plate put about 23 fF between each x node and vss.

| figure | value |
|---|---|
| size | 105.25 um x 106.27 um |
| DRC (kit's KLayout deck) | no violation |
| LVS | 74 devices and 17 ports match |
| wiring capacitance, all nets | 529.8 fF |
| wiring capacitance on tp and tn | 12.95 fF and 12.46 fF |
| wiring capacitance between tp and tn | 0.81 fF |
| wiring capacitance on xp and xn | 41.21 fF and 40.42 fF |
| dc current into tp and tn, en high, no input | 0.810 mA (slow_cold) to 1.225 mA (fast), limit 0.6 to 1.6 mA |

## Benches

| bench | kind | what it does |
|---|---|---|
| lock | command, bench/lock.py | four free-running runs (input off, seeded source noise, enable at 0.2 ns, 6 ns past enable), then the three inputs at the chosen code to 7.2 ns, two ngspice runs at a time |
| freerun | deck | the whole IP free-running at the nominal code; the target of the planted fault |
| mismatch | deck and bench/hrr2.py | 20.0 GHz at the lock bench's trim code at typical, one mismatch sample a run; no HRR from an unlocked sample |
| hg | deck | generator behind 25 ohm legs into the cascode: quiescent current, current under drive, third harmonic |
| inject | deck | x-node impedance at 20, 40 and 60 GHz, short-circuit injection current and K |
| tank | deck | loaded tank Q at trim codes 0 and 3 with every load |
| buf | deck | buffer swing, base-collector and collector-emitter voltages, input capacitance |
| bias | deck | bias currents, settling time, off current, and the time each branch takes to reach half its current |
| bias_loop | deck | loop gain of the vb_hg driver, opened at its sense input by voltage and current injection, with the generator gates as the load: phase margin and unity-gain frequency |

## Measurement package

tripler/ reads ngspice raw files and computes the harmonic levels and HRR of each output leg, the phase drift against three times the input, lock and start-up times, and lock-range edges. Every printed figure carries its source (model, schematic or extracted). It reads raw files with spicelib, a maintained reader of SPICE raw files, and uses numpy; tests/ holds its pytest cases.

## Documents

- doc/design_review.rst: the findings of the design review and the run that covers each.
- doc/corner_plan.rst: the corner plan, worked through Adler's relation.
- doc/corner_crossings.rst: each block's bench at the crossings of the ranges (make crossings), misses included.
- doc/datasheet.rst: the device choices and the figures of this version.
- doc/notes/: one note for each design failure, with its cause and fix.
