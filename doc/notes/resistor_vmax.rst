Resistor voltage warnings at fast
=================================

Failure
-------
At fast the cosim bench's ngspice log carries 16 lines of the form
"OSDI(debug) n.xdut.xcore.x172.nr1: WARNING: V(i1,c) voltage is greater than
specified by vmax", one for each end of four rppd resistors of the extracted
core, each printed twice:

=========  ===================================  ==============  ========================
instance   nets                                 size (um)       function
=========  ===================================  ==============  ========================
x61        xbias_x1_miller to vb_hg             22 by 0.5       zero of the Miller cap
x71        vb_hg to cp                          1.66 by 1       generator gate bias
x122       vb_hg to cn                          1.66 by 1       generator gate bias
x172       vdd to xcascode_gp                   2.06 by 0.5     cascode gate bias
=========  ===================================  ==============  ========================

The cascode's other gate resistor, x222 (vdd to xcascode_gn), does not warn.
At slow the cosim bench prints ten lines, once for each end of the same four
and of x222. The cosim bench at typical, the freerun deck at every corner and
the operating points of the lock bench's decks print no such line.

Cause
-----
The kit's rppd card leaves vmax at the r3_cmc default of 9.9e9 V. In r3_cmc
vmax is compared with the voltage from each inner end of the resistor body to
its control node, which is the body terminal (vss here), and not with the
voltage across the resistor. The check only prints and changes no current.
Together with jmax it is a threshold that a kit can set to its own limits.
This kit sets neither, so at 9.9e9 V it is neither the card's range of
validity nor a rating, and only a numerical excursion can trip it.

Every warning is printed before the transient's initial solution, that is,
while ngspice seeks the operating point. Its first plain Newton iterations
diverge there (the same log reports that the HBTs' temperature limiting
received NaN), and dynamic gmin stepping then finds the point. Each of the
four has one end on a net that at DC is held by that resistor alone, beside
gates and capacitor plates (cp, cn, xbias_x1_miller and xcascode_gp).
Scratch copies of the cosim deck's operating point at fast showed the
following:

- With the option noopiter, which starts at gmin stepping, no line is printed.
- With vmax raised in a copy of the card the lines remain at 1e60 V and are
  gone at 1e75 V, so the iterate put these nets between 1e60 and 1e75 V.
- The point that is found has xcascode_gp and xcascode_gn at 1.32 V and cp,
  cn, vb_hg and xbias_x1_miller below 1 uV, as the transient's initial
  solution prints.

At DC xcascode_gp and xcascode_gn are mirror images, with the same devices on
each and the wiring capacitance out of the solution. Which of them the
diverged iterate throws out is decided by the linear solver, not by the
resistor. Moved onto xcascode_gp, the instance x222 warned and x172 did not.
Reordering the netlist so that xcascode_gp is met first left the lines on
x172, and with KLU in place of Sparse 1.3 x172 and x222 both warned.

The same operating point of the cosim deck at slow_cold prints no line. The
lock bench's decks diverge in the same way, but their iterates stay below
1 kV. With vmax at 1.5 V in a copy of the card the lock deck at fast (code 3,
20 GHz) warned on x61, x71 and x122 and with 1 kV it did not, so the default
never trips there. The d_cosim control and its bridges, which only the cosim
deck has, change the path of the iterations.

Voltages and currents in operation
----------------------------------
A scratch copy of the cosim deck at fast (extracted core) with vmax at 1.5 V
and the resistors' nets saved printed 42 warnings, all before the initial
solution, and none in the 9.8 ns transient. No end of any rppd in the circuit
therefore leaves the range from -1.5 to 1.5 V against vss once the circuit is
solved. The voltage across each resistor in that run (en reaches half supply
at 2.615 ns):

========  ===========  ====================================  ===========  ===========
instance  peak across  waveform                              peak         rms, last
                                                             current      1 ns
========  ===========  ====================================  ===========  ===========
x61       535 mV       one pulse at enable while the Miller  0.10 mA/um   under
                       cap charges, under 70 mV from 2 ns    (52 uA)      0.01 mA/um
                       after enable
x71       350 mV       a 20 GHz sine of 176 mV amplitude     0.77 mA/um   0.27 mA/um
x122                   (40 GHz 5.8 mV), which rides on
                       175 mV of gate charge for about
                       1 ns after enable
x172      165 mV       start of the oscillator, then 40 GHz  0.30 mA/um   0.06 mA/um
x222      167 mV       of 45 mV amplitude, 103 mV peak to
                       peak
========  ===========  ====================================  ===========  ===========

Currents are the voltage over the resistance at fast's sheet resistance
(234 ohm, with the end resistance): 10.3 kohm, 456 ohm and 1.09 kohm. The
highest voltage against vss at an end of these five is 1.374 V, on the
cascode gates, which ride 54 mV above vdd at 40 GHz. A scratch copy of the
lock bench's lock deck at fast (code 3, 20 GHz) gives the same figures but
for x172, which reaches 215 mV (0.39 mA/um) at enable.

The kit's SG13G2 Process Specification (Rev. 1.2, section 2.8, Rppd) rates
the resistor at 1.2 mA/um of width for 11 years at 105 C and gives no rating
of voltage across it, of field along it or of voltage to the substrate. The
SG13G2 Layout Rules (Rev. 0.4, section 6.3, Rppd) give only dimensions. The highest peak, 0.77 mA/um in the
generator gate resistors, comes in the 1 ns after each enable and is 64% of
that rating. In operation the current is a 20 GHz sine whose mean is about 1 uA,
so the rating, which is one for direct current, is not approached. The field
along x71 is 0.21 V/um at its peak, against the 1000 V/um that the kit's card
gives as the velocity saturation field.

Resolution
----------
The warnings come from the operating point's diverged iterations and are no
hazard, so the schematic and the layout are unchanged. A cosim log that
prints the lines before "Initial Transient Solution" only is expected. A line
after it would mean a real excursion and must be looked into.

Runs
----
The bench runs are signoff sim runs of signoff/tripler.toml on this version,
and the scratch decks are copies of their decks that are not kept. Every run
simulates the extracted core.

===========================================  ===========================
run                                          vmax lines in the log
===========================================  ===========================
cosim bench, fast                            16 (x61, x71, x122, x172)
cosim bench, typical                         none
cosim bench, slow                            10 (x61, x71, x122, x172,
                                             x222)
freerun deck, each of the four corners       none
lock bench's 16 decks (free-running at       none
each code, lock at each code and input),
operating point only, each corner (scratch)
lock deck, fast, code 3, 20 GHz (scratch)    none
cosim deck, slow_cold, operating point       none
only (scratch)
cosim deck, fast, vmax 1.5 V (scratch)       42, all before the initial
                                             solution
===========================================  ===========================
