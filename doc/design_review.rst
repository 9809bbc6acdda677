Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, a second review of the plan added cases S1 to S3, and
the corner plan (see the corner plan) was reviewed the same way, which added C1 to C5.
W1 to W11 came from a review of the drawn version against the whole of the
specified ranges, read from the netlists, the benches, the layout and runs of
the project's own decks. D1 to D9 came from the review of the corner plan's
sections on the leads, the wiring and the whole range, and X1 from building it.
E1 and E2 came from runs of the project's decks and testbenches at cases that
no bench of this version runs.
Each finding below gives the failing case, its severity, the fix taken into the
plan or the design, and the test or run that covers it. Results are from the
clean-clone run of .ci/run on this version, the whole IP on the extracted core
and the blocks on the schematic, unless another run is named.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 36

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R1
     - a 2 mA tail and half the injected current lost in the x nodes give K of
       0.2 to 0.42 and too narrow a lock range
     - blocks the specification
     - K budgeted at the tank nodes; the x nodes made parallel-resonant at
       60 GHz by the notch; gate coils raise the injection (C3)
     - inject bench prints Iinj, Iosc and K: K = 0.38 at typical, 0.33 at slow,
       0.47 at slow_cold and 0.34 at fast, below the plan's 0.5 (row
       injection_ratio, open after three attempts; the 1.15 mA tail that the
       extracted core needs at slow lowered it). The band locks at every corner
       all the same (locked_band 0.84 to 3.35 deg, extracted). The model bench's
       edge search is not built
   * - R2
     - a single-ended notch resonates the x nodes in common mode near 40 GHz
     - costs margin
     - differential notch, with a 20 kohm DC return for its inner nodes
     - inject bench, every corner: differential 1.5 to 2.0 ohm at 20 GHz, 8.0 to
       9.2 ohm at 40 GHz and 35 to 42 ohm at 60 GHz; common mode 76 to 81, 39 to
       42 and 27 to 29 ohm, falling with frequency with no resonance
   * - R3
     - 0.6 mA of third harmonic needs a class-C bias about 50 mV below threshold
     - blocks the specification
     - class C at about 90 uA quiescent, bias from a threshold-tracking replica
     - hg bench: quiescent 76 to 97 uA a side (row generator_quiescent, met),
       third harmonic 425 to 524 uA with the gate coils (row generator_third, met
       against the project's 200 uA; the plan's 0.6 mA is not reached, see the
       note on the injection ratio)
   * - R4
     - a dead oscillator driven by the injected harmonic alone passes the lock and
       swing rows
     - blocks the specification
     - free-running runs from enable at every corner; t_lock is the later of the
       free-running start and the lock. The lock bench gives no drift or t_lock at a
       code whose free-running run did not start, and no HRR or swing from a run
       that is not locked (tripler.figures.band_figures)
     - planted fault core_enable_to_vss (the core's en pin wired to vss at the top
       level) fails freerun_amplitude (faults check, caught); pytest cases of
       band_figures. The case also occurs for real
       at slow and slow_cold, where the drift reads locked; the lock bench at slow
       (signoff sim, lock bench) now prints no drift or t_lock there
   * - R5
     - a 1 GHz beat reads 0 degrees over 1 ns from end minus start
     - blocks the specification
     - drift is maximum minus minimum of the unwrapped phase in each of the last
       two 1 ns windows; too few crossings give no figure
     - pytest: 1 GHz, 0.25 GHz and -1 GHz beats read unlocked, half and two thirds
       of the reference read unlocked, an empty or short waveform raises (pass)
   * - R6
     - 0.5 pC through the 100 uA reference takes 3.6 to 5 ns at enable
     - blocks the specification
     - vb_hg from a driver with gain; Rb 500 ohm with 1 pF; Rg Cc 0.23 ns
     - lock bench, extracted: started and locked 2.28 to 4.58 ns after enable over
       the corners (row startup, met at every corner); vb_hg settles in 2.7 to
       5.9 ns. The project's 1 ns settling rows (bias_settling, bias_start) miss
       at every corner and are open, with four recorded attempts in the note on
       bias settling. The vb_hg driver's loop is a bench of its own (bias_loop,
       phase margin 45.5 to 51.7 deg), and the bias bench shows each self-biased
       branch leaving its zero-current state after enable
   * - R7
     - the Rg Cc window has zero width
     - cosmetic
     - Rg Cc between 0.15 and 0.3 ns
     - cascode size comment: 1.2 kohm and 190 fF give 0.23 ns at typical, 0.19 ns
       with the bcs and 0.28 ns with the wcs resistor and capacitor corners
   * - R8
     - at slow_cold the HBT Vbe leaves the tail about 0.12 V
     - costs margin
     - Nx 1, tail of 114 um (about 1.15 mA) at l = 0.5 um
     - lock bench from enable with no input, extracted: code 1 starts 2.51 ns after
       enable at slow_cold and code 0 4.58 ns after it at slow. The tail's Vds was
       not printed, so the saturation margin at 0.1 V is shown only by the start
   * - R9
     - a 1.5 mA buffer tail forward-biases the base-collector junction by 0.7 V
     - costs margin
     - buffer tail 12 fingers, about 0.6 mA
     - lock bench prints vbc_max_v: 0.339 V at typical, 0.469 V at fast, extracted
       (row hbt_vbc, met; the buffer's tail is now 14 fingers, about 0.7 mA); buf
       bench 0.29 to 0.42 V (row buffer_vbc, met)
   * - R10
     - switch loss lowers the loaded Q at the high trim codes
     - costs margin
     - Q taken for each code from a tank run with every load
     - tank bench (phase slope at the peak), schematic with the drawn core's wire
       loads: Q at code 3 is 3.33 at typical, 2.93 at slow, 2.95 at slow_cold and
       3.67 at fast (row tank_q, open: the larger trim MSB that fast's band needs
       kept its switch, and a wider switch cost slow's band)
   * - R11
     - drive strength moves K by 2.6 times over the corners, past 1 at fast
     - blocks the specification
     - K between 0.5 and 0.9 at every corner; bias tracks threshold
     - inject bench: K 0.33 to 0.47 over the corners, never near 1 (crossings in
       the corner crossings document). The model stops with an error at K of 1 or
       more (pytest on the model in Icarus), and the fit bench gives K 0.28 to 0.47
       on the extracted core
   * - R12
     - the runs start with en low and the HBTs at zero current, where self-heating
       stalled ngspice at -40 C
     - blocks the specification
     - self-heating kept where the runs converge
     - the lock bench runs from en low with self-heating on at every corner,
       slow_cold and fast included, and converged at each. A stop at the enable edge ("timestep too small")
       was met instead and cured by rshunt = 1 Tohm, and again with the gate coils
       at fast, cured by gmin = 1e-11 S (see the note on the stop at the enable
       edge). The comparison of selft 0 and 1 at typical was not run
   * - R13
     - the plan's CI cost exceeds 120 minutes on 2 cores
     - blocks CI on 2 cores
     - code from short free-running runs, then three long runs; faults aim at the
       freerun bench
     - CI on 8 cores: 23.5 minutes of wall time, 154 CPU minutes (see the end of
       this document); the model bench's edge search is bracketed about the
       model's edges and took 16 lock runs
   * - R14
     - a listed parent hides its children's layout
     - blocks the specification
     - once drawn, tripler_core replaces its four leaves in the cell list
     - the core is drawn (layout/tripler_core.tcl) and passes DRC, LVS and its
       own row in signoff/tripler_core.toml; in signoff/tripler.toml the lock and
       freerun benches list tripler_core with its layout, and the leaves stay
       listed only for the mismatch bench, which the specification holds on the
       schematic
   * - S1
     - an edge search bracketed narrower than the tolerance cannot fail
       model_edges
     - blocks the specification
     - simulate both bracket ends first, require one locked and one unlocked,
       widen until they differ, else no figure
     - model bench: tripler.model.search_edges simulates both ends of each
       bracket first, doubles a bracket whose ends agree at most four times and
       gives no figure after that (pytest: a band wider than every bracket raises,
       and a band 0.4 GHz wider than the model's is found by widening). At typical
       the search took 16 lock runs and put the model's worse edge 4.55% of the
       transistor lock range away
   * - S2
     - a start measured in a kicked free run with en already high misses an
       oscillator that starts late after enable
     - blocks the specification
     - the free-running runs step en and last 6 ns past it; the amplitude must be
       steady over the last 1 ns
     - lock bench: en rises at 0.2 ns and the free runs end at 6.2 ns;
       tripler.lock.start_time raises unless every cycle of the last 1 ns is within
       10% of the mean (pytest: a still-growing sine raises)
   * - S3
     - no bench judges the binding rows on the extracted core
     - blocks the specification
     - the lock bench instantiates the extracted tripler_core once drawn; the rows
       count only when tagged extracted
     - the lock bench reads its netlist and tags its figures extracted when the
       core in it is flat; every binding row of signoff/tripler.toml but HRR2
       under mismatch prints extracted in this version
   * - C1
     - the corner spread at one code is about 8 GHz (slow 60.4 GHz, fast about
       68.5 GHz at code 0), not 6.3 GHz, so four codes 2.1 GHz apart leave fast
       2.2 GHz off and need fL of 3.75 to 4.0 GHz
     - blocks the specification
     - trim step widened to about 2.9 GHz (2.6 and 3.7 um trim capacitors, the
       MSB later 3.85 um for the extracted core), tank coils 90 pH and 77 pH on
       the extracted core, codes ranked against 62.5 GHz
     - lock bench at every corner: the free-running frequency of each code and
       the code taken (README results)
   * - C2
     - K of 0.4 gives fL of 2.9 GHz only at Q 4.5; at the plan's highest Q (4.8)
       fL is 2.73 GHz
     - costs margin
     - injection raised further (C3) and the band checked by lock runs rather
       than by the budget
     - tank bench Q at every corner; locked_band at every corner
   * - C3
     - a gate coil of Q 3 with the 500 ohm bias resistor at the gate raises the
       third harmonic far less than the coil's reactance suggests, and a faster
       bias through a lower resistor damps it further
     - blocks the specification
     - vb_hg enters at the capacitor side of each gate coil, so the resistor sits
       near 25 ohm and the coil carries the gate's DC; the generator stays at 120 um
     - inject bench: Iinj 233 uA at typical against 168 uA with the resistor at
       the gate (scratch deck); hg bench third harmonic 382 to 436 uA a side over
       the corners (see the note on the gate coil damped by the bias resistor)
   * - C4
     - the smallest cap_cmim (about 2.1 fF) cannot follow the HBT's
       base-collector capacitance over the corners (1.70 to 2.03 fF); at the
       passive-against-transistor crossing the tank's Q would rise to about 5.3
     - costs margin
     - neutralisation by the base-collector junction of an unused npn13G2 of the
       same size, which follows the HBT corner
     - tank bench deck with the dummies at the four corners and at ss with bcs and
       ff with wcs passives: Q 3.7 to 4.6 at code 0 (scratch runs); tank bench at
       the crossings (make crossings)
   * - C5
     - with the gate coils the generator draws about 2.2 mA a side under drive,
       so the change adds about 5 mW, not the plan's 1.5 mW
     - cosmetic
     - budget corrected in the corner plan; still under 16 mW
     - power row of the lock bench at typical
   * - W10
     - at fast the cosim bench's ngspice log warns that four rppd resistors of
       the extracted core (x61, x71, x122, x172) exceed the model's vmax, while
       the mirror of x172 (x222) does not, and at slow x222 warns as well
     - cosmetic
     - none in the circuit: vmax is a warning threshold of r3_cmc on the
       voltage against the body, which the kit leaves at 9.9e9 V, and the lines
       come from the operating point's diverged Newton iterations (nets above
       1e60 V), which the linear solver, not the resistor, places on one side
       or the other
     - scratch copy of the cosim deck at fast with vmax at 1.5 V: every warning
       before the initial solution and none in the transient, at most 535 mV
       across a resistor and 1.374 V against vss, and 0.77 mA/um in the 1 ns
       after enable against the kit's 1.2 mA/um (extracted; see the note on the
       resistor voltage warnings)

   * - W4
     - a dead oscillator driven by the injected harmonic passes the mismatch and
       cosim benches, which run no free-running case: at slow, code 1 reads
       1.07 deg, 357 mVpp and HRR1 48.8 dBc
     - blocks the specification
     - each run cuts its input where it used to stop and runs 0.55 ns on; drift,
       HRR and lock time come only from a run whose tank then keeps oscillating
       on its own (tripler.cut.runs_on_its_own, see the note on the forced tank)
     - scratch copy of the cosim deck at slow, code 1, extracted: share 0.251,
       change 0.732, 58.96 GHz, so no drift_20g0_deg and no lock_ns (caught);
       cosim bench at typical and slow and the mismatch bench with 2 samples at
       typical (signoff sim) pass the proof with shares of 0.632 to 1.000;
       pytest: a sustained sine passes, a 0.05 ns ring-down and a 1.2 ns decay
       fail, short, empty or garbled waveforms raise, and the verdict does not
       depend on the tank's sign or the order of the window and band
   * - W1
     - at ff transistors with wcs passives, 1.20 V and 125 C no code holds the
       band: the codes free-run at 65.6, 63.4, 60.3 and 58.4 GHz and the best,
       code 2, misses 20.5 GHz
     - blocks the specification
     - the corner plan's whole-range section: the band needs fL of 4.3 GHz at
       every condition, which a fixed tail does not give; an amplitude loop is
       the next architecture step
     - not run on this version (make crossings was not run); pending
       crossing_band_hot
   * - W2
     - at slow only code 0 starts, so a die trimmed at -40 C on code 1 loses
       its oscillator at 125 C
     - costs margin
     - row codes_started (at least two codes start) at every corner; the
       amplitude loop would let slow take a larger tail
     - lock bench: codes_started printed at every corner; 1 at slow (pending
       codes_started)
   * - W3
     - at slow the lock runs end before the circuit settles, and settle_ns took
       the run's last 50 ps as the final value
     - costs margin
     - settling is judged against a final value that moves less than 0.2% of
       itself a ns over the last 1 ns (tripler.settling), and rows
       lock_window_envelope (output envelope at most 1 %/ns) and
       lock_window_bias (vb_hg at most 3 mV/ns in either of the last two 1 ns
       windows) judge the lock window
     - pytest tests/test_settling.py (an exponential, a ramp still moving at 7
       mV/ns, both signs); lock bench at every corner in the signoff run of
       this version
   * - W5
     - the band moves up and narrows as the drive falls: at -3 dBm the
       transistors lock 20.20 to 20.80 GHz
     - costs margin
     - none in this version; the amplitude loop and a larger K are the levers
       (corner plan)
     - not run on this version (make band-power); pending model_power keeps the
       last version's figures
   * - W6
     - the drawn paths put about 38 ohm in each HBT collector and base lead and
       31 ohm in each emitter lead, which the capacitance-only extraction does
       not see and which stops the oscillator at typical code 1
     - blocks the specification
     - resistance budget in the corner plan; a layout script that writes each
       path's resistance from its own cuts and squares; layout/lump_wiring.py
       lumps that table into the extracted netlist. A redraw met every budget
       (1.6 to 2.7 ohm) but added 15 fF to each tank node and was reverted
     - pytest tests/test_lump_wiring.py; the redraw's runs in the note on the
       wiring capacitance; this version's paths lumped at the oscillator HBTs
       (scratch, extracted): no code starts at slow, codes 2 and 3 stop at
       typical (pending wiring_resistance)
   * - W7
     - single via cuts and 0.4 um Metal1 carry the emitter, tank and vss
       currents against the LEF's 0.4 mA a cut and 1 mA/um
     - costs margin
     - the redraw sized every path by the LEF with at least 3.6 times margin;
       at 125 C the limits halve and the tank paths carry the cascode's 2.2 mA
       as well (D6)
     - the redraw's layout log (reverted); open with W6
   * - W8
     - the p and n halves are balanced by hand: different bridge shapes for tp
       and tn, copied HBT offsets, extracted tp 12.97 against tn 12.48 fF
     - costs margin
     - the redraw drew everything from the cascode drains up by one loop over
       both sides with mirrored offsets (reverted with W6)
     - open; make wiring prints each p net beside its n twin
   * - W9
     - no contacted substrate rings around the HBT pair, the cascode or the
       bias, and no ties between the generator and the tank
     - costs margin
     - the redraw added rings around the HBT pair and the cascode (reverted
       with W6)
     - open; substrate ties are a layout rule and change nothing in the
       extracted netlist
   * - W11
     - the core's ports are small stubs inside the core and the coils and notch
       join them with no lead; 10 pH on a 77 pH tank coil moves every code by
       about -3.6 GHz
     - blocks the specification
     - every lead is a TopMetal2 strip in spice/tripler.spice with its
       inductance, resistance and capacitance beside it, the tank and buffer
       pairs coupled, and each coil's own value is its total less its lead
     - every whole-IP run of this version carries the leads (lock, freerun,
       cosim, fit, model and mismatch benches); the ports at the edges came
       with the redraw and were reverted with it
   * - D1
     - the resistance budget was weighed against the tank's 2.9 mS loss, while
       slow's start margin is only about 0.3 mS, so budgeted wiring could push
       slow's start past 5 ns
     - blocks the specification
     - the budget table weighs each path in mS against slow's start margin, and
       the cascode drains get 1 ohm
     - the redraw with its table lumped in started slow 4.58 ns after enable
       (note on the wiring capacitance); open with W6
   * - D2
     - five cuts a level give 1.8 ohm only for one via level; a path to
       TopMetal2 crosses six, and the kit's maximum via values are more than
       twice the typical
     - blocks the specification
     - the plan counts every level (about 20 cuts a level at typical for 2 ohm
       to TopMetal2) and asks for one run at slow with the table at the maximum
       values
     - not run: the redraw was reverted before that run
   * - D3
     - tp's and tn's leads run side by side with opposite currents; their
       mutual inductance lowers the tank's inductance by 2 to 4 pH and lifts
       every code by 1.0 to 1.6 GHz
     - blocks the specification
     - tank and buffer leads are coupled pairs (k 0.21 and 0.15 for leads 19.2
       um apart), lead capacitance and skin factor mended, and the coils re-
       centred on the coupled value
     - lock bench at every corner in the signoff run of this version
   * - D4
     - an amplitude loop's set point must lie within about 3% of slow's
       amplitude for both slow's band and the swing row, while a bench-current
       and rppd reference spreads by about 10%
     - blocks the specification
     - the plan asks for a reference ratiometric to the detector
     - not built in this version
   * - D5
     - the model's f0 must be the driven band's centre, not the free-running
       frequency, which lies 2 to 2.5 GHz above it
     - blocks the specification
     - the fit already moves each code's free-running frequency by the tank's
       peak shift under drive
     - row model_edges in the signoff run of this version
   * - D6
     - the LEF's current limits hold at 105 C, not 125 C, and each tank node
       carries the cascode's 2.2 mA under drive as well as half the tail
     - costs margin
     - the plan halves the limits at 125 C and counts the cascode current (at
       least 14 cuts a level on the tank paths)
     - open for the next layout; the reverted redraw checked the limits at 105
       C without the cascode current
   * - D7
     - the plan gave no settling target for the amplitude loop or vb_hg, and
       blamed self-heating for the unsettled window, which moves the phase by
       under a degree
     - costs margin
     - the plan asks for a loop time constant of 0.7 ns or less, and the
       pending reason names the bias loop
     - rows lock_window_envelope and lock_window_bias in the signoff run of
       this version
   * - D8
     - the plan dismissed more injection with K of 0.42 to 0.46, while all of
       the generator's current would give 0.52 to 0.60
     - costs margin
     - figures mended; the x node's loss is named the strongest lever on K
     - fit bench K (0.330 at typical in the last version)
   * - D9
     - ranking the codes against 62.5 GHz with a 2 to 2.5 GHz offset leaves the
       band centre up to S/2 + 0.5 GHz from 60 GHz, more than the 0.3 GHz
       margin, and the plan quoted a range of fL where one value is needed
     - cosmetic
     - one requirement, fL of at least 4.3 GHz for S of 3.1 GHz
     - the corner plan's whole-range section
   * - X1
     - the redraw to the resistance budget added 15 fF to each tank node and 21
       fF to each x node, and put xp and xn at opposite side edges where one
       notch coil cannot reach both
     - blocks the specification
     - reverted; the next layout mirrors each side's cascode beside its HBT so
       that only the cross-coupling crosses the axis, and places the x ports
       together
     - note on the wiring capacitance: typical locked no code over the band
       with the redraw, K 0.283 against 0.330 (fit bench, scratch)
   * - E1
     - a typical die kept on code 1 from 27 C loses 19.5 GHz at -40 C and
       1.32 V, where code 1 also ranks first
     - costs margin
     - the datasheet's trim rule names supply too; code 2 there
     - scratch lock runs, extracted
   * - E2
     - the model file's defaults put its upper lock edge about 29% of the
       transistor lock range away at typical
     - costs margin
     - the documents and the file say to pass the fit bench's values
     - tb_model_edges in Icarus with the defaults, code 1, scratch

CI time
-------

The whole of .ci/run on a clean clone of this version, on 8 cores, took 30.2
minutes of wall time and 194 CPU minutes of user time (from the shell's time),
with the three configurations run side by side. signoff reported 1562 s for the
spec check of signoff/tripler.toml, 219 s for its four planted faults, 124 s
for signoff/tripler_blocks.toml and about a minute for
signoff/tripler_core.toml. The last version took 23.5 minutes and 154 CPU
minutes. The lock bench now runs 19.25 and 20.75 GHz at the code taken, and at
fast and 125 C, where neither ranked code holds the band, it runs both codes'
three inputs before the two edges, which is the longest chain of runs (4
free-running and 8 lock runs). The mismatch and cosim benches run about 0.55 ns longer for the
free-running proof, about 6 to 7% a run. On a machine of 2 cores the 196 CPU
minutes would take about 100 minutes, inside CI's 120 (an estimate; no run on
2 cores was made). The model bench's fit and edge
search run in sequence and end last. The cosim bench clocks tripler_ctrl at 1 GHz: with the
chip's 50 MHz clock each of its four runs spent 20 or 40 ns with the IP off at
the whole-IP step limit, and the whole CI run took 38.8 minutes (a clean-clone
run of the last version, which also fitted the model at every corner in CI). The
whole-IP benches simulate the extracted core with its parallel fingers joined;
with Magic's finger-by-finger netlist each run took about three times as
long (251 s against 82 s for the free-running deck at typical).
