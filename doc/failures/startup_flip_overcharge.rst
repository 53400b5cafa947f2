Start-up slowed by the flip and the followers
=============================================

Bench startup at slow, -40 C and 1.4 V gave 195 us of settling (two samples
up to 199 us) once the followers and the cascoded flip were in, against
162.6 us before and the 200 us limit.

Cause
-----

Probing the schematic run showed two stalls after the generators had settled
near 70 us. While VREF was still low, MCa and MCb (gates on VREF) left M5a and
M5b at almost no V_DS, so F charged to 0.82 V against its final 0.57 V, and
M5b then sank up to 231 nA against 183 nA until the large M5 gates on F came
back down. The follower of generator 2 also drifted up by 0.25 V while DA2
was still at the supply, and its tail current had to bring VC2 back.

Fix
---

MCa and MCb became W=80 L=1, so ZA and ZB leave VSS earlier in the rise of
VREF: 181.5 us (bench startup, slow, -40 C, mirror_sub schematic). A W/L of
160 gave 180.3 us and was not kept. The followers' tail was raised to a
quarter of the start-up bias with 0.5 pF on each VC. Our own aim of 170 us
is still missed by about 11 us; the 200 us limit holds.
