Followers too slow to leave a rail
==================================

Bench zero_state at slow started both generators from their zero-current
state with VC1 and VC2 at VDD. The generators started and both kicks let go,
but VREF stayed near 0 mV for the whole 400 us run.

Cause
-----

With the generator off, DA sits at VDD and the follower drives VC to the
supply. Once DA falls, VC must come down by more than 1 V with the follower's
tail current (about 1 nA at slow and -40 C) on the gate of PQ2, then seven
W=80 L=2 fingers. PQ2 stays off and no output current reaches VREF.

Fix
---

PQ1 and PQ2 became W=20 L=1 fingers, and PZ1 and PZ2 were added. Each PZ
conducts only while its P node sits a threshold above DA, which happens only
while the cascode is off, and its current is mirrored into the follower's
pull-down. The tail was raised to a quarter of the start-up bias. See the
note on the follower loops for the compensation that followed.
