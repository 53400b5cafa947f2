Slow weak generator after its kick
==================================

With the weak M4 at 256 units and 10 pF on S1, the crossings row
startup_fs_hot read 117.6 to 183.0 us over its 10 samples on the extracted
core (fs, 85 C, 1.4 V), against 147.9 to 158.4 us before. The EN edges
settled in about 115 us in every sample; only the settling after the supply
ramp spread.

Cause
-----

After the weak kick lets go, at about half of I1, the weak generator still
has to charge the gate of M4 from about 0.14 to 0.25 V. Its 256 units put
many picofarads on X, and the loop can only move S1 with the small
difference current between PC1's copy and M2b, into 10 pF. V(SR1) crept up
over about 130 us, so a1 I1 lagged a2 I2 and VREF overshot its final value
by up to 8 mV, leaving the 1 % band late. How far it overshot followed the
sample's mismatch. The schematic core, where each device with m draws one
mismatch, read 116.8 to 127.0 us on the same seeds.

Fix
---

CS in ctat_weak is one 50 x 50 um MIM unit, about 5 pF, so S1 slews twice as
fast. VREF now rises without overshoot and startup_fs_hot reads 142.7 to
149.0 us on the extracted core (``signoff sim signoff/crossings.toml
startup``). The weak loop's phase margin falls from 83 to 62 deg at tt on
the schematic netlists (bench loop), well above the 45 deg of the row.
