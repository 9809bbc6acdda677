riser-tripler datasheet
=======================

riser-tripler is a 60 GHz local-oscillator tripler for a short-range 60 GHz link
chip in IHP SG13G2. It takes the synthesizer's differential 20 GHz signal and
delivers a 60 GHz output locked to three times the input. A class-C NMOS pair
generates the third harmonic, a capacitively cross-coupled cascode rejects the
even harmonics, and a differential notch across the generator drains shunts the
fundamental before the current is injected into an HBT cross-coupled oscillator
at 60 GHz. The oscillator is pulled into lock by the injected current, so the
output keeps the input's phase, and a tuned common-emitter buffer drives the
next stage. No filter is needed outside the IP.

The IP comes with a real-number SystemVerilog model (model/tripler_model.sv)
for the chip's simulations and with tripler_ctrl (rtl/tripler_ctrl.sv), the
register that sequences the enable and loads the trim code.

Unless another run is named, the figures in this document come from the
clean-clone run of .ci/run on this version. Each figure names its bench and its
source: extracted (the drawn core as Magic extracts it, with the notch, the
buffer and the coils around it), schematic, or model.

Block diagram
-------------

::

   inp ──Cin──Lg──┐                    ┌───────────── vdd ─────────────┐
                  │ tripler_hg   x  tripler_cascode     Lt (75 pH, Q 9)
   inn ──Cin──Lg──┤ M3,M4 ───────┼──── M5,M6 ──────── tp,tn ── tripler_osc Q1,Q2 + 2-bit trim
                  │              │                      │
                  │  tripler_notch across xp-xn         tripler_buf Q7,Q8 ── outp,outn
                  │  (Cg, Lp ‖ Cp, Cg)                  (Lb to vdd, 50 fF a side)
   ibias ── tripler_bias ── vb_hg, vb_osc, vb_buf              en, trim1, trim0

   clk, rst_n, en_req, trim_req ── tripler_ctrl ── en, trim1, trim0, ready

The generator, the cascode, the oscillator with its trim and the bias form the
drawn core (layout/tripler_core.tcl). The notch, the buffer and the seven coils
are outside it. The coils are lumped models with Q of 9 at 60 GHz.

Ports
-----

.. list-table:: tripler
   :header-rows: 1

   * - port
     - direction
     - description
   * - inp, inn
     - input
     - 20 GHz differential input, AC-coupled inside, from a 50 ohm differential
       source
   * - outp, outn
     - output
     - 60 GHz differential output into 50 fF a side
   * - en
     - input
     - enable, 1.2 V CMOS. Low turns off the tails, the generator and the bias
   * - trim1, trim0
     - input
     - tank trim code, static CMOS levels, changed only while en is low. Code 0
       gives the highest frequency
   * - ibias
     - input
     - 100 uA reference current sunk by the IP
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

.. list-table:: tripler_ctrl
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - input
     - 50 MHz clock of the chip's control registers
   * - rst_n
     - input
     - asynchronous reset, active low
   * - en_req, trim_req[1:0]
     - input
     - requested enable and trim code, from registers in the clk domain
   * - en, trim[1:0]
     - output
     - to the IP's en, trim1 and trim0
   * - ready
     - output
     - high 16 cycles after en rises, low with en

Leads
-----

Every figure of this datasheet assumes the coils, the buffer and the notch joined
to the core by these TopMetal2 leads (spice/tripler.spice). Each coil's own value
is its total less its lead, so a floorplan with other leads must move the coils
with them: 1 pH on a tank lead moves every code by about 0.4 GHz.

.. list-table::
   :header-rows: 1

   * - lead
     - length and width (um)
     - inductance (pH)
     - resistance at 60 GHz (ohm)
     - capacitance (fF)
   * - core to tank coil, each side, 19.2 um from its twin (mutual 1.9 pH)
     - 20 by 4
     - 9.4
     - 0.14
     - 1.4
   * - core to buffer base, each side (mutual 1.1 pH)
     - 15 by 2
     - 7.2
     - 0.16
     - 0.8
   * - x port to notch leg, each side
     - 10 by 4
     - 3.6
     - 0.07
     - 0.7
   * - core to gate coil, each end
     - 20 by 4
     - 9.4
     - 0.14
     - 1.4

