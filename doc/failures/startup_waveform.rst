Start-up waveform garbled by interpolated output
================================================

The first start-up run at tt printed VREF near -12 V in the supply-ramp
interval and an EN-low current of -43 mA. The waveform file showed EN still
high after it had fallen and values that no node can reach.

Cause
-----

The bench set ngspice's ``interp`` option to write the transient on a fixed
0.2 us grid. With ``wrdata`` the interpolated vectors came out misaligned with
the time column in this ngspice.

Fix
---

The option is gone and the bench writes the simulator's own time points. The
figures script takes time-weighted means, so the uneven steps do no harm.
