Weak kick half on at 1.8 V
==========================

In the crossings run, the line bench failed its window at sf and at ff with
high resistors, 85 C. VREF fell 21 to 28 mV from 1.4 to 1.8 V, and the weak
generator's kick gate sat near 0.83 V.

Cause
-----

The start-up floor was an eighth of the stack bias, which grows with the
square of the supply overdrive. At 1.8 V it reached 47 to 59 nA, as much as
the weak generator's sense (I1/2, about 65 nA when hot), so the kick stayed
half on and overdrove the generator.

Fix
---

The floor is now 1/32 of the stack bias, at most about 15 nA. Both corners
are kept as the row line_kick_floor of the crossings configuration, where
bench line reads 0.53 and 0.48 mV/V (schematic).
