Model currents read at the wrong copies
=======================================

The first fit of the model took I1 and I2 from the currents of PC1 and PC2
into S1 and S2, and fitted the two mirror ratios a1 and a2 by least squares
against the current at the VREF pin. At slow (extracted core, generator runs
at VREF held at 500 mV) the ratios came out at 2.26 and 3.83 at 1.8 V but
2.03 and 3.76 at 1.4 V, against 2.5 and 4 by design, and the output current
was missed by 0.13 % at 1.4 V before any quadratic was fitted. That is
0.65 mV of VREF, a third of the agreement row, spent on the currents alone.

Cause
-----

PC1 and PC2 are plain copies whose V_SD follows the supply, while PO1 and
PO2 are cascoded. In weak inversion the kit's PMOS has an Early voltage of a
few volts, so the copies into S1 and S2 carry a supply term that the output
fingers do not, and no single pair of ratios fits both supply ends.

Fix
---

The generator runs now read the output copies themselves: the drain current
of the cascode PQ2 (a2 I2) and of M5b (a1 I1), with an ammeter at the VREF
pin as a check that the two device currents make the pin's current. The
junction leakage of the two drains (0.06 % at 85 C) is carried on the
sourcing side, so that the two copies make the pin's current exactly. The
quadratics then miss the output current by 0.05 % at slow, and the model
meets the transistors within 0.27 mV at the corner's supply (model bench,
slow, extracted core).

The generator runs have since dropped the device currents. They read only
the current out of mirror_sub's VREF pin, and the fit takes one quadratic
with its supply term for a2 I2 - a1 I1. Least squares is linear, so this is
the difference of the two copies' fits above, and the model's VREF comes out
the same to nine digits at tt, slow and fast (model bench, extracted core).
The fit needs no device name inside mirror_sub, whose extracted layout
renames its devices.
