R3 read with EN low
===================

The first output bench read R3 as the output impedance at 1 Hz with EN low,
so that the output fingers were off. At tt this gave 717 kohm against
719 kohm from VREF over the output current, but at fast it gave 505 kohm
against 638 kohm (bench output, fast, extracted core).

Cause
-----

With EN low at ff and 85 C, leakage into the flip diode M5a lifts its gate
node F to 0.31 V. M5b then sits in triode with VREF near 0 V, and its
2.4 Mohm channel lies across R3.

Fix
---

The bench reads R3 from a second res_array and trim_ladder in the same deck,
at the same code, held at 500 mV. That needs only pins, so it holds with
mirror_sub extracted, where the devices of the output fingers have no
names. The output impedance at 1 Hz is kept as its own figure, the output
resistance that a load sees, which is R3 with the output devices across it.
