# riser-tripler

riser-tripler is a 60 GHz injection-locked frequency tripler IP in IHP SG13G2 for a short-range 60 GHz link chip. It takes the synthesizer's differential 20 GHz signal and delivers a 60 GHz output locked to three times the input. A class-C NMOS pair generates the third harmonic, a capacitively cross-coupled cascode rejects the even harmonics, and a differential notch across the generator drains removes the fundamental before the current is injected into an HBT cross-coupled oscillator. A tuned common-emitter buffer drives the next stage.

This version holds lock over the whole 19.5 to 20.5 GHz input band at the four corners of the specification, with one trim code per corner, on the extracted drawn core without its wiring resistance. The core (generator, cascode, oscillator with its trim, bias) is drawn in Magic, passes DRC and LVS, and every whole-IP bench simulates its extracted netlist with the notch, the buffer and the coils around it. A real-number SystemVerilog model, given the parameters that the fit bench takes at typical from block runs on the same netlist, places its lock edges within 3.94% of the transistors' lock range (model bench against the extracted core, clean-clone run of `.ci/run` on this version). The defaults in model/tripler_model.sv are first-cut values that do not meet the model row, so a chip simulation passes the fit bench's parameters for its corner, which `make model-corners` prints (see the datasheet's Model section). The control logic tripler_ctrl passes its self-checking bench and reset test, goes through the kit's stock OpenROAD flow with positive slack at slow and fast, and drives en and trim in one whole-circuit run at each corner. signoff/pending lists each open row with its best figure, and doc/datasheet.rst is the reference manual. Every whole-IP run joins the coils, the buffer and the notch to the core through estimated leads (inductance, resistance and capacitance of TopMetal2 strips, the tank pair coupled), with each coil's own value set so that coil and lead give the tank's inductance. The lock bench also runs 19.25 and 20.75 GHz, counts the codes that start on their own and judges whether the output and the generator bias have come to rest over the judged window, and the mismatch and cosim benches prove that the oscillator runs on its own once their input is cut. Counted, the drawn core's wiring resistance stops the oscillator at slow (signoff/pending, wiring_resistance).

## Block diagram

```
 inp ──Cin──┐                      ┌───────────── vdd ─────────────┐
            │ Lg (gate coil)  x   tripler_cascode    Lt (coil, Q 9)
 inn ──Cin──┤ M3,M4 ────────┼────── M5,M6 ──────── tp,tn ── tripler_osc Q1,Q2 + 2-bit trim
            │               │                        │
            │   tripler_notch across xp-xn:          tripler_buf Q7,Q8, neutralised ── outp,outn (Lb, 50 fF a side)
            │   Cg, Lp ‖ Cp, Cg
 ibias ── tripler_bias ── vb_hg, vb_osc, vb_buf          en, trim1, trim0 (static CMOS)

 clk, rst_n, en_req, trim_req ── tripler_ctrl ── en, trim1, trim0, ready
```

| block | file | content |
|---|---|---|
| tripler_hg | xschem/tripler_hg.sch | class-C pair (120 um each), 1 pF input capacitors, 500 ohm bias resistors at the low end of the gate coils |
| tripler_cascode | xschem/tripler_cascode.sch | common-gate pair (40 um), gates to vdd through 1.2 kohm, 190 fF cross-coupling |
| tripler_notch | xschem/tripler_notch.sch | 1.6 pF a leg and 14 fF; Lp (59 pH, 66 pH with the x leads) is at the top level |
| tripler_osc | xschem/tripler_osc.sch | npn13G2 pair, 114 um tail (about 1.15 mA), 2-bit cap_cmim trim (1.9 to 2.9 GHz a step at typical) with NMOS switches |
| tripler_buf | xschem/tripler_buf.sch | npn13G2 common-emitter pair, 14-finger tail (about 0.7 mA), neutralised by the base-collector junctions of two unused npn13G2 |
| tripler_bias | xschem/tripler_bias.sch | mirrors from ibias, enable, and tripler_hgbias (xschem/tripler_hgbias.sch), the threshold-tracking driver for vb_hg |
| tripler_core | spice/tripler_core.spice, layout/tripler_core.tcl | generator, cascode, oscillator and bias: the drawn core and its schematic level |
| tripler | spice/tripler.spice | the whole IP: core, notch, buffer, the seven coils and their leads (gate coils 531 pH, tank coils 67.4 pH, notch coil 59 pH, buffer loads 122 pH, each its total less its leads) |
| coil | models/coil.spice | inductor with the series resistance for Q = 9 at 60 GHz |
| lead, leadpair | models/lead.spice | a TopMetal2 lead from an edge port of the core as a pi section, and two side by side with their mutual inductance |
| tripler_ctrl | rtl/tripler_ctrl.sv | the control register: samples en_req and trim_req, loads trim only with en low, raises en one cycle after trim holds the request and ready 16 cycles after en |
| tripler_model | model/tripler_model.sv | the real-number model: Adler's phase equation with the lock half-range fL = (f0/2Q) K/sqrt(1-K^2), start-up after enable, an error for K of 1 or more |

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

The whole IP is judged on the extracted core in `signoff run signoff/tripler.toml`; its figures print `extracted`, meaning that the drawn core is Magic's extraction while the notch, the buffer and the coils, which the specification keeps outside the drawn core, stay schematic and lumped models (signoff's own table labels these rows schematic for that reason). HRR2 under mismatch is on the schematic, as the specification asks. Every figure below comes from the clean-clone run of `.ci/run` on this version (signoff/tripler.toml SIGNOFF OPEN, signoff/tripler_blocks.toml SIGNOFF OPEN, signoff/tripler_core.toml SIGNOFF PASS), whose timing is given under Sign-off. The whole-IP figures include the leads and omit the drawn core's wiring resistance. The lock bench picks the trim code at each corner from four free-running runs, the code whose free-running frequency lies nearest 62.5 GHz, and then runs 19.5, 20.0 and 20.5 GHz at 0 dBm, and 19.25 and 20.75 GHz at the same code.

