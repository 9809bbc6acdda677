Fuzzy lock edge
===============

Failure
-------
With the leads, the model bench gave no transistor edges at typical, so the
model_edges row had no figure. Its search about the model's upper edge
(20.976 GHz) read 21.0314 GHz locked (4.21 deg), 21.0388 GHz unlocked
(32.09 deg), 21.0462 GHz locked (7.52 deg) and 21.0536 GHz unlocked (292.95 deg),
and the search stopped because the trials between 21.0314 and 21.0536 GHz did not
split once (model bench in the clean-clone run of .ci/run).

Cause
-----
Just outside the lock range the output slips against three times the input with
a beat period of several nanoseconds, so the drift over the last two 1 ns windows
depends on where the slow slip falls in them and wanders about the 10 degree
limit. The search split each bracket on the assumption that the verdicts change
once, which holds only to within this zone, here about 7 MHz wide.

Fix
---
A bracket whose new trials read locked beyond an unlocked one now closes about
that zone, from the last locked trial before it to the first unlocked trial
after it, when the zone spans at most 20 MHz (twice the search's 10 MHz step),
and the edge is the bracket's middle. A wider zone still stops the search with
no figure. The pytest cases in tests/test_fit.py hold both cases.
