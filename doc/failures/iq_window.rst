EN-low current taken across the EN edge
=======================================

A test of the start-up figures, on a synthetic waveform with 0.1 uA while EN
is low, measured 0.19 uA.

Cause
-----

The averaging window ended exactly at the rising EN edge, so it took in part
of the next interval's current step.

Fix
---

Every closing window now stops 1 us before the edge that ends its interval.