| row | limit | typical | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|
| trim code taken | | 1 | 0 | 1 | 3 | |
| free-running frequency at that code (GHz) | | 62.94 | 61.05 | 61.98 | 61.62 | |
| drift at 20.0 GHz (deg) | at most 10 | 0.56 | 0.58 | 1.49 | 0.51 | met |
| worst drift of 19.5, 20.0 and 20.5 GHz (deg) | at most 10 | 0.88 | 2.50 | 1.80 | 1.29 | met |
| HRR1 (dBc) | at least 25 | 56.41 | 56.50 | 52.21 | 57.34 | met |
| HRR2, worst of 20 mismatch samples (dBc, schematic) | at least 30 | 41.27 | | | | met |
| drift at 20.0 GHz, worst of 20 mismatch samples (deg, schematic) | at most 10 | 0.69 | | | | met |
| differential output, lowest of the three inputs (mVpp) | at least 300 | 729.7 | 342.5 | 347.1 | 734.7 | met |
| enable to started and locked (ns) | at most 5 | 3.292 | 4.499 | 3.495 | 2.480 | met |
| core, buffer and bias power (mW) | at most 16 | 6.676 | | | | met |
| highest HBT collector-emitter voltage (V), fast at 125 C | at most 1.5 | | | | 0.973 | met |
| highest HBT base-collector forward voltage (V) | at most 0.5 | 0.340 | 0.251 | 0.241 | 0.486 | met |
| drift at 19.25 GHz, the chosen code (deg) | at most 10 | 1094.23 | 1.56 | 1.94 | 178.05 | open |
| drift at 20.75 GHz, the chosen code (deg) | at most 10 | 0.52 | 2.06 | 1.32 | 328.86 | open |
| codes that start on their own | at least 2 | 4 | 1 | 3 | 4 | open |
| worst drift of the band at fast and 125 C (deg) | at most 10 | | | | 1534.48 (no code holds) | open |
| output envelope change over the judged window (%/ns) | at most 1 | 0.179 | 1.143 | 0.040 | 0.057 | open |
| vb_hg slope over the judged window (mV/ns) | at most 3 | 2.970 | 9.277 | 6.601 | 2.811 | open |
| locked at 20.0 GHz with en and trim from tripler_ctrl (deg, cosim) | at most 10 | 0.54 | 0.63 | 1.15 | 0.54 | met |
| trim code on the pins as en rises (cosim) | the lock bench's code | 1 | 0 | 1 | 3 | met |
| model's worse lock edge against the transistors' (% of their lock range, model bench) | at most 10 | 3.94 | | | | met |
| model's lock edges at the lock bench's code (GHz of input, fit bench, model) | below 19.5 and above 20.5 | 19.322 and 20.976 | | | | met |
| failed checks of tripler_ctrl's bench around the model (logic) | 0 | 0 of 389 | | | | met |
| unknown outputs of tripler_ctrl under and after reset (logic) | 0 | 0 | | | | met |
| route violations of tripler_ctrl after detailed routing (flow) | 0 | 0 | | | | met |
| worst setup and hold slack at slow and fast, 5% derate (ns, flow) | at least 0 | 12.822 and 0.100 | | | | met |
| vb_hg settled after enable, against a final value at rest (ns) | at most 1 | still moving | still moving | still moving | 2.747 | open |
| vb_hg driver's loop phase margin (deg, bias_loop bench, schematic) | at least 45 | 46.3 | 46.3 | 51.7 | 45.6 | met |
| generator, oscillator tail and buffer tail at half current after enable (ns, bias bench, schematic) | at most 5 | 1.63, 0.84, 0.95 | 2.19, 1.15, 1.29 | 3.06, 1.09, 1.24 | 1.21, 0.62, 0.72 | met |
| injection ratio K (inject bench, schematic) | 0.5 to 0.9 | 0.39 | 0.34 | 0.48 | 0.35 | open |
| loaded tank Q at code 3 (tank bench, schematic) | at least 3 | 3.59 | 3.17 | 3.19 | 3.93 | met |