Operating conditions
--------------------

============================  =====================================================
condition                     range
============================  =====================================================
supply                        1.08 to 1.32 V
temperature                   -40 to 125 C
process corners               typical (tt), slow and slow_cold (ss, worst-case
                              passives and HBTs), fast (ff, best-case passives
                              and HBTs)
input                         19.5 to 20.5 GHz, 0 dBm available from 50 ohm
                              differential (0.316 V peak open-circuit a leg)
load                          50 fF a side
reference                     100 uA into ibias
============================  =====================================================

The corners are slow at 1.08 V and 125 C, slow_cold at 1.08 V and -40 C, and fast
at 1.32 V and -40 C. The collector-emitter limit of the HBTs is judged at fast
and 125 C.

Operation
---------

With en low the bias holds every node at vss and the IP draws about 2 uA besides
ibias (bias bench). After en rises the oscillator tail reaches half its current in
0.6 to 1.2 ns (bias bench), and the oscillator starts and locks 2.3 to 4.6 ns
after enable (lock bench, extracted). The generator's gate bias vb_hg comes from
a feedback amplifier around a replica of the generator device and settles more
slowly than the project's own 1 ns row asks (see Open rows).

The generator's gates are resonated at 20 GHz by 550 pH series coils (531 pH
and two 9.4 pH leads). The bias
reaches each gate through its coil from the node between the input capacitor and
the coil, where the impedance is near the source's 25 ohm, so the bias resistor
does not damp the resonance. The buffer's base-collector capacitance is
cancelled by the base-collector junctions of two unused npn13G2 cross-connected
from each base to the other collector.

Under drive the generator's DC current rises from about 90 uA to about 1.6 mA a
side, which loads the tank, so the locked band sits 2 to 2.7 GHz of output below
the free-running frequency measured with the input off. The model carries this
pull (see Model).

Trim procedure
--------------

The trim code is static and is written only while en is low. tripler_ctrl
enforces this: it loads a new code only with en low, and raises en one cycle
after its trim register holds the requested code. The code to use is the one whose
free-running frequency, measured with the input off, lies nearest 62.5 GHz. If
the band does not hold at that code, the next-nearest code is used. On this
version that is code 1 at typical and slow_cold, code 0 at slow, and code 3 at
fast (lock bench, extracted). At slow only code 0 starts.

A code holds only near the temperature and supply at which it was taken, so the
die must be trimmed at its operating temperature and supply, and trimmed again,
with en low through tripler_ctrl, whenever either moves. The table gives the code
taken at each end of the temperature range (lock bench on the extracted core,
scratch runs of this version). Each entry holds only at its own process, supply
and temperature.

.. list-table:: code taken at each end of the temperature range
   :header-rows: 1

   * - process, passives, supply
     - -40 C
     - 27 C
     - 125 C
   * - ss, wcs, 1.08 V
     - code 1 (codes 0 to 2 start)
     -
     - code 0 (only code 0 starts)
   * - tt, 1.20 V
     -
     - code 1
     - code 1
   * - ff, bcs, 1.32 V
     - code 3
     -
     - none holds 19.5 to 20.5 GHz (code 2 misses 19.5 GHz)

A slow die trimmed cold on code 1 loses its oscillator when it is hot, and a
slow die trimmed hot on code 0 locks cold only if code 0's band still covers the
input, which no run has shown. Supply moves the band as well. A typical die kept
on code 1, the code taken at 27 C and at 125 C at 1.20 V, does not lock 19.5 GHz
at -40 C and 1.32 V. There the procedure still ranks code 1 first, which fails
19.5 GHz, and only its fallback, code 2, holds the band. A fast die kept on the
code taken at 27 C and 1.20 V (code 2) also loses 19.5 GHz at -40 C and 1.32 V,
where the procedure takes code 3 (scratch lock runs of this version, extracted).
A fast die at 125 C has no code, which stays on the pending list
(fast_hot_locked).

