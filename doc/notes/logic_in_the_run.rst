Control logic in the whole-circuit run
======================================

Arrangement
-----------
The cosim bench (bench/cosim.py) runs the whole IP with tripler_ctrl acting
on its pins, one ngspice run a corner on the extracted core. It compiles
rtl/tripler_ctrl.sv with iverilog -g2012 into the run's folder, and ngspice's
d_cosim model runs the compiled design in Icarus (simulation "ivlng"). The
surroundings are bench/tb_tripler.spice, shared with the lock, freerun and
mismatch benches. Those benches drive en_b, trim1_b and trim0_b from the ideal
sources of bench/tb_pins.spice, while the cosim bench drives them from the
logic through bench/tb_ctrl.spice. The input is 20.0 GHz at 0 dBm throughout,
and the requested code is the lock bench's pick at the corner. The lock bench
keeps its ideal sources, because a run with the logic costs more than a lock
run, so the logic acts in one whole-circuit run a corner, this one.

=========================  ==============================  ==========================================
stage                      element                         setting
=========================  ==============================  ==========================================
clock                      pulse source                    1 GHz, 50 ps edges
reset                      pulse source                    rst_n falls at 20 ps, high again at 220 ps
requests                   DC sources                      en_req high, trim_req at the corner's code
into the logic             adc_bridge                      threshold at half supply, 1 ps delay
logic                      d_cosim in Icarus               tripler_ctrl as written, 0.2 ns delay
out of the logic           dac_bridge                      0 to vdd, 50 ps edges
driver                     sg13g2_inv_1                    one a pin, into en_b, trim1_b and trim0_b
pin                        sg13g2_inv_1 of the             en, trim1 and trim0 of the IP
                           surroundings
=========================  ==============================  ==========================================

The bridges and d_cosim default to 1 ns of delay or edge, so every one is set
in the deck. The output delay of 0.2 ns stands for the kit flip-flop's
clock-to-output time, which its typical library gives as 0.19 to 0.25 ns at
light load. Each IP pin is driven by two kit inverters in a row, so the edge at
the pin is that of a kit cell loaded by the IP.

Sequence and run length
-----------------------
The bench clocks the logic at 1 GHz, not at the chip's 50 MHz. The logic counts
cycles, so its sequence is the same, and its timing at 50 MHz is judged by the
flow bench. At 50 MHz the IP sat off for 20 or 40 ns of each run at the whole-IP
step limit, which cost 372 to 755 s of CPU a corner, and the four runs together
took about 37 CPU minutes of the CI run (figures below).

Reset loads trim with the nominal code 1, which reaches the pins at 0.39 ns.
The first clock edge crosses half supply at 0.325 ns, 0.13 ns after the reset's
release, and samples the request. When the request is code 1, en rises on the
second edge (1.3 ns). Any other code is loaded on the second edge, and en rises
on the third (2.3 ns). en reaches half supply at the pin 0.29 to 0.36 ns after
its clock edge. The stop allows 0.5 ns for that delay and 7 ns after it.

The bench prints the drift at 20.0 GHz over the last two 1 ns windows, the
time at which en crosses half supply at the pin, its 10 to 90% rise time, the
code read from trim1 and trim0 as en passes 10% of the supply, and the lock
time after en at the pin. The figures below are from `signoff sim
signoff/tripler.toml cosim` at each corner on the extracted core, first with
the 50 MHz clock, one corner at a time, and then with the 1 GHz clock, the four
corners side by side.

=========  ====  ===========  =========  =======  ==========  =======
corner     code  drift (deg)  en at the  en rise  lock after  CPU (s)
                              pin (ns)   (ps)     en (ns)
=========  ====  ===========  =========  =======  ==========  =======
typical    1     0.62         20.642     159.3    1.827       372
slow       0     0.46         40.685     230.0    1.973       679
slow_cold  1     1.02         20.682     203.5    3.291       418
fast       3     0.48         40.615     104.5    1.136       755
=========  ====  ===========  =========  =======  ==========  =======

=========  ====  ===========  =========  =======  ==========
1 GHz      code  drift (deg)  en at the  en rise  lock after
clock                         pin (ns)   (ps)     en (ns)
=========  ====  ===========  =========  =======  ==========
typical    1     0.57         1.642      159.3    1.844
slow       0     0.53         2.685      230.0    2.472
slow_cold  1     1.04         1.682      203.5    3.308
fast       3     0.50         2.615      104.5    1.120
=========  ====  ===========  =========  =======  ==========

The code on the pins before en equals the request at every corner, and en's
edge at the pin is the same with either clock. The CPU times are the user time
of one `signoff sim` at one corner, on a machine shared with other ngspice runs.
The step limit cannot be raised for the stretch with en low alone: ngspice keeps
one limit for a transient, and a train of breakpoints that held the step down
after en cut the mean step to 0.043 ps in a trial RC deck, because ngspice
shortens the step after every breakpoint.

Failures on the way
-------------------
A reset held low from the start was never seen. ngspice's Icarus shim writes 0
to every input before the processes wait on them, so an input low from time zero
gives no negative edge, the flip-flops stayed unknown, and the pins kept
d_cosim's initial zeros. rst_n now starts high and falls at 20 ps.

An inverting dac_bridge (out_high below out_low) stepped in one time point
instead of ramping, because its ramp assumes out_high above out_low. The bridge
is non-inverting and a kit inverter gives the sense.

XSPICE devices lower trtol from 7 to 1 for the whole circuit. The deck sets
xtrtol to 7, so the analog step control is that of the other whole-IP benches.

The first runs stopped with "timestep too small" on vdd#branch at 10.002 ns
(trtol 7) and at 9.769 ns (trtol 1), with en still low. With a 0.2 ps step
limit, the steps after each point of the noise sources' 9.7 ps grid reach the
next point by sums alone, so the time is never set back to a breakpoint and its
rounding error grows. From 7.56 ns on, every twelfth grid point was reached
short by more than ngspice's tolerance, which left a step of 1.8e-22 s and a
train of tiny steps after it. On one of them the HBTs, off with their tails
floating near 0.64 V and self-heating on, did not converge. The cosim bench
limits the step to 0.19 ps, so the last step before each grid point is cut to
reach it exactly. A 12.1 ns run at typical then took no step below 0.0019 ps,
and the four corners ran through. The lock bench's runs end at 7.2 ns, before
the first short landing seen here.

The first complete run at typical stopped 6.96 ns after en at the pin, because
the stop allowed only 0.3 ns from the clock edge to the pin. The allowance is
now 0.5 ns, and the bench refuses a run whose en comes less than 7 ns before
the stop.