At typical the transistors' edge search gives 19.352 and 21.043 GHz of input at code 1, against the model's 19.322 and 20.976 GHz, from 16 lock runs. Near its upper edge the transistors read locked at 21.046 GHz beyond an unlocked trial at 21.039 GHz, and the search closes such a zone when it is at most 20 MHz wide (see the note on the fuzzy lock edge). The model fitted at the other corners (make model-corners) and its band against input power (make band-power) are in the datasheet. At slow the model's band is half as wide as the transistors'.

The codes span about 7 GHz at one corner, and the free-running frequency at one code spreads by about as much between slow and fast, because every capacitance of the tank moves with the corner while the coils do not. Under drive the locked band sits 2 to 2.5 GHz below the free-running frequency. At slow only code 0 starts, 4.5 ns after enable, and slow's swing is the narrowest margin of the design: 342.5 mVpp at 20.5 GHz. Fast's band is the narrowest: it misses 19.25 and 20.75 GHz, and at fast and 125 C no code holds 19.5 to 20.5 GHz. The corner plan works these figures through Adler's relation, the notes on the extracted core and on its start at slow give the retune for the drawn core, and the corner crossings document gives the runs at the crossings of the ranges.

## Running it

Two commands do all the set-up on a fresh machine of this kind (ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with its flow scripts, signoff and the IHP SG13G2 kit under $PDK_ROOT come with it):

```
make sim-lock          # the whole IP at the typical corner: code choice and the three inputs
bash .ci/run           # installs the packages, builds the netlists and the layout, runs pytest and signoff
```

