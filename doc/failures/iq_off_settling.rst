EN-low current read before it settles
=====================================

The start-up bench prints iq_off_ua from the last 10 us of its 100 us with EN
low. Averaged over earlier 10 us windows of the same run (bench startup, tt,
extracted core), the supply current read 5.59, 2.25, 1.56 and 1.22 nA in the
windows ending 30, 60, 80 and 99 us after EN fell, so it was still falling
when it was taken. The slow corner read 0.86 nA the same way.

Cause
-----

After EN falls the supply current decays slowly, still by about a fifth every
20 us at the end of the interval, so 100 us leaves it at more than twice its
settled value at tt and ten times at slow. The node behind this tail was not
traced. At fast the leakage of about 94 nA hides it.

Fix
---

The output bench takes EN low after its AC runs and reads the supply current
from a 500 us transient that starts at the EN-low operating point. It prints a
failing figure unless the mean current of its last 100 us lies within 1% of
the 100 us before, and unless VREF and both SR nodes are below 50 mV. It reads
0.485 nA at tt, 0.081 nA at slow and 94.6 nA at fast. The start-up bench keeps
its own figure, which is an upper bound at tt and slow.
