Low range below 10 kOhm
=======================

The first feedback network read 9.93 kOhm in the low range at tt.

Cause: the 1 MOhm branch stays connected in parallel with the 10 kOhm branch, and the switch's
on-resistance sits in series with it.

Fix: the 10 kOhm resistor is trimmed to l = 9.14 um, so the switch, the 10 kOhm branch and the
1 MOhm branch together give 10.0 kOhm at tt.