`make layout` draws the core in Magic and writes build/layout/tripler_core.mag and .gds, with the LVS schematic build/tripler_core_lvs.spice. `make extracted` writes build/layout/tripler_core_sim.spice, signoff's extraction of the core (`signoff extract`, which refuses a layout that does not match) with the parallel fingers of each device joined by layout/merge_fingers.py. `make sim-NAME` runs any bench at one corner (`CORNER=slow make sim-freerun`), on signoff/tripler.toml or, for a block bench, signoff/tripler_blocks.toml, prints all its figures and exits non-zero while a row that it judges is missed; `make sim-lock` also runs the hbt_vce condition at 125 C. The lock bench runs two ngspice processes at once within a corner, and TRIPLER_JOBS sets another count. `make netlists` writes the leaf netlists from the xschem schematics into build/xschem. `make test` runs the pytest cases of the measurement package. `make crossings` runs each block bench and the lock bench once at the crossings of the ranges, outside CI. `make flow` takes tripler_ctrl through the stock OpenROAD flow and prints its route violations and worst slacks. `make model` runs the model bench at typical (the fit and the transistors' edge search), `make model-corners` the fit at every corner, `make logic` the logic bench, and `make band-power` the model bench at four input powers with its plot. `make check` runs pytest and the three sign-off configurations. `make devices` runs the device bench (bench/devices.sp) at typical, fast, slow and slow_cold and prints the transit frequency and fmax of one tank-pair npn13G2 and of the fastest sg13_lv_nmos width at the same current and voltage. The bench has no row, so signoff/tripler_blocks.toml lists it but `signoff run` does not run it. `make plots` runs every script in doc/plots. It makes the layout and the freerun run at typical itself, and a script whose run is missing (`make sim-lock`, or a whole `signoff run signoff/tripler.toml` for the free-running frequencies) stops the target with the command that makes it.

## Sign-off

The project needs signoff, the sign-off tool installed on these machines. Only the last line SIGNOFF PASS of a run is signed off. SIGNOFF OPEN means that every failure is on signoff/pending, which lists each open row with its reason and best figure, and each part not built yet. Three configurations hold the design:

| configuration | kind | judges |
|---|---|---|
| signoff/tripler.toml | models | the whole IP on the extracted core at every corner (lock, freerun, cosim), HRR2 under mismatch on the schematic (mismatch), the model at typical (fit, model), tripler_ctrl (logic, flow); the specification's rows (signoff/tripler.limits.toml, a locked copy) and the project's own |
| signoff/tripler_blocks.toml | models | the leaf blocks on the schematic with the drawn core's wire loads (hg, inject, tank, buf, bias, bias_loop) |
| signoff/tripler_core.toml | analog | the drawn core alone: DRC, LVS and one row on its extracted netlist |

signoff/tripler.toml lists tripler_core with its layout and names build/layout/tripler_core_sim.spice as its extracted netlist. Magic writes every finger of a device as an instance of its own, 210 in this core; joined into 52 instances with m, the free-running deck ran in 82 s instead of 251 s at typical and gave the same frequency and amplitude to five digits. signoff checks that this netlist matches the schematic and holds Magic's capacitance. The leaves stay in its cell list for the mismatch bench, which puts the core's schematic level (spice/tripler_core.spice) over them.

Five planted faults, each a patch that signoff applies to a copy of the project, show that the rows catch a designer's slip:

| fault | configuration | slip | caught by |
|---|---|---|---|
| core_enable_to_vss | signoff/tripler.toml | the core's enable pin wired to vss at the top level | freerun_amplitude |
| trim_lsb_size | signoff/tripler.toml | the trim LSB capacitors drawn at the MSB's size, in the schematic and the layout | not caught on this version, a listed miss on signoff/pending: with the leads the model's band at code 1 still reaches 20.64 GHz |
| notch_leg_size | signoff/tripler.toml | the notch's legs drawn at 160 fF instead of 1.6 pF | model_band_low: the model fitted to that circuit has no band over the inputs |
| trim_gated_by_request | signoff/tripler.toml | tripler_ctrl's trim register gated by the sampled request instead of by en | logic_bench |
| hbt_base_own_side | signoff/tripler_core.toml | each HBT's base drawn to its own collector's tank node | LVS |

