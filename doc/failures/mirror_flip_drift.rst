Flip mirror drift after the followers
=====================================

With the followers holding each output finger's drain at its loop diode's
gate, bench mirror on the schematic still moved by 0.16 to 0.21 % from -40
to 85 C (tt, slow and fast), close to the 0.25 % row.

Cause
-----

Reading each device's current at -40, 27 and 85 C showed PO1 and PO2 within
0.01 % of their counts. The drift was in the NMOS flip: M5a's drain sat at
its own V_GS (0.55 V cold, 0.41 V hot) while M5b's drain sat at VREF, so
M5b's output conductance moved a1 I1 by about 1 % over temperature, a fifth
of which reaches the output current.

Fix
---

MCa and MCb, a matched nfet_01v8_lvt pair with both gates on VREF, stand on
M5a and M5b. Both M5 drains sit one V_GS under VREF at every temperature, so
the flip's ratio no longer depends on V_DS. The drift fell to 0.01 to 0.07 %
on the schematic (bench mirror, tt, slow and fast).
