Start-up stuck at fs, 85 C and 1.4 V
====================================

With the first-cut start-up cell, the start-up bench at fs, 85 C and 1.4 V
took 305 us without mismatch, and 4 of 10 mismatch samples kept one
generator near zero current through both EN restarts (SR at most 3 mV, kick
gates 0.3 to 0.4 V below VDD).

Cause
-----

Each kick let go once its sense PMOS out-ran a sink of a few nA, which
happened when SR was near 26 mV, a twentieth of its final value. Below about
a tenth of its current a generator's loop gain N R g_m4 is under one, so a
generator released there could settle back into a state carrying a few nA.

Three more faults turned up while the cell was redesigned, each in a
start-up run of this corner or of tt:

- A sink copied from the other generator's I_B latched both kicks on at tt
  and 1.8 V (VREF 807 mV, 20 uA). A kick overdrives its generator's I_B, which
  raised the other kick's sink.
- With EN held low, the large lvt PMOS copies leak about 10 nA into NB at
  85 C. A sense copied from I_B read that leakage as a running generator and
  released the kick at once.
- The sense node, coupled to VDD by the sense PMOS, rose with the supply
  ramp and released both kicks before either generator ran.

Fix
---

The kick now holds until its generator carries about a third of its current.
Its sense is one mirror unit on DA, a copy of the generator's own I_A. Its
sink is a copy of the other generator's I_A plus a floor of 1/32 of the stack
bias. I_A is set by R, so no kick can raise the other's sink far. The sense
copies an eighth of the loop diode's current, so in the off state it carries
an eighth of the leakage into DA, about 0.05 nA at fs and 85 C against a
floor of 1.3 nA. A 0.8 pF MIM capacitor holds the sense node low during the
ramp, and an NMOS holds it low while EN is low, so the kick is on at every
edge. The kick is a W=0.5 L=4 pfet_01v8 behind an EN switch.

The corner is kept as the row startup_fs_hot of the crossings configuration.
Bench startup with 10 samples there reads 129.8 to 145.9 us, and 142 to
153 us at slow, -40 and 85 C (schematic).
