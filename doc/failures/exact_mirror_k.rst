TC far out once the mirror was exact
====================================

With the followers in place and the sizes unchanged, bench tc gave 150, 161
and 119 ppm/C after trim at tt, slow and fast (extracted extractors and
resistors, schematic mirror).

Cause
-----

K = a2 R1 N1 / (a1 R2 N2) was 2.76 while the extractors' own least-TC K is
near 2.36 with the 2 by 3 strong M4. The old mirror's drift over temperature
had made up the difference, so removing the drift exposed the slope.

Fix
---

K was re-set on the corner map of the design tool and on bench tc's own
least-TC K, which the bench now prints from V(SR1) and V(SR2). The map's
least worst-corner point has a single-unit strong M4, which also halves the
curvature, and R2 sets K.