The clean-clone run of `.ci/run` on this version (commit a9f22ad) took 30.2 minutes of wall time and 194 CPU minutes of user time on 8 cores, with the three configurations side by side: the spec check of signoff/tripler.toml 1562 s and its faults 219 s, signoff/tripler_blocks.toml 124 s and signoff/tripler_core.toml about a minute, as signoff reported them. An earlier clean-clone run (commit 407b3f0) gave the same figures in 30.6 minutes and 196 CPU minutes. Its figures are those above. The lock bench's two band edges, its 125 C run at fast, where both ranked codes fail the band, and the longer mismatch and cosim runs added most of the 40 CPU minutes over the last version. Longer runs are make targets outside CI: make crossings, make model-corners, make band-power and make devices, none of which was run on this version.

## Layout

layout/tripler_core.tcl draws tripler_core as one cell with the kit's Magic device generators and the kit's npn13G2 cell. The generator and cascode pairs are each split into two halves on a common centroid (A B B A) about the core's vertical axis, and the oscillator pair, its tail and the trim switches, capacitors and resistors are mirrored about the same axis. The cascode is drawn with its gate row underneath, so that only the tank lies above its drains. Each HBT sits over its own side's cascode drains, and Metal4 risers drop from its collector and base onto the drain bars. The two tank nodes cross the axis on Metal5 bridges of their own, tp just over the drain bars and tn near the HBT bases, and the trim capacitors' top plates are strapped on TopMetal1 to the collector risers. Between the generator and the cascode six Metal3 tracks carry xp, gp, the two cascode gates, gn and xn. The order reads the same from either end with p and n swapped, and the x and cascode gate tracks span mirror images of their twins, so each x node sees the same neighbours. xn runs straight from the generator drains to the cascode sources. The bias sits under the input capacitors as a PMOS row and a mirrored NMOS row around a channel with one Metal4 track a net. Its device table follows build/xschem/tripler_bias.spice and must be redrawn when that netlist changes. Magic writes rppd without EXTBlock, so layout/extblock.py adds it to the GDS.

The extraction is capacitance only, and this core's RF paths are single via cuts a level: about 38 ohm in each HBT collector and base lead and 31 ohm in each emitter lead at the kit's 9 ohm a cut. No whole-IP figure of this version carries that resistance, and signoff/pending lists it (wiring_resistance). With it lumped at the oscillator HBTs' collector, base and emitter, no code starts at slow, where the output follows the input only as the tank's forced response, and codes 2 and 3 stop starting at typical, so the drawn core misses the start-up row at slow (see the note on the wiring resistance). The corner plan budgets each path's resistance against slow's start margin (1 to 3 ohm). A redraw to that budget, whose script wrote each path's resistance from its own cuts and squares into a table, met every budget but added 15 fF to each tank node and 21 fF to each x node, so that typical no longer locked 19.5 GHz at any code; it was reverted and stays in the project's history (see the note on the wiring capacitance). layout/lump_wiring.py, with its pytest cases, is the step that puts such a table into the extracted netlist: each path moves one pin of the devices that it selects onto a node of its own, joined to the path's hub by the path's resistance.

`signoff run signoff/tripler_core.toml` checks the drawn core alone: the kit's DRC deck, LVS against the leaf netlists without the cparasitic wire-load estimates, and the tank_current row on the extracted netlist at the four corners. Its planted fault (tests/faults/hbt_base_own_side.patch) draws each HBT's base to its own collector's tank node and is caught by LVS. doc/plots/layout_plot.py writes doc/plots/tripler_core_layout.png.

`make wiring` extracts the core and prints the wiring capacitance from layout/wiring_report.py, each p net beside its n twin. Most of what remains is the device generators' own metal, which no routing removes. The finger strips of the two cascode halves put about 6.6 fF between each tank node and its x node, and the generator's strips and the cascode gate capacitor's bottom plate put about 23 fF between each x node and vss.