An integrator that cannot measure the free-running frequency can run the model
with the fit bench's parameters for the nearest corner (see Model) and take the
code whose band covers the input. Those parameters describe the corner's own
supply and temperature only. The free-running plot gives the frequency of each
code at each corner.

.. figure:: plots/free_running.png

   Free-running frequency of each trim code at each corner, input off (lock
   bench, extracted). Crosses mark codes that do not start. The image is
   generated by doc/plots/free_running.py from the lock bench's logs of a whole
   signoff run.

Results
-------

The whole IP runs on the extracted core at the four corners (lock bench: the
trim code from four free-running runs, then 19.5, 20.0 and 20.5 GHz at 0 dBm).
HRR2 under mismatch is on the schematic, as the specification asks. Locked means
that the output's phase against three times the input moves less than 10 degrees
in each of the last two 1 ns windows of a 7.2 ns run. The mismatch and cosim
benches then cut the input and give a drift, HRR or lock time only from a run
whose tank keeps oscillating on its own after the cut (see the note on the
forced tank).

.. list-table:: whole IP, with the leads, without the core's wiring resistance (clean-clone run of .ci/run on this version)
   :header-rows: 1

   * - figure
     - limit
     - typical
     - slow
     - slow_cold
     - fast
     - bench, source
   * - trim code
     -
     - 1
     - 0
     - 1
     - 3
     - lock, extracted
   * - worst drift of 19.5, 20.0 and 20.5 GHz (deg)
     - at most 10
     - 0.88
     - 2.50
     - 1.80
     - 1.29
     - lock, extracted
   * - drift at 19.25 and 20.75 GHz (deg)
     - at most 10 (project)
     - 1094, 0.52
     - 1.56, 2.06
     - 1.94, 1.32
     - 178, 329
     - lock, extracted
   * - HRR1 at 20.0 GHz, worse leg (dBc)
     - at least 25
     - 56.41
     - 56.50
     - 52.21
     - 57.34
     - lock, extracted
   * - HRR2, worst of 20 mismatch samples (dBc)
     - at least 30
     - 41.27
     -
     -
     -
     - mismatch, schematic
   * - differential output, lowest input (mVpp)
     - at least 300
     - 729.7
     - 342.5
     - 347.1
     - 734.7
     - lock, extracted
   * - enable to started and locked (ns)
     - at most 5
     - 3.292
     - 4.499
     - 3.495
     - 2.480
     - lock, extracted
   * - core, buffer and bias power (mW)
     - at most 16
     - 6.676
     -
     -
     -
     - lock, extracted
   * - highest HBT collector-emitter voltage (V), at 125 C
     - at most 1.5
     -
     -
     -
     - 0.973
     - lock, extracted
   * - highest HBT base-collector forward voltage (V)
     - at most 0.5
     - 0.340
     - 0.251
     - 0.241
     - 0.486
     - lock, extracted
   * - codes that start on their own
     - at least 2 (project)
     - 4
     - 1
     - 3
     - 4
     - lock, extracted
   * - output envelope and vb_hg over the judged window (%/ns, mV/ns)
     - 1 and 3 (project)
     - 0.18, 2.97
     - 1.14, 9.28
     - 0.04, 6.60
     - 0.06, 2.81
     - lock, extracted
   * - locked at 20.0 GHz with en and trim from tripler_ctrl (deg)
     - at most 10
     - 0.54
     - 0.63
     - 1.15
     - 0.54
     - cosim, extracted

At fast and 125 C no code holds the band: code 2 misses 19.5 GHz and code 1
locks none of the three inputs (lock bench, extracted), so that condition has no
swing or start-up figure.

.. figure:: plots/lock_typical.png

   Differential output from enable, and the harmonics of one output leg over the
   last 40 input periods, 20.0 GHz input at typical (lock bench, extracted). The
   image is generated by doc/plots/lock_plots.py from the lock bench's run
   (make sim-lock).

.. figure:: plots/startup.png

   Start-up after enable at typical: the differential tank voltage and its
   envelope, input off, trim code 1 (freerun bench, extracted). The image is
   generated by doc/plots/startup.py (make plots).

Model
-----

