Follower loops oscillating
==========================

After PQ was made small, bench zero_state at tt and fast never settled:
VC2 swung between 0.4 and 1.74 V with a period of 40 to 90 us and VREF sat
near 410 mV. Bench mirror only runs operating points and could not see it.

Cause
-----

PQ's gate is bootstrapped by its own source, so the follower's output node
carried almost no capacitance and its pole landed above the two current
mirror poles of the pull-down path. An AC run with a source inserted between
P and the follower's input gave a loop phase of -264 to -274 deg at a
crossover near 800 kHz (fast, schematic).

Fix
---

A MIM capacitor on VC1 and on VC2 to VSS (CC1 and CC2, 0.5 pF) sets the
dominant pole, and the follower loads were made narrower to lower the mirror
poles' capacitance. The same AC run gives 58 to 75 deg of phase margin at tt,
slow and fast, and zero_state settles at every corner.
