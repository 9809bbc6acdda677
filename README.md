# riser-tripler

riser-tripler is a 60 GHz injection-locked frequency tripler IP in IHP SG13G2 for a short-range 60 GHz link chip. It takes the synthesizer's differential 20 GHz signal and delivers a 60 GHz output locked to three times the input. A class-C NMOS pair generates the third harmonic, a capacitively cross-coupled cascode rejects the even harmonics, and a differential notch across the generator drains removes the fundamental before the current is injected into an HBT cross-coupled oscillator. A tuned common-emitter buffer drives the next stage.

This version is a first cut on schematic transistors. It locks over the whole 19.5 to 20.5 GHz input band at the typical corner. The other corners, the layout, the real-number model and the control logic are open, and signoff/pending lists each open row with its best figure.

## Block diagram

```
 inp ──Cin──┐                      ┌───────────── vdd ─────────────┐
            │ tripler_hg    x   tripler_cascode      Lt (coil, Q 9)
 inn ──Cin──┤ M3,M4 ────────┼────── M5,M6 ──────── tp,tn ── tripler_osc Q1,Q2 + 2-bit trim
            │               │                        │
            │   tripler_notch across xp-xn:          tripler_buf Q7,Q8 ── outp,outn (Lb, 50 fF a side)
            │   Cg, Lp ‖ Cp, Cg
 ibias ── tripler_bias ── vb_hg, vb_osc, vb_buf          en, trim1, trim0 (static CMOS)
```

| block | file | content |
|---|---|---|
| tripler_hg | xschem/tripler_hg.sch | class-C pair (120 um each), 1 pF input capacitors, 500 ohm gate resistors |
| tripler_cascode | xschem/tripler_cascode.sch | common-gate pair (40 um), gates to vdd through 1.2 kohm, 190 fF cross-coupling |
| tripler_notch | xschem/tripler_notch.sch | 1.6 pF a leg and 14 fF; Lp (66 pH) is at the top level |
| tripler_osc | xschem/tripler_osc.sch | npn13G2 pair, 12-finger tail, 2-bit cap_cmim trim with NMOS switches |
| tripler_buf | xschem/tripler_buf.sch | npn13G2 common-emitter pair, 12-finger tail |
| tripler_bias | xschem/tripler_bias.sch | mirrors from ibias, enable, and tripler_hgbias (xschem/tripler_hgbias.sch), the threshold-tracking driver for vb_hg |
| tripler_core | spice/tripler_core.spice | generator, cascode, oscillator and bias (the part to be drawn) |
| tripler | spice/tripler.spice | the whole IP: core, notch, buffer and the five coils |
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

Every figure below comes from the schematic (no layout is extracted yet), from the `signoff run signoff/tripler.toml` inside `.ci/run` on a clean clone of this version. The lock bench picks the trim code at each corner from four free-running runs and then runs 19.5, 20.0 and 20.5 GHz at 0 dBm.

| row | limit | typical | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|
| drift at 20.0 GHz (deg) | at most 10 | 0.58 | 0.98 | 0.79 | 317.36 | typical met; corners open |
| worst drift of the band (deg) | at most 10 | 1.00 | 1.50 | 1.20 | 993.27 | typical met; corners open |
| HRR1 (dBc) | at least 25 | 63.87 | 53.11 | 52.40 | 42.10 | met |
| HRR2, worst of 20 mismatch samples (dBc) | at least 30 | 47.53 | | | | met |
| differential output (mVpp) | at least 300 | 459.2 | 107.2 | 272.0 | 858.1 | slow corners open |
| enable to started and locked (ns) | at most 5 | 2.182 | none | none | none | typical met; corners open |
| core, buffer and bias power (mW) | at most 16 | 4.05 | | | | met |
| highest HBT collector-emitter voltage (V), fast at 125 C | at most 1.5 | | | | 0.893 | met |

At slow and slow_cold the oscillator does not start, and the drift and output there are those of the injected harmonic alone. The startup row catches this, because a lock time needs a free-running start at the chosen code. The doc/notes folder has a note on each design failure met so far, with its cause and fix.

## Running it

Two commands do all the set-up on a fresh machine of this kind (ngspice, xschem, signoff and the IHP SG13G2 kit under $PDK_ROOT come with it):

```
make sim-lock          # the whole IP at the typical corner: code choice and the three inputs
bash .ci/run           # installs the packages, builds the netlists, runs pytest and signoff
```

`make sim-NAME` runs any bench at one corner (`CORNER=slow make sim-freerun`), prints all its figures and exits non-zero while a row that it judges is missed; `make sim-lock` also runs the hbt_vce condition at 125 C. `make netlists` writes the leaf netlists from the xschem schematics into build/xschem. `make test` runs the pytest cases of the measurement package.

## Sign-off

The project needs signoff, the sign-off tool installed on these machines. `signoff run signoff/tripler.toml` runs every bench at every corner and holds each figure to the specification's rows (signoff/tripler.limits.toml, a locked copy) and to the project's own rows (signoff/tripler.toml). Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending, which lists each open row with its reason and best figure, and each part not built yet.

## Benches

| bench | kind | what it does |
|---|---|---|
| lock | command, bench/lock.py | four free-running runs (input off, seeded source noise, enable at 0.2 ns, 6 ns past enable), then the three inputs at the chosen code to 7.2 ns |
| freerun | deck | the whole IP free-running at the nominal code; the target of the planted fault |
| mismatch | deck and bench/hrr2.py | 20.0 GHz at the nominal code, one mismatch sample a run |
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
- doc/datasheet.rst: the device choices and the figures of this version.
- doc/notes/: one note for each design failure, with its cause and fix.