model/tripler_model.sv has the IP's pins in real-number form: the input is given
by its frequency (in_freq) and available power (in_power_dbm), the reference by
its current (ibias), and the outputs are the two output legs, the output
frequency (out_freq), the output phase against three times the input
(out_phase_deg) and a flag that the oscillation has reached 90% of its swing
(oscillating). It integrates Adler's phase equation

   dphi/dt = 2 pi ((3 fin - f0) - fL sin(phi)),   fL = (f0/2Q) K/sqrt(1 - K^2),

so that in lock sin(phi) = (3 fin - f0)/fL and out of lock the output beats at
sqrt((3 fin - f0)^2 - fL^2) against three times the input. After en rises the
swing grows to 90% at the start-up time. A code whose free-running frequency is
given as 0 does not start. K of 1 or more stops the simulation with an error.

.. list-table:: model parameters
   :header-rows: 1

   * - parameter
     - meaning
     - from
   * - F0_CODE0 to F0_CODE3
     - free-running frequency of each code under the rated drive
     - free-running runs of the whole IP, input off, moved by the tank's shift
       between the quiescent and the driven generator bias (AC runs, tail off)
   * - Q_CODE0 to Q_CODE3
     - loaded tank Q of each code
     - phase slope of the tank impedance at its peak, driven generator bias,
       tail off
   * - K_RATED, K_SLOPE
     - injection ratio Iinj/((2/pi) Itail) at 0 dBm, and its growth in dB per dB
       of input
     - short-circuit 60 GHz current into the tank held at vdd, at 0 and -3 dBm;
       tail current from two operating points
   * - F0_PULL
     - move of the free-running frequency with input power, Hz per dB
     - the tank's shift at the 0 and -3 dBm generator bias
   * - T_START
     - enable to steady oscillation
     - the free-running run at the chosen code
   * - SWING_PPD, IBIAS_MIN
     - differential output swing, and the least reference current that biases
       the core
     - set by hand to 0.73 Vpp (the lock bench's swing at typical) and 50 uA;
       the fit leaves them at these values

The fit bench makes these runs on the same netlist as the lock bench (extracted
core) and prints the parameters and the model's lock edges at the code that the
lock bench takes. CI runs it at typical, where the specification compares the
model with the transistors, and make model-corners runs it at the other corners.
The model bench repeats the fit at typical
and searches the transistors' edges: each edge is bracketed 100 MHz of input
about the model's, both ends are simulated first, a bracket whose ends agree is
widened by doubling, and the brackets are then split in thirds to 10 MHz, four
lock runs at a time.

The parameters' defaults in model/tripler_model.sv are first-cut values, not the
fit, and with them the model's lock edges at typical lie outside the
transistors' by more than the model row allows. A chip simulation must pass the
fit bench's values for its corner as parameter overrides. make model-corners
prints them at every corner (k_ratio, k_slope_db_per_db, f0_pull_mhz_per_db, and
f0_codeN_ghz and q_codeN for each code) in GHz and MHz per dB, where the
parameters take Hz and Hz per dB. T_START, in seconds, is the lock bench's
start_codeN_ns at the code taken. The table below gives the fitted values of the
code taken.

.. list-table:: model at each corner (fit bench; typical in the CI run, the other corners by make model-corners; parameters from extracted runs)
   :header-rows: 1

   * - figure
     - typical
     - slow
     - slow_cold
     - fast
   * - K at 0 dBm
     - 0.330
     - 0.281
     - 0.467
     - 0.306
   * - pull of the free-running frequency (MHz of output per dB of input)
     - -117.4
     - -123.3
     - -105.1
     - -129.7
   * - code taken
     - 1
     - 0
     - 1
     - 3
   * - f0 under drive at that code (GHz)
     - 60.252
     - 58.564
     - 59.083
     - 60.869
   * - Q at that code
     - 4.152
     - 4.379
     - 4.011
     - 3.729
   * - model lock edges, input (GHz)
     - 19.238 to 20.931
     - 18.864 to 20.179
     - 18.398 to 20.991
     - 19.413 to 21.166

On this version, with the leads, the model fitted at typical gives 19.322 to
20.976 GHz at code 1 and the transistors' edge search 19.352 and 21.043 GHz, so
the model's worse edge lies 3.94% of the transistor lock range away (limit 10%;
model bench in the clean-clone run, 16 lock runs). The table above and the
band against input power below are from the last version, before the leads;
make model-corners and make band-power were not run on this version. At slow the model's band is half as wide as the
transistors', which lock from about 18.2 to 20.85 GHz: the model takes the
oscillator's current from a fully switched pair, which the weak oscillator at
slow is not (see the note on the model band at slow). The model is therefore
conservative there.

