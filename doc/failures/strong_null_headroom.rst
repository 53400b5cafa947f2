Curvature null against headroom
===============================

With the weak M4 moved into weak inversion (256 units), VREF(T) took a
positive curvature of +1.1 ppm/C2 at tt, and the box TC after trim rose from
5.9 to about 24 ppm/C. Moving the strong M4 from a 2 by 3 stack to 2 by 2
(W/L 0.075) nulled the curvature at tt (+0.03 ppm/C2, 16.6 ppm/C at tt and
23.1 at fast on the schematic netlists), so we took that first.

Cause
-----

Bench headroom at slow, -40 C and 1.4 V then read a margin of 117.8 mV and a
droop of 0.45 % from 1.8 to 1.3 V, against 145.3 mV and 0.33 % before. The
longer stack raises V_G2 by 32 mV at that corner, and V_G2 is the source of
the strong M1a, whose drain sits a V_SG below VDD. The design table's
margin on U_T (sqrt(1 + i_f) + 3) fell from 57 to 26 mV for the strong M1a.
The same stack also made the least-TC K follow the resistor corner (7 %
above tt at fast).

Fix
---

The strong stack stays at 2 by 3. We then widened the strong generator's
PMOS units to W=160 to win back headroom, which gave 150 mV at slow, but
the least-TC K at fast moved 13 % above tt (next note). Both were undone.
K is now set between the least-TC points of tt and fast, and the TC after
trim is left at the curvature that the weak generator brings (30.7, 21.3
and 33.5 ppm/C at tt, slow and fast, bench tc on the extracted core).
