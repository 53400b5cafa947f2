Mirror matching read from the LVS netlist
=========================================

The first schematic run of mirror_sub's matching row (bench mirror, tt, 40
samples, ``signoff sim signoff/mirror_sub.toml mirror --schematic``) gave a
sigma/mean of 1.63 %, against 0.60 % on the extracted layout and 0.64 %
predicted from the design tool's Pelgrom shares.

Cause
-----

A configuration of kind analog simulates its cell's ``schematic`` key under
``--schematic``, and that key names the LVS netlist, ``build/lvs``. xschem
writes each device there as one instance with ``m=8`` and without the kit's
``mult`` parameter or junction areas. The kit's mismatch scales with
``1/sqrt(l w mult)``, so all eight units of PA2 moved by the V_T of one unit.

Fix
---

The configuration's schematic path takes the folder from a variable,
``netlist``, which is ``lvs`` for LVS. A schematic run of the row adds
``-D netlist=sim`` and simulates ``build/sim``, where each device carries
``mult`` and its junction areas. It reads 0.61 %.
