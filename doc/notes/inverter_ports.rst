Kit inverter pins in the benches
================================

Failure
-------
The first lock runs showed the same free-running frequency at every trim code,
and the enable never rose.

Cause
-----
The benches drive en, trim1 and trim0 through the kit's sg13g2_inv_1, whose
subcircuit pins are Y A VDD VSS, output first. The benches had them as A Y, so
each inverter drove its own input source and the IP pins floated.

Fix
---
Every bench instance now lists the output first. The trim step at typical went
from under 0.01 GHz to 1.0 to 1.7 GHz per code, as the free-running figures of
the lock bench show.
