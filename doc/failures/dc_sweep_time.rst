DC sweeps four times slower with the followers
==============================================

The first CI run with the followers spent 45 minutes in benches tc and trim
alone and was stopped. A trim sample took 4 to 7 minutes against under one
before.

Cause
-----

Every code of the trim sweep, and every temperature of the TC sweep, now
fails its plain Newton solve and falls back to gmin stepping (65 fallbacks in
one trim sample, against 2 before). On the schematic, removing the followers
leaves one fallback in nine codes and removing the MCa/MCb flip leaves four,
so both the follower loops and the cascoded flip make the solve harder. Larger
iteration limits, rshunt and a lower gmin did not help.

Fix
---

The configurations run ngspice with the KLU solver, which halves the time of
each solve on the extracted netlists (4 codes of bench trim: 43.9 against
21.4 s) and gives the same figures to the printed digit. The fallbacks
stayed until the decks took nodesets on the mirror's own nodes as well, its
cascode drains, follower amplifiers and flip; then one trim sample steps
once (failure note "Search bench stopped by its own time limit in CI").