| figure | value |
|---|---|
| size | 107.65 um x 106.27 um |
| DRC (kit's KLayout deck) | no violation |
| LVS | 74 devices and 17 ports match |
| wiring capacitance, all nets | 557.6 fF |
| wiring capacitance on tp and tn | 12.97 fF and 12.49 fF |
| wiring capacitance between tp and tn | 0.81 fF |
| wiring capacitance on xp and xn | 41.21 fF and 40.42 fF |
| dc current into tp and tn, en high, no input | 1.071 mA (slow_cold) to 1.622 mA (fast), limit 0.6 to 1.6 mA (open at fast) |

## Control logic

tripler_ctrl (rtl/tripler_ctrl.sv) samples en_req and trim_req on the 50 MHz clock. Its trim register takes the sampled code only while en is low, en rises one cycle after the register holds the request and falls one cycle after en_req is sampled low, and ready rises 16 cycles after en and falls on the edge that lowers en. Reset is asynchronous and active low and leaves en and ready low and trim at code 1. The logic bench (bench/logic.py) runs bench/tb_tripler_ctrl.sv, which drives the controller around the model through reset, enables at every code, requests changed while enabled, dropped enables and resets mid-run, with 389 checks, and bench/tb_tripler_ctrl_reset.sv, which holds reset with unknown and changing inputs and with the clock running and stopped and counts unknown outputs. The cosim bench puts tripler_ctrl in the whole-circuit run at each corner through d_cosim, clocked at 1 GHz so that its sequence takes 1 to 2 ns of the run (see the note on the logic in the whole-circuit run); the lock bench keeps its ideal en and trim sources.

tripler_ctrl goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) by flow/run.sh, from rtl/tripler_ctrl.sv (Yosys with read_slang) to a routed, filled and streamed design in build/flow. flow/config.mk holds the design configuration and flow/tripler_ctrl.sdc the constraints. The flow repairs timing at its slow and fast corners together. Its `make lvs` target fails as installed and is not run. flow/slack.tcl then times the final design in two OpenROAD sessions, one with the slow Liberty (1.08 V, 125 C) and one with the fast (1.32 V, -40 C), each with the flow's SPEF and the SDC as committed. The SPEF is the flow's own OpenRCX extraction with the platform's nominal rules, at both corners. `make flow` runs the bench through signoff.

The SDC clocks clk at 50 MHz (20 ns) with 0.2 ns of setup and 0.05 ns of hold uncertainty, and derates every cell and net by 5%, early and late. The ports are driven from and read by the chip's own 50 MHz registers, so every input (rst_n included) and every output has 6 ns at most and 0 ns at least, counted from the mean clock arrival at the block's registers once the tree is built. Inputs are driven by sg13g2_buf_4, and each output carries 10 fF. Setup slack includes the recovery checks of rst_n, and hold slack its removal checks.

| figure | slow | fast |
|---|---|---|
| worst setup slack | 12.822 ns | 13.393 ns |
| worst hold slack | 0.320 ns | 0.100 ns |

Detailed routing leaves no violation, and no net breaks the antenna rule.

The final netlist has 12 registers among 55 cells, on a die of 94.1 um by 94.1 um. The stock power grid needs a core about 60 um wide for its TopMetal1 straps, so the core is sized at 25% utilisation. A `signoff sim` of the flow bench alone took about 2 minutes of wall time on two cores, most of it in detailed routing.

## Benches

lock, freerun, cosim, mismatch, fit, model, logic and flow are benches of signoff/tripler.toml, core is the bench of signoff/tripler_core.toml, and the others belong to signoff/tripler_blocks.toml. The whole-IP benches share their surroundings (bench/tb_tripler.spice); lock, freerun and mismatch drive en and trim from the ideal sources of bench/tb_pins.spice, and cosim drives them from tripler_ctrl (bench/tb_ctrl.spice).

