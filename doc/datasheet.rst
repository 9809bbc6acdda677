riser-tripler datasheet
=======================

riser-tripler multiplies a differential 20 GHz input by three in an injection-locked
oscillator. The generator pair is biased in class C and conducts near the input's
crests, so its drain current is rich in the third harmonic. The cascode passes the
differential part of that current to the tank nodes, while its cross-coupled gates
see almost no gate-source voltage for common-mode (even-harmonic) current. The notch
is a low impedance between the generator drains at 20 GHz and, with the drains' own
capacitance, a parallel resonance at 60 GHz, so the fundamental is shunted and the
third harmonic is not. The oscillator runs near 60 GHz on its own and is pulled into
lock by the injected current.

All figures in this document come from the schematic, in the signoff run of this
version unless a bench is named.

Devices
-------

The tank pair uses npn13G2 HBTs rather than sg13_lv_nmos devices. At the 0.3 mA a
side that the pair carries, an HBT gives gm = Ic/VT, two to three times what an NMOS
gives at the same current, and the smallest npn13G2 (Nx 1) adds little capacitance
to a tank whose total is only about 60 fF a side. The pair's negative resistance
therefore holds its value close to 60 GHz. The
buffer uses the same device for the same reason: it loads the tank lightly while
giving gain at 60 GHz.

The price is breakdown. The specification allows no HBT more than 1.5 V from
collector to emitter at fast process, 125 C and 1.32 V. In the oscillator pair each
emitter follows the higher base, so the collector-emitter voltage stays near Vbe. In
the buffer it reaches about Vbe plus the peak output swing a side plus the tank's, so
the output swing is what the limit bounds. The buffer's tail is therefore set for
about 0.9 Vpp differential, which also keeps every base-collector junction within
0.5 V of forward bias. The lock bench gives a highest collector-emitter voltage of 0.894 V
at fast and 125 C, and 1.113 V at fast and -40 C.

Operation
---------

en low holds the bias nodes at vss and turns off the tails and the generator; the
bias then draws about 2 uA besides ibias (bias bench). After en rises, the bias
settles in 2 to 4.5 ns (bias bench), and at typical the oscillator starts and locks
2.165 ns after enable (lock bench).

The trim code is static and is changed only while en is low. Code 0 gives the highest
frequency. At typical the free-running frequencies are 61.87, 60.23, 58.98 and
57.94 GHz at codes 0 to 3 (lock bench). The locked band sits about 1.5 GHz below the
free-running frequency, and code 0 locks the whole 19.5 to 20.5 GHz input band at
typical.

Figures at typical
------------------

=====================================  ==========  ============================
figure                                 value       bench
=====================================  ==========  ============================
worst drift over 19.5 to 20.5 GHz      1.01 deg    lock
HRR1, worse output leg                 63.85 dBc   lock
HRR2, worse leg                        49.47 dBc   lock
HRR2, worst of 20 mismatch samples     47.48 dBc   mismatch
differential output, lowest input      460 mVpp    lock
enable to started and locked           2.165 ns    lock
supply power, locked at 20.0 GHz       4.05 mW     lock
third-harmonic drain current a side    264 uA      hg
injection ratio K                      0.27        inject
loaded tank Q, codes 0 and 3           5.5, 5.8    tank
=====================================  ==========  ============================

The corners are not closed in this version: signoff/pending lists each row that
misses, with its figure.