The model holds at the rated input and less well away from it. make band-power
runs the model bench at -6, -3, 0 and +3 dBm at typical, code 1:

.. list-table:: lock edges against input power at typical (input, GHz)
   :header-rows: 1

   * - input power
     - model
     - transistors (extracted)
     - edge error
   * - -6 dBm
     - 20.186 to 20.452
     - 20.580 to 20.752
     - 229%
   * - -3 dBm
     - 19.877 to 20.526
     - 20.204 to 20.804
     - 54.5%
   * - 0 dBm
     - 19.238 to 20.931
     - 19.223 to 21.012
     - 4.55%
   * - +3 dBm
     - 16.410 to 23.523
     - no edge within 1.6 GHz of the model's
     -

The band's width follows the transistors' with input power (K grows 2.7 dB per
dB), but its centre moves too little. The transistors' band rises by 0.09
to 0.13 GHz of input per dB below 0 dBm, while the model's pull from the tank's
shift at the driven gate bias gives 0.04 GHz per dB, so the drive moves the tank
by more than its DC current alone. At +3 dBm the fitted slope gives K of 0.83,
far outside the two powers that it was fitted at, and the transistor search
(20 lock runs, every one unlocked from 14.8 to 18.0 and from 21.9 to 25.1 GHz)
found no edge. Use the model near 0 dBm.

.. figure:: plots/band_power.png

   Lock edges against input power at typical, trim code 1: the model fitted at
   typical and the transistors' edge search (make band-power). The +3 dBm search
   found no edge. The image is generated by doc/plots/band_power.py.

Control logic
-------------

tripler_ctrl samples en_req and trim_req on clk. Its trim register takes the
sampled code only while en is low, en rises one cycle after the trim register
holds the sampled request and falls one cycle after en_req is sampled low, and
ready rises 16 cycles after en and falls on the edge that lowers en. Reset is
asynchronous and active low: en and ready go low and the trim register returns
to code 1.

.. list-table:: tripler_ctrl
   :header-rows: 1

   * - figure
     - value
     - run
   * - failed checks of the bench around the model
     - 0 of 389
     - logic bench, model
   * - unknown outputs under and after reset
     - 0
     - logic bench, model
   * - route violations after detailed routing
     - 0
     - flow bench
   * - worst setup slack, slow and fast, 5% derate (ns)
     - 12.822 and 13.393
     - flow bench
   * - worst hold slack, slow and fast, 5% derate (ns)
     - 0.320 and 0.100
     - flow bench

The flow is the kit's stock OpenROAD flow (flow/run.sh) at 50 MHz. Its
``make lvs`` target fails as installed and is not run.

Devices
-------

The tank pair and the buffer use npn13G2 HBTs. At the tank's 0.575 mA a device,
with the collector-emitter voltage that the design gives it, one npn13G2 reaches
far higher frequencies than the fastest sg13_lv_nmos at the same current and
voltage (device bench, schematic, make devices):

.. list-table::
   :header-rows: 1

   * - corner
     - npn13G2 fT / fmax (GHz)
     - sg13_lv_nmos fT / fmax (GHz)
     - fT ratio
   * - typical
     - 313 / 297
     - 66 / 112
     - 4.7
   * - slow
     - 211 / 200
     - 53 / 84
     - 4.0
   * - slow_cold
     - 323 / 278
     - 66 / 114
     - 4.9
   * - fast
     - 456 / 435
     - 78 / 124
     - 5.8

