Search transient ran past its time-out
======================================

With the 1 MHz clock as an ngspice pulse source (5 ns edges) into gayvar_trim's
d_cosim instance, bench search at tt, 40 C (extracted core, cmp_trim
schematic) was stopped by the bench's 20-minute time-out on both samples. A
copy of the deck cut to 340 us took 198 s for 10844 time points: the step
stayed near 33 ns everywhere, in the 256-cycle waits too, at about 18 ms a
point on the extracted core.

Cause
-----

Each edge of the pulse source is a breakpoint, and ngspice restarts from a
small step after every breakpoint, so four breakpoints a microsecond held the
step down for the whole 2.85 ms run. The clock feeds nothing but the logic.

Fix
---

The clock is generated on Icarus's side, in benches/search/tester_clock.sv,
which wraps gayvar_trim for the bench; the logic's outputs still reach the
macro's pins through 1 kohm with 2 ns edges. The same 340 us copy then took
45 s for 1485 points (about 0.33 us a step between decisions), and the whole
search run about 3 minutes.