| bench | kind | what it does |
|---|---|---|
| lock | command, bench/lock.py | four free-running runs (input off, seeded source noise, enable at 0.2 ns, 6 ns past enable), then the three inputs at the chosen code to 7.2 ns, two ngspice runs at a time; tags its figures extracted when the core in its netlist is flat |
| freerun | deck | the whole IP free-running at the nominal code, on the extracted core; the target of the planted fault core_enable_to_vss |
| cosim | command, bench/cosim.py | the whole IP from reset with tripler_ctrl in Icarus (ngspice's d_cosim) driving en and trim through two kit inverters a pin, 20.0 GHz at the lock bench's code for the corner, one run a corner to 7 ns after en; drift, trim code on the pins before en, en's rise time and the lock time after en. The input is then cut and the run goes on 0.55 ns, and drift and lock time are given only if the tank keeps oscillating on its own (tripler.cut, see the note on the forced tank) |
| mismatch | command, bench/mismatch.py and bench/mismatch.sp | 20.0 GHz at the lock bench's trim code at typical on the schematic core, one mismatch sample a run; no HRR from an unlocked sample. The input is cut at 7.2 ns, and a sample whose tank does not keep oscillating on its own for the next 0.55 ns gives no drift or HRR |
| flow | command, bench/flow.py | tripler_ctrl through the kit's stock OpenROAD flow (flow/run.sh), once: violations left after detailed routing and the worst setup and hold slack at slow and fast |
| fit | command, bench/model.py --fit-only | the model's block runs at each corner on the extracted core: the four free-running runs, the tail current, the injected current at 0 and -3 dBm, the generator's gate bias that draws the driven DC current, and the tank's impedance at each code; then the model in Icarus gives its lock edges at the code that the lock bench takes |
| model | command, bench/model.py | the fit at typical, then the transistors' edge search about the model's edges (both ends of each bracket first, widened while they agree, split in thirds to 10 MHz, four lock runs at a time) |
| logic | command, bench/logic.py | tripler_ctrl's self-checking bench around the model and its reset test, in Icarus |
| hg | deck | generator behind 25 ohm legs into the cascode: quiescent current, current under drive, third harmonic |
| inject | deck | x-node impedance at 20, 40 and 60 GHz, short-circuit injection current and K |
| tank | deck | loaded tank Q at trim codes 0 and 3 with every load |
| buf | deck | buffer swing, base-collector and collector-emitter voltages, input capacitance |
| bias | deck | bias currents, settling time, off current, and the time each branch takes to reach half its current |
| bias_loop | deck | loop gain of the vb_hg driver, opened at its sense input by voltage and current injection, with the generator gates as the load: phase margin and unity-gain frequency |
| core | deck | the drawn core alone with en high and no input: direct current into the tank nodes |
| devices | deck with post, bench/devices.sp and bench/devices.py | fT and fmax of one tank-pair npn13G2 and of the fastest sg13_lv_nmos at the same current and voltage; no row, run by make devices |
| band_power | command, bench/model.py --powers | the model bench at -6, -3, 0 and +3 dBm (bench/sweeps.toml), outside CI: make band-power |

## Measurement package

tripler/ runs the whole-IP decks of the lock, model, cosim and mismatch benches (tripler.ngspice), reads ngspice raw files and computes the harmonic levels and HRR of each output leg, the phase drift against three times the input, lock and start-up times, and lock-range edges. tripler.cut judges whether the tank keeps oscillating once the input is cut. tripler.model fits the model's parameters (the tank's peak and loaded Q, the injection ratio) and runs the bracketed edge search, tripler.icarus compiles and runs the logic benches, and tripler.twoport takes fT and fmax from two-port admittances. Every printed figure carries its source (model, schematic or extracted). It reads raw files with spicelib, a maintained reader of SPICE raw files, and uses numpy; tests/ holds its pytest cases.

## Documents

- doc/design_review.rst: the findings of the design review and the run that covers each.
- doc/corner_plan.rst: the corner plan, worked through Adler's relation.
- doc/corner_crossings.rst: each block's bench at the crossings of the ranges (make crossings), misses included.
- doc/datasheet.rst: the reference manual: ports, operating conditions, trim procedure, results at every corner, the model, the control logic, the device choice and the phase noise estimate.
- doc/notes/: one note for each design failure, with its cause and fix, among them the model band at slow and the logic in the whole-circuit run.
