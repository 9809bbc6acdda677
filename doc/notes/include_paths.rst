Benches that read another copy of the project
=============================================

Failure
-------
In a clean clone placed beside an older clone of the project, the lock bench
free-ran at 59.99 GHz at typical code 1 instead of about 63 GHz, and the 20.0
and 20.5 GHz runs did not lock. ngspice warned of a second tripler_core.

Cause
-----
The testbench included the whole IP as ../spice/tripler.spice. ngspice looks
for a relative include from the run's folder and from its sourcepath before the
folder of the file that names it, and signoff puts the project's root on the
sourcepath. ../spice/tripler.spice from the root named the older clone's file,
with 90 pH coils and an include of the schematic core. In a work tree with no
such neighbour the include fell through to the right file, so the fault showed
only in the clean clone.

Fix
---
Every include in the benches and in spice/tripler.spice is written from the
project's root (spice/tripler.spice, models/coil.spice, bench/tb_tripler.spice),
which the sourcepath resolves to the project's own files. The free-running
deck in the same clone then ran at 62.89 GHz.
