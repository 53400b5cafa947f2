Mirror gain drift with wider PMOS units
=======================================

To lower the V_SG of PA2 by about 30 mV at slow, -40 C, we widened the
strong generator's pfet_01v8_lvt units (PA2, PC2, PB2, PN2, PO2 and the
start-up sense MSE2) from W=80 to W=160 L=10 at the same counts. Bench
headroom at slow rose to 150 mV, but the scan at fast put the least-TC K
13 % above tt's, against 7 % with W=80, and the box TC at fast reached
72 ppm/C at tt's K (schematic netlists).

Cause
-----

At half the current density the units sit deeper in weak inversion, where
the kit's PMOS current follows V_SD through DIBL. The loop diode sits at its
own V_SG and the copies at the V_SD that the cascode or S node gives them,
so the copy ratio moves with temperature, more at ff and 85 C, where V_SG is
smallest. Keeping PQ2 at W=80 made no difference.

Fix
---

The units stay at W=80 L=10 for both generators.
