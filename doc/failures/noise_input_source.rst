Noise analysis without an AC input
==================================

The first noise run at tt stopped with "Too many iterations without
convergence" although the operating point before it had converged.

Cause
-----

The supply source named as the noise input had no AC value. ngspice warns and
then fails in the noise analysis.

Fix
---

The supply source carries ``ac 1``. The output density does not depend on it.
