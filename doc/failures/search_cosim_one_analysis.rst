Search bench lost gayvar_trim after its first analysis
======================================================

The first cut of bench search was one deck: an operating point at code 0 for
the nodesets, ``reset``, a dc sweep of all 64 codes, then the transient with
gayvar_trim in d_cosim. At tt, 40 C (schematic netlists) the sweep and the
transient both ran, but every output of the logic stayed at its initial
value, and the log read "This VVP simulation has already run and can not be
reused" and "mismatched XSPICE/co-simulator input counts: 11/0".

Cause
-----

d_cosim with ``simulation="ivlng"`` loads the compiled Icarus design once,
and Icarus runs it once. Every analysis after the first, and every ``reset``,
sets up the instance again and finds the design spent, so the instance goes
on with no ports. A two-analysis copy of the deck around a small flip-flop
(a dc sweep, then a transient) showed the same with no reset at all.

Fix
---

The search bench is a command bench, scripts/search_bench.py, that runs two
decks on the same sample: benches/search/sweep.sp (operating point, nodesets,
the sweep of every code and .noise) without gayvar_trim, and
benches/search/search.sp with the one transient. Both include
benches/search/fixture.spice unchanged, so the kit's devices draw their
mismatch in the same order. The transient starts at code 0 from the bench's
own code, and the script fails the run unless VREF there agrees with the
sweep deck's code 0 within 0.05 mV.

In Icarus, gayvar_trim's registers take their reset at a falling RST_N or at
a clock edge while it is low (the logic's reset test drives it so), and the
deck's RST_N starts low, so the deck holds it low for the first 20 us,
through 20 clock edges.
