Gate coil damped by the bias resistor
=====================================

Failure
-------
The series coil that resonates the generator gates at 20 GHz raised the
injection current at the tank from 102 to only 168 uA at typical (inject bench
deck, scratch), far less than the coil's reactance promised.

Cause
-----
The 500 ohm bias resistor sat at the gate, the high-impedance end of the
resonator, where it adds about X^2/Rb = 7 ohm of series loss to a loop that
has only 25 ohm of source and 20 ohm of coil loss (the plan's review worked
the same case). The gate coil's Q of 3 at 20 GHz leaves no room for more loss.

Fix
---
The order is now input, 1 pF input capacitor, coil, gate, and vb_hg enters
through the resistor at the node between the capacitor and the coil, which
sits near the source's 25 ohm. The coil carries the gate's DC. The injection
current rose to 233 uA at typical with a 550 pH coil, and the generator's third
harmonic to 431 uA a side (inject and hg benches, schematic).
