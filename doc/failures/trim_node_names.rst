Trim ladder nodes shorted to the trim pins
==========================================

The first trim run (bench trim, tt, 40 C, schematic) gave 444 mV at code 0 and
507 mV at code 1, and VREF stuck near 1.77 V for every code with TRIM4 high.
One LSB should move VREF by about 1.8 mV.

Cause
-----

The series nodes between the ladder segments were named t4 to t0, and the
trim inputs of the cell are T0 to T5. SPICE names are not case sensitive, so
each segment node was joined to a trim pin. The code then drove the ladder
taps directly.

Fix
---

The segment nodes are now n4 to n0. The trim bench sweeps all 64 codes and
prints the lowest and highest code's VREF, so a short of this kind shows as a
step far above the 0.5% limit. The schematic generator now refuses any two
net names in a cell that differ only in case.