fT is taken where the magnitude of h21 falls to 1 and fmax where the unilateral gain falls to 1.
The NMOS width is the fastest of 2 to 24 um at that current (2 um, or 6 um at
slow), with the kit's RF model. An NMOS pair would reach 60 GHz only with much
more current and capacitance, while the smallest npn13G2 (Nx 1) gives its gain
with little capacitance in a tank that holds only about 80 fF a side.

The price is breakdown. No HBT may exceed 1.5 V from collector to emitter at fast
process, 125 C and 1.32 V. In the oscillator pair each emitter follows the higher
base, so the collector-emitter voltage stays near Vbe. In the buffer it reaches
about Vbe plus the output's peak swing a side plus the tank's, so the swing is
what the limit bounds. The lock bench gives 0.973 V at fast and 125 C, so the
output may grow by about 0.5 V a side before an HBT reaches 1.5 V. The buffer's
base-collector junction binds first: 0.486 V of forward bias at fast against
0.5 V.

Phase noise
-----------

Within the lock range the output follows the input's phase multiplied by three,
so its phase noise is that of the input plus 20 log(3), 9.5 dB, at offsets well
inside the locking bandwidth. Far outside it the output tends to the free-running
oscillator's own phase noise. This is an estimate: ngspice has no periodic noise
analysis, and its devices are silent in transient, so no run gives the figure.

Layout
------

.. figure:: plots/tripler_core_layout.png

   The drawn core (generator, cascode, oscillator with trim, bias), 108 by
   106 um. The image is generated by doc/plots/layout_plot.py from the built GDS.

The core passes the kit's DRC deck and LVS (signoff/tripler_core.toml).

The extraction is capacitance only, and the core's RF paths are single via cuts
a level, about 38 ohm in each HBT collector and base lead and 31 ohm in each
emitter lead. No figure of this datasheet carries that resistance, which stops
the oscillator at slow (see the open rows). A redraw to the corner plan's budget
of 1 to 3 ohm a path was reverted, because its extra capacitance lost the band
at typical (note on the wiring capacitance).

Open rows
---------

signoff/pending lists each open row with its figure. On this version they are:

- The drawn core's wiring resistance is in no whole-IP figure. Its RF paths are
  single via cuts a level (about 38 ohm in each HBT collector and base lead and
  31 ohm in each emitter lead). With that resistance lumped at the oscillator
  HBTs, no code starts at slow, where the output follows the input only as the
  tank's forced response, and codes 2 and 3 stop starting at typical (note on
  the wiring resistance). The drawn core therefore misses the start-up row at
  slow once its own wiring is counted. A redraw to the corner plan's budget of 1
  to 3 ohm was reverted because it added 15 fF to each tank node and 21 fF to
  each x node (note on the wiring capacitance), and the core's ports are still
  inside the core, while the leads assume edge ports.
- The band's edges: 19.25 GHz does not lock at typical or fast, and 20.75 GHz
  not at fast (lock bench, extracted). One code covers 19.25 to 20.75 GHz only
  with fL of about 4.3 GHz at every condition (corner plan).
- Only code 0 starts at slow, against the project's two codes.
- At fast and 125 C no code holds 19.5 to 20.5 GHz, so that condition has no
  lock, swing or start-up figure. The same holds at ff with worst-case passives,
  1.20 V and 125 C (make crossings, last version).
- The judged window is not at rest at slow: the output envelope changes by about
  1.1 %/ns and vb_hg moves 6 to 17 mV/ns at slow, slow_cold and fast at 125 C,
  against the project's 1 %/ns and 3 mV/ns. vb_hg's driver is the cause, and
  vb_hg and every bias node settle beyond the project's 1 ns (bias bench,
  schematic, and lock bench).
- The injection ratio K is 0.34 to 0.48 over the corners (inject bench,
  schematic) against the plan's 0.5 to 0.9. The lock rows that K was budgeted
  for are met.
- The model's upper lock edge at slow and its band away from 0 dBm (make
  model-corners and make band-power, last version).

The rppd warnings of the last version's cosim logs at fast are explained in the
note on the resistor voltage warnings: ngspice prints them during the operating
point's diverged first iterations, and no resistor comes near the kit's ratings
in operation.
