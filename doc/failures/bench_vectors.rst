Bench results lost between analyses
===================================

The first trim and TC decks stopped with "vector ... is not available" after
the second analysis of a loop.

Cause
-----

Each ngspice analysis opens a new plot, and vectors made with ``let`` stay in
the plot that was current when they were made. A loop of operating points, or
a code search followed by a temperature sweep, loses its own counters and
results.

Fix
---

The trim bench sweeps the code as a voltage in one DC analysis and splits it
into bits with behavioural sources in the bench. The TC bench keeps the best
code and the 40 C value in shell variables (``set``) across its two sweeps,
and the loop bench names its four AC plots the same way.
