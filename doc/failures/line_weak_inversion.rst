Line regulation lost with weak-inversion mirrors
================================================

Moving the pfet_01v8_lvt mirror units from W=20 L=20 to W/L = 8 for headroom
took VREF at slow and -40 C from 492.9 mV at 1.4 V to 504.8 mV at 1.8 V, a
line regulation of 30 mV/V against 14 before. Between 1.3 and 1.8 V VREF
moved 3.3 %.

Cause
-----

The kit's PMOS output conductance comes from DIBL, and its Early voltage
scales with the overdrive. At V_SG below |V_T| it is a few volts, whatever
the length. The output fingers see the whole supply change, and PO2's
current rose 2.6 % from 1.4 to 1.8 V. Lengthening the outputs to L=20 moved
nothing, as the model predicts.

Fix
---

PO1 and PO2 are cascoded by W=80 L=2 pfet_01v8_lvt devices, biased by a
W=1 L=20 diode (PK) carrying a copy of I_B1. PO keeps about 0.35 V of V_SD at
slow, -40 C and 1.4 V. VREF now moves 0.3 % from 1.3 to 1.8 V at that corner,
and the line bench reads at most 2.3 mV/V over the crossings (schematic).
