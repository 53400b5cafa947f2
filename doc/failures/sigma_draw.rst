Sigma row met by the draw
=========================

The first landing met the sigma row with 1.41 % on its 40 fixed samples. A
200-sample run read 1.48 % with the tool's own draw and 1.68 % with another
seed, and the sum of each device's V_T mismatch through its sensitivity gave
1.62 %.

Cause
-----

A sigma from 40 samples is known only to about 11 %, so a design whose
expected sigma sits 8 % under the limit passes or fails by the draw. The
mirror units had been sized by attempts against the row's own 40 samples,
which found a draw that passed rather than a design with margin.

Fix
---

The mirror, M2 and M5 areas were set from the Pelgrom shares of the design
tool and of a transistor sensitivity run, to a sensitivity sum near 0.8 %
(see the note on the untrimmed VREF spread). The row is now judged against a
design whose expected sigma is about half the limit, and a 200-sample run
outside CI is recorded beside it.
